Hoswake design notes
====================

These notes keep each design failure met while the first transistor-level
cut was built, with its cause and its fix, and the places where the circuit
departs from the architecture. Every figure below was printed by
``signoff sim signoff/hoswake.toml BENCH --corner CORNER`` on the schematic
unless another run is named.

Departures from the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - block
     - departure
     - reason
   * - ring_osc, nonoverlap
     - A seventh port, TAP, is added to both. TAP copies the timing of the
       path from the ring gate through CK to CKB but has no RUN input. The P2
       gate of nonoverlap takes TAP in place of RUN, and the P1 gate keeps RUN.
     - With RUN in both gates, a stop request in the CK-low half cut P2 short,
       and a restart with CK low gave a runt P2. TAP rests low and stays high
       until the CK-low half has ended, so every stop ends on a whole P2 and
       every restart begins with a whole P1. Both phases still rest low.
   * - ring_osc
     - The run latch is the ring gate itself. RUN is the NAND of HALT and the
       gate output S0, and the pair forms a set-reset latch that S0 low holds
       set.
     - RUN can fall only while S0 is high, so the ring halts at the end of
       that half period and rests with CK low.
   * - detector
     - The comparator has three stages. A 1.09 MOhm rhigh resistor joins the
       first-stage output to the mirror node, a small differential second
       stage compares the two, and a common-source third stage drives the
       output NOR.
     - The plain mirror stage with 40 um2 loads took 82 ns to switch, because
       its output swung about 250 mV across the slow load gates. The resistor
       holds the output within tens of millivolts of the mirror node.
   * - detector
     - A lockout inverter supplied from the EN pin holds DET low until VOUT
       reaches about 0.62 to 0.68 V.
     - Below about 0.55 V at ss the starved stages have no defined state and
       DET could rise. The lockout draws up to 58 nA from EN at fast, a load
       on the control domain beside ls_det.
   * - detector
     - The loop delay is 36 to 48 ns against 20 to 25 ns in the ripple budget.
     - Matching and speed trade at about 1 uA of comparator current. The
       ripple row is met at every corner with this delay (68.0 mV worst, at
       tt, 0.9 V and 5 uA), so the budget figure was not pursued further.
   * - doubler
     - Each well has a third selection PMOS, gated by the opposite top plate,
       and a 6 x 6 um cap_cmim from its top plate.
     - The two cross-coupled selection devices leave the well floating while
       the plate is within a threshold of VOUT, and the well lagged the
       0.2 ns plate edges at ff by 0.5 V.
   * - powergate
     - The local reservoir on VSW is 17 pF in two cap_cmim units.
     - With 5.4 pF the plate edges drooped VSW by 47 mV at fast against 30 mV.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - block
     - failure and cause
     - fix
   * - taper
     - The first sizing (last stage 20/48 um) gave 0.45 ns plate edges at fast
       and drooped VSW by 66 mV. It was sized for the full plate, although
       the top plate follows the bottom plate and the buffer sees mainly the
       parasitic.
     - Last stage 8/20 um with a taper factor of 3. The edge is 1.9 ns at
       slow and the droop 25 mV at fast with the 17 pF reservoir.
   * - ring_osc
     - 15 stages at L = 0.5 um ran at 74.6 MHz at tt, with a fast-to-slow
       ratio of 3.11 and 12 uA, from too much switched gate capacitance.
     - 7 stages at L = 0.9 um and minimum width: ratio 2.72 and 6.7 uA at tt.
   * - ring_osc
     - P1 stuck high at t = 0 in the block benches. With the supply present
       at the operating point, the solver settled on the balanced state of
       the ring.
     - The block benches ramp VSW from 0 V in 2 ns, as the power gate does.
   * - ring_osc
     - CK duty of 53.7 %, so P2 was shorter than P1. The ring gate's single
       PMOS pulled up too slowly.
     - Ring gate PMOS widened to 0.8 um: duty 50.1 %.
   * - ring_osc
     - TAP from a plain inverter led CK by up to 0.9 ns at slow and cut P2,
       and the first copy of the CK path rose late (5.58 ns minimum P2 at
       fast).
     - TAP is a copy of the path through the ring gate with a ring-sized PMOS
       and a weak L = 1.5 um NMOS stack, so it rises before CKB and falls
       after it at every corner.
   * - nonoverlap
     - Dead time 3.2 ns (10 %) at slow, from three short-channel gate delays
       in each feedback path.
     - Each NAND takes the other NAND's output directly, with the late input
       at the top of its stack: 1.07 ns (3.2 %).
   * - detector
     - False DET high at 0.63 V on the first ramp, because the large mirror
       node slewed slowly at start-up, and undefined DET below 0.55 V at ss.
     - The EN-supplied lockout, whose diode raises its release at ss.
   * - detector
     - The second stage could pull up only to its own tail (about 0.55 V),
       which left the output NOR half on with 2.8 uA of crowbar current.
     - A third stage.
   * - detector
     - A short-channel common-source second stage tripped 16 to 42 mV early,
       because its threshold did not track the loads. A wide low-threshold
       third stage moved the trip to 0.977 V and the hysteresis to 35 mV at
       fast.
     - A differential second stage referenced to the mirror node, and a third
       stage matched in W/L and current to the second-stage load.
   * - detector
     - A 10 x 10 um lead capacitor gave a steady lead of hundreds of ns, so
       DET tripped at 0.97 V on slow ramps at ss.
     - 7 x 7 um, close to balance with the tap load.
   * - detector
     - A faster variant (a 0.5 x 200 um resistor and 0.5/0.5 um second-stage loads)
       had a 40-seed sigma of about 25 mV.
     - 1/2 um second-stage loads and a resistor twice as long: 6.6 mV, at the cost
       of about 15 ns of delay.
   * - ls_det
     - 191 nA from VCTL at tt with a 30 um load.
     - 50 um load: at most 142 nA at fast.
   * - pump bench
     - The loop variable of the bench was named ``run``, which is also a net
       of the clock chain, so the control loop read a node voltage and the
       held levels never changed.
     - The variable is named ``pass``.
   * - doubler
     - The wells were forward-biased by up to 0.50 V at fast (pump bench),
       from the well lag described above.
     - See the forward-bias attempts below. The figure is 0.309 V at slow
       against 0.3 V and stays listed in signoff/pending.

Forward bias of the doubler wells
---------------------------------

The pump bench prints the largest source or drain forward bias to its bulk
over a start from 0 V and three held output levels. The first two attempts
ran in a scratch copy of the bench whose clock had no dead time, before the
phase generator was ready; the others ran with the macro's clock chain.

.. list-table::
   :header-rows: 1

   * - attempt
     - clock
     - slow
     - fast
   * - selection PMOS 0.5/0.5 um, as first drawn
     - no dead time
     - 0.41 V
     - not run
   * - selection PMOS 2/0.5 um
     - no dead time
     - 0.34 V
     - not run
   * - selection PMOS 2/0.5 um
     - clock chain
     - 0.38 V
     - 0.50 V
   * - third PMOS on the opposite plate
     - clock chain
     - 0.39 V
     - 0.50 V
   * - plus a 7 x 7 um plate-to-well cap_cmim
     - clock chain
     - 0.334 V
     - 0.300 V
   * - 5 x 5 um
     - clock chain
     - 0.298 V
     - 0.333 V
   * - 6 x 6 um
     - clock chain
     - 0.317 V
     - 0.290 V
   * - 6 x 6 um, VOUT-side PMOS 4/0.5 um (kept)
     - clock chain
     - 0.309 V
     - 0.281 V
   * - VOUT-side PMOS 4/0.13 um
     - clock chain
     - 0.318 V
     - 0.293 V

The remaining bias at slow is VOUT over the well in the charge phase at
0.99 V held. There the plate sits only 0.35 V below VOUT, so the VOUT-side
PMOS is barely on while the coupling capacitor pulls the well down with the
falling plate. The peak lasts under a nanosecond. A well tie gated by the
bottom plate would hold the well at VOUT in that phase, but it would tie the
well to an empty output during start-up and forward-bias the plate side
instead.

Device stress
-------------

The pump bench prints vstress_v, the largest voltage across any pair of
doubler nodes. It is 1.32 V at tt, 1.17 V at slow and 1.64 V at fast, so the
fast figure is above the 1.32 V rating of the thin-oxide devices. A run of
the bench at fast with each pair printed
(``signoff sim signoff/hoswake.toml pump --corner fast``) gave:

.. list-table::
   :header-rows: 1

   * - pair
     - start from 0 V
     - 0.99 V held
   * - top plate to VSS (NMOS drain to bulk)
     - 1.64 V
     - 1.50 V
   * - top plate to VOUT (PMOS drain to source)
     - 1.47 V
     - 0.66 V
   * - top plate to top plate (gate to drain)
     - 0.85 V
     - 0.85 V

The plate-to-plate voltage, which is the gate-to-drain voltage of the
switches, stays under 0.86 V. The top plates sit 1.5 V above the substrate in
regulation at 0.9 V, across the reverse-biased drain junction of the NMOS
switch. The top-plate-to-VOUT pair reaches 1.47 V only while VOUT starts from
0 V. It appears from drain to source of the PMOS switch and from gate to
source of the well-selection PMOS gated by VOUT, so those oxides see more
than their rating for the first cycles of a start.

Mismatch budget
---------------

The 40-seed run of the detector bench at tt
(``signoff sim signoff/hoswake.toml detector --corner tt``) gives a sigma of
6.31 mV for the regulation level, against 8 mV. Only this total was measured.
The shares below are estimates.

.. list-table::
   :header-rows: 1

   * - source
     - sigma at VOUT
     - share of the variance
     - basis
   * - divider ratio, 10 units of 100 um2
     - 2.4 mV
     - 14 %
     - 5 %um over each unit, three below and seven above the tap
   * - first stage, PMOS pair 20 um2 and NMOS loads 40 um2
     - 3.3 mV
     - 27 %
     - 4.1 mV measured with an earlier single-stage comparator, less the
       divider
   * - second stage
     - 4.8 mV
     - 58 %
     - remainder of the measured total
   * - hysteresis network
     - 0
     - 0
     - its switch is off while DET is low, so the upper trip does not see it
   * - total
     - 6.31 mV
     - 100 %
     - 40 seeds at tt

The total is above the 6 mV design target and inside the 8 mV limit. The
second stage takes the largest share, unlike the budget, because its devices
are small to keep the loop delay down.
