Hoswake design notes
====================

These notes keep each design failure met while the macro was built, with its
cause and its fix, and the places where the circuit departs from the
architecture. Every figure below was printed by
``signoff sim signoff/hoswake.toml BENCH --corner CORNER`` unless another run
is named. Figures of the first cut come from its schematic with estimated
wire loads. The rows and sections added with the drawn core come from the
extracted core unless they name the schematic.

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
       every restart begins with a whole P1.
   * - nonoverlap
     - P2 rests high: its gate takes TAP or RUNB, where RUNB is RUN
       inverted.
     - A burst then starts with a falling plate, as a running pump does. See
       the section on the first plate edge after rest.
   * - powergate
     - The header's gate HG is driven apart from ENB, by a fast pull-up and a
       weak pull-down (four 0.15 x 5 um NMOS in series), with an 8 x 8 um
       cap_cmim from HG to VSW.
     - VSW rises in 0.1 to 0.3 us after EN, so the first plate edges after an
       enable are small. See the section on the first plate edge after rest.
   * - powergate
     - The header is 48 um (the architecture's sizing gave 32 um), and an NMOS
       on ENB discharges VSW in power-down.
     - The starter's current at 0.50 V and slow (see Cold start below
       0.65 V), and a monitor that must not run on a decaying VSW.
   * - starter
     - The second stage's plates are driven from MID, the first stage's
       output, not from VSW.
     - The header cannot carry twice the starter's output current at 0.50 V
       and slow. See Cold start below 0.65 V.
   * - vinmon
     - The comparator's pair is NMOS, with a resistor tail and no bias
       branch.
     - Inputs at 0.30 V leave a PMOS pair no headroom at 0.57 V and slow.
   * - taper
     - The last stage's PMOS is 10 um, not 20 um.
     - A plate that rests charged to VIN rises slowly enough for its transfer
       switch to follow. See the section on the first plate edge after rest.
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
     - A lockout inverter supplied from the EN pin holds DET and STOP low
       until VOUT reaches about 0.62 to 0.66 V. The start-hold ramp is fed
       from the EN pin too, with no current once T has reached EN.
     - Below about 0.55 V at ss the starved stages have no defined state and
       DET could rise. The lockout draws up to 58 nA from EN at fast, a load
       on the control domain beside ls_det.
   * - detector
     - The divider switch is a PMOS at the top of the divider, gated by ENB,
       and the comparator's bias mirrors run from VDET, a rail switched from
       VOUT by a PMOS on ENB. The lead capacitor is split between the switched
       top of the divider (5.9 x 5.9 um) and VOUT (3.5 x 3.5 um). A start
       hold (XPS, XCT and two inverters giving READY) holds OUT3 high for
       about 0.7 us after EN rises.
     - The detector must not report a regulated output until it can decide
       when EN rises on a charged output. See the section on the detector
       start.
   * - detector
     - A second output, STOP, drives the ring in place of DET. It is high
       above the lockout until READY and equals DET after it.
     - The ring must not run blind through the start hold. See the section
       on an enable on a charged output.
   * - detector
     - The loop delay is 36 to 48 ns on the schematic and 37 to 50 ns
       extracted, against 20 to 25 ns in the ripple budget.
     - Matching and speed trade at about 1 uA of comparator current. The
       ripple row is met at every corner with this delay (77.9 mV worst with
       the core extracted, at tt, 0.9 V and 5 uA), so the budget figure was
       not pursued further.
   * - doubler
     - Each well has a third selection PMOS, gated by the opposite top plate,
       and a 4 x 4 um cap_cmim from its top plate (8 x 8 um before the first
       plate edge after rest was tamed).
     - The two cross-coupled selection devices leave the well floating while
       the plate is within a threshold of VOUT, and the well lagged the
       0.2 ns plate edges at ff by 0.5 V.
   * - doubler
     - A diode-connected PMOS in each well clamps its top plate to VOUT, the
       transfer switches are 16 x 4 um, not 6 x 4 um, the flying capacitors
       38 x 38 um (2.17 pF), and the well coupling capacitors 4 x 4 um.
     - Gate oxide: see the section on start-up oxide stress. The capacitors
       meet the pump budget at the ss, 0 C, bcs crossing (section Crossings).
   * - powergate
     - The local reservoir on VSW is 24 pF in two cap_cmim units.
     - With 5.4 pF the plate edges drooped VSW by 47 mV at fast against 30 mV.
       The first cut had 17 pF; see the failure table.
   * - ls_det
     - The PMOS load of the level shifter is gated by DET, not tied to VSS.
     - While DET is high the load's gate sits at most 0.33 V below VCTL, under
       threshold, and while DET is low the load lifts SHIFT at once, so the
       output inverter is never left half on. See the failure table.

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
   * - ls_det
     - The regulation deck at fast, 0.65 V and 5 uA drew 5.32 uA from VCTL,
       all of it in ls_det (a sense source in a scratch copy of the macro).
       The 0.15 x 50 um load lifted SHIFT at about 16 mV/ns after each DET
       fall, so the output inverter conducted from both rails for tens of
       nanoseconds in each of 25 bursts. The detector bench measures VCTL
       only with DET settled, and no row holds the VCTL current.
     - The load is gated by DET (0.15 x 2 um). ls_det alone at ff, 85 C and
       1.32 V, with DET low for 100 ns in every 400 ns and 30 fF on TRIP,
       drew 216 nA in place of 5060 nA, of which about 100 nA charges TRIP's
       load, and TRIP fell 2.2 ns after DET in place of 57 ns. With DET held
       at 1.0 V it draws 42 nA at ff and 0.1 nA at tt. A keeper on SHIFT
       behind a starved first inverter, tried first, gave 505 to 1191 nA
       over ten sizings, because the 50 um load still set the slow rise. A
       1 um load stopped the 40-seed detector run at seed 7 with a time step
       too small as DET rose, in the CI run of 5f0898d. With 2 um all 40
       seeds ran (``signoff sim signoff/core.toml detector --corner tt`` on a
       scratch copy).
   * - pump bench
     - The loop variable of the bench was named ``run``, which is also a net
       of the clock chain, so the control loop read a node voltage and the
       held levels never changed.
     - The variable is named ``pass``.
   * - doubler
     - The wells were forward-biased by up to 0.50 V at fast (pump bench),
       from the well lag described above.
     - See the forward-bias attempts below.
   * - doubler
     - Gate oxide over its 1.32 V rating at fast: 1.45 V from a top plate to
       VOUT during a start from 0 V, across the selection PMOS gated by VOUT,
       and 1.50 V from the high top plate to the substrate in regulation,
       across the gate of the opposite charge switch.
     - Start-up clamps from each plate to VOUT and wider transfer switches.
       The first plate edge after rest still reached 1.50 V at fast, until
       the changes of the section on the first plate edge after rest.
   * - pump bench
     - The held passes started from the output's .ic of 0 V, and the 10 Ohm
       hold lifted VOUT in about 3 ns. That step drove the wells, and the
       0.309 V forward bias at slow came from it, not from the pump.
     - Each held pass starts at its own level and is read from its enable.
   * - pump bench
     - With the core extracted, four passes of 2 us did not finish in 24
       minutes at fast; each pass took about 8 minutes.
     - Passes of 1 us, the held current averaged over the second half.
   * - modes bench
     - During the input ramp the ideal 5 uA sink pulled the empty output to
       -0.21 V at slow, forward-biasing the output's junctions.
     - The load fades linearly below 0.1 V, as a supplied domain's current
       would.
   * - powergate
     - With the wider transfer switches and the core extracted, the taper
       bench gave 30.8 mV of VSW droop at ff, 85 C and 0.9 V with wcs
       passives (``make crossings``) against 30 mV, and 29.6 mV at fast
       with a 19 pF reservoir.
     - A reservoir of two 90 x 90 um units, 24 pF: 24.8 mV at fast and
       23.2 mV at that crossing.
   * - detector
     - In the pgood_hold bench at slow, EN rises on a charged output and the
       detector holds DET high for about 1.9 us while VOUT falls from 1.00
       to 0.90 V, until its bias settles: PBIAS starts at VOUT and falls
       through the 3.3 MOhm bias chain onto some 0.5 pF of gates (estimated
       from their area). The pump then needs more than four clock cycles to
       recover, and PGOOD drops once, 0.5 us after rising. Found by
       ``signoff sim signoff/hoswake.toml pgood_hold --corner slow --at clkphase=0``;
       the CI run gave one drop at each of the four clock phases at slow.
     - Mended by the start changes of the detector, which the section on the
       detector start gives.
   * - model bench
     - With the core extracted, the pump deck run by the model bench stopped
       on its probes of the doubler's plates and wells, because the flat
       extracted core names x1.n as x1_n.
     - The model bench renames such probes below a core instance when the
       netlist holds the extracted core, as signoff does for the decks it
       runs itself.
   * - core layout
     - The first VSS strap between doubler and detector ran along the
       detector's left edge on Metal2 and touched its VOUT line: LVS showed
       VOUT shorted to VSS.
     - Each strap is three boxes that touch only the two port boxes.
   * - pgood_ctrl
     - The logic bench found PGOOD held through a TRIP low of four whole
       cycles and dropped one edge late under an overload. The catch flop
       that lets a short TRIP high count stays set until the first edge
       after TRIP falls, so the synchroniser saw every run of lows one
       sample short.
     - TRIP is also sampled plainly, and a sample counts as high when TRIP
       is high at the edge or the catch flop shows a rise since the edge
       before. ``sh benches/logic.sh`` then gave 0 failures in 464 edges.
   * - detector
     - With the STOP gate's pull-up on VDET, the operating point of the
       macro with EN high on a charged output (regulation deck, tt, 0.9 V)
       failed to converge.
     - The STOP gate's pull-up is on VOUT, so STOP also rises with EN.
   * - detector
     - A READY flag taken from T through a copy of XPO with a weak pull-down
       rose while XPO still held OUT3 high, and the pump ran blind from
       0.91 to 1.20 V at tt (scratch copy of the enable case).
     - READY is T squared up by two inverters, and XPO takes READY, so OUT3
       and STOP are let go at the same moment.
   * - detector
     - With READY square, the first burst after an enable at tt still ran
       120 ns past the trip, to 1.12 V. The tap, split to land under its
       ratio, was 3.7 % low 0.8 us after EN rose and settled through the
       5.4 MOhm divider.
     - The lead split was reversed to 5.9 x 5.9 um on the switched top and
       3.5 x 3.5 um on VOUT, so the tap is within 1 % of its ratio 0.5 us
       after EN at every corner, and XCT was raised to 11 x 11 um.
   * - detector
     - The wake-up from 0 V at slow rose from 10.9 to 13.2 us (schematic).
       XPS, fed from VDET, carried almost no current below 0.6 V at ss and
       0 C, so T stayed near 0 V and STOP held the ring at the lockout for
       about 2 us while VOUT sagged under the load.
     - XPS is fed from the EN rail (0.15 x 40 um), so the hold runs from EN
       at the same pace whatever VOUT is: 10.94 us at slow.
   * - benches
     - The modes deck at slow failed its operating point with EN high and
       the output started at 1.0 V, once STOP drove the ring.
     - Every deck that starts on a charged output raises EN at 10 ns from a
       power-down operating point, as the pgood_hold deck always did.
   * - wakeup and pgood_hold benches
     - Ending a run at the figure's event with ``stop when`` and ``resume``
       gave a wake-up of 21.9 us and a false PGOOD drop: linearize grids up
       to the requested stop time and fills the rest with zeros.
     - The measurements use the linearized samples up to the last simulated
       time only.
   * - model
     - The model's ring ran on DET, which waits for T_START, so it pumped
       blind between T_HOLD and T_START and peaked 72.5 mV above the
       transistors at slow (first CI run of this change).
     - The model's STOP follows the comparator once T_HOLD has passed.
   * - logic bench
     - With the model's parameters from the new detector, the directed
       check of the overload fall expected PGOOD one edge early: a TRIP high
       that rose and fell between two edges counts at the next edge, as the
       controller and the bench's own reference have it.
     - The directed fall checks count such a high at the next edge.
   * - input-capacitor deck
     - The calibration run behind 10 Ohm restored the harvester's
       resistance from a ``.csparam`` copy, which ``reset`` had recomputed
       from the 10 Ohm, so both resistances ran at 10 Ohm.
     - A parameter selects the calibration, and the harvester's resistance
       is never changed.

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

The first cut read the remaining bias at slow as VOUT over the well in the
charge phase at 0.99 V held, where the plate sits only 0.35 V below VOUT and
the coupling capacitor pulls the well down with the falling plate. It came
from the bench instead, as the failure table says: the 10 Ohm hold lifted
VOUT from 0 V at the start of each held pass. With the extremes of the held
passes read from 0.1 us, the start-up clamps and the
16 x 4 um transfer switches, the schematic gave 0.224 V at slow and 0.304 V
at fast, both from the first plate edges of a start. The extracted core adds
about 13 fF between the plates and 5.6 fF from each plate to the opposite
well, and the first plate edge at fast then lifted a plate 0.329 V above its
well, 23 ns into the start. The coupling capacitor was sized again on the
extracted core, in copies of the pump deck of the
``signoff sim signoff/hoswake.toml pump`` runs:

.. list-table::
   :header-rows: 1

   * - well coupling
     - fast
     - slow
     - iout at 0.99 V, slow
   * - 6 x 6 um, as on the schematic
     - 0.329 V
     - 0.212 V
     - 14.1 uA
   * - 7 x 7 um, start only
     - 0.299 V
     - not run
     - not run
   * - 8 x 8 um (kept)
     - 0.270 V
     - 0.211 V
     - 13.2 uA
   * - 9 x 9 um
     - 0.243 V
     - 0.221 V
     - 12.8 uA
   * - 6 x 6 um, VOUT-gated selection PMOS 4/0.5 um, start only
     - 0.330 V
     - not run
     - not run

A larger capacitor loads each plate, so it trades forward bias at fast
against pump current at slow; 8 x 8 um leaves about 10 % of margin on both.

Start-up oxide stress
---------------------

The thin-oxide devices are rated for 1.2 V plus 10 %. The pump bench prints
vox_v, the largest gate-to-source, gate-to-drain or gate-to-bulk voltage of
any doubler device over the start from 0 V and the held levels, and vstress_v,
the largest voltage across any pair of doubler nodes. The first cut at fast
(``signoff sim signoff/hoswake.toml pump --corner fast``, schematic) gave:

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

While VOUT starts from 0 V, the top plate to VOUT pair appears from gate to
source of the selection PMOS gated by VOUT, which also saw 1.38 V from gate
to bulk. In regulation the high plate rises to 1.50 V above the substrate,
which is the gate-to-bulk voltage of the opposite charge switch. It settles
at VIN plus the PMOS threshold, about 1.26 V, and the peak comes from the
transfer switch's lag behind the plate edge. The attempts, all on the
schematic at fast:

.. list-table::
   :header-rows: 1

   * - attempt
     - figure
     - result
   * - diode-connected clamp PMOS from each plate to VOUT, 16/0.13 um
     - top plate to VOUT 0.64 V at the start
     - works; not kept, the 4/0.5 um device was enough
   * - clamp 4/0.5 um, in the transfer switch's well
     - top plate to VOUT 1.01 V at the start
     - kept
   * - transfer switches 12 x 4 um
     - high plate 1.32 V held
     - at the rating, no margin
   * - transfer switches 16 x 4 um, and 20 x 4 um
     - high plate 1.305 V held for both
     - 16 x 4 um kept
   * - 100 Ohm and 250 Ohm in series with each bottom plate
     - high plate 1.29 V and 1.27 V at fast
     - pump current at slow fell to 13.1 and 12.7 uA; dropped
   * - charge NMOS in an isolated p-well whose bulk is the lower of its plate
       and VIN
     - gate to bulk 0.65 V
     - drain to p-well forward-biased by 0.45 V at the start, and Magic did
       not extract the isolation well correctly, neither the kit's isolbox
       PCell nor a hand-drawn nBuLay; dropped

These attempts read the held levels from 0.1 us into each pass, as the
pump bench then did. With the clamps and the 16 x 4 um switches, the
extracted core with the 8 x 8 um well coupling gave 1.23 V at fast, 1.15 V
at tt and 1.11 V at slow that way
(``signoff sim signoff/hoswake.toml pump --corner tt,slow,fast``), from the
high plate against the substrate.

The 0.1 us window hid the first plate edge after rest. Once the held passes
started at their own level, the window went, since a hold that begins from
rest is what every burst start and every enable on a charged output does.
At rest both top plates sit at VIN or above it, pulled up by the transfer
switches' leakage from VOUT, so the transfer switch whose gate is the
opposite plate has little drive on the first edge, and the rising plate
overshoots towards VIN plus VSW. In copies of the pump deck with the whole
held pass counted:

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - fast
   * - as drawn: high plate over the substrate
     - 1.40 V
     - 1.50 V
   * - an NMOS from each top plate to VIN, gated by ENB, that holds the
       plates at VIN while EN is low
     - 1.31 V
     - 1.45 V
   * - eight clamps in parallel on each plate, held at 0.99 V only
     - 1.39 V
     - 1.47 V
   * - transfer switches 24 x 4 um, held at 0.99 V only
     - not run
     - 1.48 V, and 116 uA in place of 129 uA
   * - steady running, from 0.3 us into each held pass
     - 1.15 V
     - 1.23 V

The 1.50 V appears from gate to bulk of the opposite charge switch, whose
channel is inverted at that moment, between VIN and its plate at about
1 V, so its oxide sees 0.5 to 0.6 V from gate to source and drain. The specification counts gate to bulk
as well, so the vox row was missed at tt and fast and listed in
signoff/pending. Holding the plates at VIN is not enough at fast, a
diode-connected clamp conducts only above VOUT plus its threshold, about
1.39 V at tt, and wider transfer switches load the plates for little gain.
The next section records the fourth attempt, on the first edge itself, which
met the row.

First plate edge after rest
---------------------------

In steady running a plate rises only after the other one has fallen, so the
rising plate's transfer switch has its gate below VIN and conducts from the
start of the edge. After rest both plates sat at VIN or above it (0.969 V
at fast, lifted by the transfer switches' leakage from VOUT), and the first
rising plate climbed towards twice VIN before its transfer switch opened.
The fourth attempt changed three things:

- Phase 2 rests high. The P2 gate of nonoverlap takes TAP or RUNB (RUN
  inverted), so a burst starts with PH2 falling, which pulls its top plate
  below VIN before PH1 rises.
- VSW rises softly. The header's gate HG, apart from ENB, is pulled down by
  a weak NMOS against a cap_cmim from HG to VSW, so VSW climbs in 0.1 us at
  fast and 0.3 us at slow, and the first edges after an enable are small.
- The plate drivers rise more slowly: the last PMOS of the taper is
  10 um in place of 20 um. A plate that rests is charged to VIN, while in
  running it starts its rise lower (about 0.69 V at fast in the pump deck at
  0.99 V), so its first rise carries a larger packet of charge. That is read
  as what set the peak once phase 2 rested high (1.377 V below).

The pump deck now also holds a burst start from rest: the held pass at
0.99 V stops the ring at 1 us and restarts it at 1.2 us. The ring starts at
EN in every held pass, also at 0.99 V, where the macro would hold it until
READY, so the enable in the deck is the harsher start, with the ring running
while VSW rises. The steps, in copies of the pump deck on the schematic
(passes 0 to 3, the open pass left out), first without the restart:

.. list-table::
   :header-rows: 1

   * - step
     - vox tt
     - vox fast
     - vox slow
     - iout_099 slow
   * - as drawn, clamps and 36 um capacitors
     - 1.400 V
     - 1.501 V
     - not run
     - not run
   * - P2 at rest high, HG with 10 x 10 um to VSS (VSW in 0.1 us at fast)
     - 1.327 V
     - 1.331 V
     - 1.278 V
     - 13.3 uA
   * - the same with 20 x 20 um to VSS
     - 1.278 V
     - 1.277 V
     - not run
     - not run
   * - 10 x 10 um from HG to VSW, clamps removed
     - 1.249 V
     - 1.270 V
     - 1.250 V
     - 8.0 uA
   * - 7 x 7 um from HG to VSW, clamps removed
     - 1.280 V
     - 1.301 V
     - 1.259 V
     - 13.2 uA
   * - 8 x 8 um, 38 um capacitors
     - 1.270 V
     - 1.292 V
     - 1.255 V
     - 13.9 uA

A capacitor to VSS only delays the header, and VSW then rises as fast as
the header allows. From HG to VSW the capacitor holds HG on a Miller plateau
while VSW rises, and the ramp follows the weak pull-down; at 10 x 10 um the
ramp at slow ran into the held current's window (0.5 to 1 us). Then with
the restart, on the schematic at fast:

.. list-table::
   :header-rows: 1

   * - step
     - vox fast
     - worst forward bias, fast
     - iout_099 slow
   * - the last step above, well coupling 8 x 8 um, 20 um drivers
     - 1.377 V
     - 0.324 V
     - not run
   * - well coupling 4 x 4 um
     - 1.362 V
     - 0.226 V
     - 15.6 uA
   * - and the drivers' last PMOS 10 um
     - 1.265 V
     - 0.240 V
     - 14.8 uA
   * - or 6 um
     - 1.250 V
     - 0.243 V
     - 11.9 uA
   * - or 150 Ohm after the driver, 20 um kept
     - 1.308 V
     - 0.222 V
     - 15.0 uA
   * - 10 um drivers, 8 x 8 um coupling, no clamps, phase 2 at rest low
     - 1.512 V
     - 0.276 V
     - 12.5 uA

The 0.324 V came from the restart: the rested plate falls from VOUT and its
coupling capacitor drags the well under VOUT, where a running plate falls
from above VOUT. Without the clamps the extracted core then missed fwd_bias
at every corner (0.370, 0.323 and 0.362 V at tt, slow and fast with 4 x 4 um
coupling); at slow, the one corner split by pass, it came from the start
from an empty output, where the wells float until the plates pass a
threshold. With the clamps kept the same start gave
0.23 V on the schematic. The extracted pump with the clamps
(``signoff sim signoff/hoswake.toml pump`` in copies of the tree):

.. list-table::
   :header-rows: 1

   * - well coupling
     - vox tt, slow, fast
     - fwd_bias tt, slow, fast
     - iout_099 slow
   * - 4 x 4 um (kept)
     - 1.237, 1.225, 1.262 V
     - 0.245, 0.253, 0.250 V
     - 14.3 uA
   * - 6 x 6 um
     - 1.241, 1.230, 1.266 V
     - 0.232, 0.222, 0.250 V
     - 13.4 uA

A wider driver PMOS gave back no margin at fast, 0.9 V
(``signoff sim signoff/hoswake.toml regulation`` and ``droop`` at fast in
copies of the tree, core extracted):

.. list-table::
   :header-rows: 1

   * - driver PMOS
     - ripple, 5 uA
     - droop
   * - 10 um (kept)
     - 97.4 mV
     - 48.8 mV
   * - 12 um
     - 97.9 mV
     - 48.8 mV
   * - 14 um
     - 98.2 mV
     - 48.8 mV

The ripple and the droop at fast grew. This is read as the cost of phase 2
at rest high, which starts each burst with a fall, half a period before the
first rise, and holds PH2 high after the stop, so the last plate empties
into the output; no run separated it from the other changes.

Failures met on the way:

- The regulation deck at slow, 0.65 V and 5 uA, failed its operating point
  with the first soft start (one 0.15 x 20 um NMOS): the solver fell back to
  a transient operating point, which dropped the output's initial 1.0 V to
  0.1 V, and the mean came out at 0.861 V. With the extracted core of the
  design before this change and the new blocks one at a time, only the power
  gate failed, and four 0.15 x 5 um NMOS in series converged where one of
  20 um or 2 um did not.
- The nonoverlap bench's counts assumed that P2 rests low. With P2 at rest
  high the ring latch's settling while the supply rises with EN low gave a
  1.39 ns P2 pulse at tt and a dead time of -32 ns at slow. The figures now
  count from EN, and each dead time runs from a fall to the other phase's
  next rise.
- 3 um series PMOS for TAP and RUNB added drain capacitance on the P2
  gate's output and cut stop_phase at slow to 89.3 %; 1 um each gave 90.4 %,
  and 90.3 % with the 10 um drivers.
- The enable deck at slow, from 0.55 V, stopped once with a time step too
  small as READY released STOP slowly, with the first soft start; 0.2 ns
  steps or the default solver in place of KLU ran it through. With the
  kept design it ran with the deck's 0.5 ns steps.
- A print of the top plates in the regulation deck, probed as
  ``v(xdut.xcore.xpump.top1)``, found no vector with the core extracted:
  signoff maps a drawn cell's inner net one level down (the pump deck's
  ``xcore.xpump.top1``) but not two, so the burst start is measured in the
  pump deck.

Without the clamps the power-down current at fast was 33.9 nA on the
schematic, against 127 nA with them (G3). The clamps stay, since the start
from an empty output needs them for fwd_bias, so G3 is not mended.

Costs: a burst now starts half a period later, with a fall, and the rising
plate edges are slower. With the core extracted, the ripple at fast, 0.9 V
and 5 uA went from 87.0 to 97.4 mV and the droop at fast from 42.1 to
48.8 mV, both still under their limits.

Mode changes
------------

The modes bench runs the macro without the power-good controller. In the
first case EN rises at 10 ns on a charged output and the macro regulates at
0.65 V and 5 uA. A short first run finds the first burst after 1.5 us, and
EN falls halfway through it, stays low for 5 us and rises again. In the
second case VIN ramps from 0 V to 0.65 V in 10 us with EN high, and the
output is averaged over the microsecond that ends 1.5 us after it first
passes 0.97 V (never before 11 us). Until the CI time was cut it was
averaged over 19 to 20 us. No circuit change was needed. The figures are
from the CI run that the README names
(``build/signoff/hoswake/spec/modes/*/run.log``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - burst that EN cuts (ns)
     - 137
     - 256
     - 123
   * - STOP when EN falls (uV)
     - 17
     - 2
     - 42
   * - VOUT when EN rises (V)
     - 0.748
     - 0.766
     - 0.714
   * - highest plate drive while EN is low (mV)
     - 0.18
     - 25.0
     - 0.039
   * - re-wake to within 3 % (us)
     - 2.18
     - 3.89
     - 1.71
   * - VOUT after the ramp (V)
     - 0.999
     - 0.996
     - 0.994

The output capacitor drains by about 0.25 V in the 5 us without the pump,
so the re-wake starts well below the lower trip and above the detector's
lockout release. The plate drive is read from 100 ns after EN falls, and at
slow its largest value (25.0 mV) stands at the start of that window, on the
decay of the cut burst's last plate edge. The CI run of the first drawn core
gave 0.54 mV there. The re-wake is about 0.6 to 1.2 us longer than with the
first start hold, which let the pump run from the moment EN rose: the ring
now waits for READY on the drained output.

Detector start
--------------

When EN rises on a charged output, the detector must call for pumping until
it can decide. In the first drawn core it reported a regulated output
instead, for 754 to 1763 ns (detector bench copy with the output held at
0.90 V, extracted). Two states of power-down caused it. The divider was
opened at its foot, so the tap floated up to VOUT and fell back through the
5.4 MOhm divider after EN rose. PBIAS rested at VOUT and fell through the
3.3 MOhm bias chain onto about 0.5 pF of mirror gates, so the third stage's
load stayed off and OUT3 low. The stages that wake from 0 V also pass through
a regulated-looking state on the way up: the second stage's output, with the
smaller node, rises ahead of its diode side for about 0.1 us at slow.

A deck of its own, ``benches/detector_start.spice`` (bench detector_start),
holds two copies of the core with EN rising at 1 us after a long power-down,
the output held at 0.90 V (below the lower trip) in one and at 1.05 V (above
the upper trip) in the other. It prints det_false_high_ns, the time DET is
high in the first copy, and det_start_ns, the time until DET first rises in
the second. It is kept apart from the detector bench, so that the 40 seeds of
vout_sigma do not simulate the two copies. The detector bench now drives ENB
as the complement of EN, which the switches on ENB need. The attempts below ran in
scratch copies of that case on the schematic and give the time DET is high
with the output held at 0.90 V.

.. list-table::
   :header-rows: 1

   * - attempt
     - slow
     - tt
     - fast
   * - as drawn
     - 1594 ns
     - 1146 ns
     - 715 ns
   * - 12 x 12 um capacitor from PBIAS to the foot of the bias chain, which
       falls when EN rises
     - 1352 ns
     - not run
     - 640 ns
   * - plus the divider switch at the top, so the divider rests at 0 V, with
       the whole lead on the switched top; the tap landed at 0.55 V
     - 585 ns
     - 343 ns
     - 162 ns
   * - plus the lead split, 4 x 4 um on the switched top and 5.6 x 5.6 um
       on VOUT, so the tap lands under its ratio
     - 133 ns
     - 92 ns
     - 60 ns
   * - plus a start hold, a PBIAS mirror charging 3.5 x 3.5 um, with the
       kick capacitor at 10 x 10 um
     - 0
     - 0
     - 0
   * - the same without the kick capacitor and with 5 x 5 um
     - 0
     - 0
     - 0
   * - comparator rail switched (VDET), so PBIAS starts from 0 V, no kick
       capacitor; hold from a PBIAS mirror into 2.5 x 2.5 um, with a
       1 x 0.13 um hold PMOS
     - 115 ns
     - 81 ns
     - 53 ns
   * - hold current from a 0.15 x 20 um PMOS with its gate on VSS, 3 x 3 um,
       4 x 0.13 um hold PMOS
     - 38.6 ns
     - 0
     - 0
   * - the same with 5 x 5 um (kept)
     - 0
     - 0
     - 0

The kick capacitor brought PBIAS near its level in tens of ns, but it ties
PBIAS to ground, so on the detector bench's 1.5 mV/ns ramps the bias lagged
VOUT. The falling delay at slow went from 91 to 149 ns and the rising delay
from 42 to 25 ns, and it was dropped. Without it, a hold charged from a PBIAS
mirror needs 0.5 to 1 us to outlast the bias chain, so at fast the pump would
run that long on a charged output, about 0.7 V of rise. The switched
comparator rail makes the bias start strong instead, because PBIAS is at 0 V
when VDET comes up. A hold charged from the PBIAS mirrors then ended within
20 ns, so its current comes from a long PMOS whose current does not follow
PBIAS. A 1 x 0.13 um hold PMOS lost against XN5 driven from a full OUT2
(OUT3 at 0.35 V, ss and 0 C), so it is 4 um wide. The NOR's pull-up moved to
VDET too, which removed a glitch of DET in the first nanosecond, before OUT3
had risen. The kept circuit also gave 0 ns with the output held at 0.98 V.

The detector bench on the schematic, before and after
(``signoff sim signoff/hoswake.toml detector --corner tt,slow,fast --schematic``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - level (mV)
     - 0.31
     - 0.71
     - 0.99
     - 1.33
     - -0.29
     - 2.36
   * - hysteresis (mV)
     - 11.3
     - 11.7
     - 9.7
     - 10.2
     - 15.0
     - 17.4
   * - delay, rising (ns)
     - 36.4
     - 37.7
     - 41.9
     - 43.2
     - 32.0
     - 32.2
   * - delay, falling (ns)
     - 64.4
     - 75.2
     - 90.7
     - 107.8
     - 44.4
     - 50.6
   * - comparator current (uA)
     - 1.05
     - 1.24
     - 0.68
     - 0.85
     - 1.92
     - 2.14
   * - det_false_high_ns
     - 1144
     - 0
     - 1397
     - 0
     - 714
     - 0
   * - det_start_ns
     - 0.5
     - 760
     - 0.7
     - 992
     - 0.4
     - 530

The falling delay grew with the wider hold PMOS on OUT3, and the hysteresis
at fast with the NOR's pull-up on VDET. The comparator current is now taken
against a detector that is wholly off with EN low, where the divider's leakage
used to be subtracted. At fast it is 2.14 uA, over the 2 uA of the
architecture's budget, which no row holds. The bias is a resistor from VDET into a
diode-connected PMOS, sized for about 90 nA at slow, and every branch of the
comparator mirrors it, so the current follows the rhigh resistance and the
PMOS threshold: 0.85 uA at slow, 1.24 uA at tt and 2.14 uA with bcs
passives and ff devices at 85 C. Meeting 2 uA at fast by a smaller bias
would lengthen the loop delay by about 7 % at every corner, and the droop
at fast (42 to 44 mV against 50 mV) and the ripple rest on that delay, so the
bias was left as it is; a smaller bias was not simulated. The cold start
pays this current from the starter at 0.5 V, whose row is set at ss and 0 C,
where the detector draws 0.85 uA. det_start_ns with the output held
at 1.05 V is set by the tap, which lands under its ratio and settles through
the divider. With a rising output the lead capacitors carry the rise to the
tap, so the burst after such an enable ends sooner.

In the CI run that the README names, with the core extracted and READY
in place of the ramp on XPO's gate (next section), det_false_high_ns was 0
at every corner, det_start_ns was 820, 1209 and 697 ns at tt, slow and
fast, and pgood_hold gave no drop for any of its four controllers at any
corner.

The cost is an overshoot when EN rises on an output that is already at its
trip. A copy of the pgood_hold deck at fast with 0.9 V in, no load and the
output at 1.00 V (schematic, run by hand outside CI) peaked at 1.285 V,
256 ns after EN rose, and came back to 1.006 V on average over 10 to 15 us.
The peak stays under the 1.32 V limit of the thin-oxide devices of the
always-on domain. The next section mends it.

Enable on a charged output
--------------------------

With one detector output, the start hold kept DET low so that TRIP stayed
low, and the ring ran blind on the same signal until the bias had settled.
The detector now has a second output, STOP, which drives the ring. STOP and
DET differ only during the start hold. Above the lockout STOP is high and
DET low until READY rises, so the ring waits and TRIP stays low. Below the
lockout both are low and the ring runs, and once VOUT passes the lockout
STOP rises until READY. After READY both follow OUT3.

READY is the start-hold ramp T squared up by two inverters. T is charged by
a 0.15 x 40 um PMOS from the EN rail into an 11 x 11 um cap_cmim and
discharged by an NMOS on ENB in power-down. XPO, which holds OUT3 high during
the hold, takes READY as its gate, so OUT3 and STOP are released at the same
moment. The STOP gate is an OR-AND-invert of ENB, LOW and the pair OUT3 and
READY, with its pull-up on VOUT.

The bench ``benches/enable.spice`` (bench enable, row vout_peak_enable, at
most 1.10 V) runs two cases at 0.9 V with no load after EN rises. With
charged=1 the macro regulates at 5 uA, EN falls at 2 us and rises again at
4 us with the load removed. With charged=0, EN rises at 0.1 us on an output
left at 0.55 V, below the lockout. Each case ends 3 us after EN, by when the
burst after the hold has ended, and a run in which STOP is still low then
prints 99. The attempts below ran on the schematic. The second to fourth ran
in a scratch deck of the charged case at tt only, which raised EN at 2.5 us
after 2 us low.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - slow
     - fast
   * - DET into the ring, as before
     - 1.267 V
     - not run
     - not run
   * - STOP gate with its pull-up on VDET, READY from T through a copy of
       XPO with a weak pull-down
     - 1.200 V
     - no operating point
     - 1.141 V
   * - STOP's pull-up on VOUT, READY from a second ramp of twice the
       capacitance
     - 1.141 V
     - not run
     - not run
   * - READY squared by two inverters, XPO on READY, XCT 8 x 8 um
     - 1.120 V
     - not run
     - not run
   * - lead split reversed (5.9 x 5.9 um on the switched top, 3.5 x 3.5 um
       on VOUT), XCT 11 x 11 um
     - 1.045 V
     - 1.035 V
     - 1.060 V
   * - XPS from the EN rail at 0.15 x 40 um (kept)
     - 1.061 V
     - 1.055 V
     - 1.062 V

The second and third attempts show the hold ending while XPO was still
partly on: READY rose at T of about 0.45 V, and OUT3 stayed high while VOUT
passed the trip until T had nearly reached VDET. The fourth shows the tap.
In a core-only deck with the output held at 0.92 V, the tap's ratio fell
to 0.19 of VOUT 0.2 us after EN and was still 0.284 at 0.6 us, so the
comparator tripped late. With the split reversed the tap lands above its
ratio and is within 1 % of it from 0.4 us after EN at tt, slow and fast.
A tap above its ratio during the hold is harmless, because DET and STOP are
held. READY then comes 0.68, 0.75 and 0.70 us after EN at tt, slow and fast.

The detector_start bench prints stop_hold_ns, EN to STOP falling with the
output held at 0.90 V, and stop_false_low_ns, the time STOP is low with the
output held at 1.05 V, counted from 10 ns after EN rises. No row holds these
two figures. In the CI run that the README names, with the core extracted:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - vout_peak_enable, EN low for 2 us at 5 uA (V)
     - 1.067
     - 1.027
     - 1.064
   * - vout_peak_enable, from 0.55 V (V)
     - 1.053
     - 1.057
     - 1.062
   * - lowest output after EN, EN low for 2 us (V)
     - 0.916
     - 0.878
     - 0.896
   * - stop_hold_ns
     - 689
     - 1027
     - 582
   * - det_start_ns
     - 820
     - 1209
     - 697
   * - stop_false_low_ns
     - 1.8
     - 0
     - 4.2
   * - lockout release, lockout_v (V)
     - 0.646
     - 0.653
     - 0.625

stop_false_low_ns falls within the edge of EN itself, before STOP's pull-up
has turned on and before the ring's own EN input has risen.

The STOP gate's inputs add two gates to OUT3, which the third stage's weak
current source pulls up. The detector's falling delay (to pump) rose from
104, 152 and 66 ns to 124, 183 and 76 ns at tt, slow and fast, and with it
the ripple at fast, 0.9 V and 5 uA from 74.5 to 87.0 mV and the droop at
fast from 35.2 to 42.1 mV. Both stay inside their limits. The sigma of the
regulation level over the 40 seeds rose from 6.48 to 7.15 mV, inside 8 mV.

Cold start below 0.65 V
-----------------------

Below about 0.6 V the doubler cannot hold 1.00 V, so an input monitor on
VSW hands the output to a second pump, the starter. The monitor's output
LOWIN stops the main ring through the same run latch as STOP, and the
starter runs while LOWIN is high and STOP is low. Figures in this section
come from the CI run that the README names unless a run is given.

Input monitor
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - size
     - reason
   * - divider
     - 8 units of rhigh, 0.5 x 400 um each, tap at half VSW
     - 8.7 MOhm, about 86 nA at 0.75 V. Equal units for an interdigitated
       layout with dummies, as the detector's divider.
   * - tap lead
     - 14 x 14 um cap_cmim from the tap to VSW
     - The tap starts above its ratio while VSW ramps, so the comparator
       settles from the safe side. It also carries VSW's plate-edge ripple
       to the tap, so the pair sees a nearly constant ratio.
   * - input pair
     - NMOS, 8 x 0.5/4 um a side (16 um2)
     - With the inputs at 0.30 V a PMOS pair has no headroom at slow once
       VSW is near 0.57 V. The NMOS pair runs in weak inversion.
   * - tail
     - 9 units of rhigh to ground
     - No bias branch and no start-up circuit. The tail current is 8 to
       34 nA from slow to fast.
   * - loads and second stage
     - PMOS mirrors of 2 x 2/2 um, NMOS 0.5/12 um mirror, second stage
       switching where OUT equals SINK
     - Keeps the systematic offset under 1 mV at every corner.
   * - hysteresis
     - a ninth pair unit switched onto the side that holds the state
     - 14 to 17 mV at VIN. The switches sit on the drain side: on the source
       side ngspice stopped with a too small timestep at the flip.
   * - start hold
     - 4 rhigh units into a 16 x 16 um cap_cmim, squared into WAIT
     - WAIT forces the comparator to the VIN-above state and gates the output
       NOR, so LOWIN is low through the start whatever the comparator does.
       The hold is 1.3 to 4.1 us at 0.50 V.
   * - LOWIN
     - 4 x 4 um cap_cmim to ground
     - Absorbs the charge coupled in by the VSW ramp. Without it LOWIN rose
       50 mV at slow during the start.

Starter
~~~~~~~

The starter is a tripler of two cascaded cross-coupled stages. The first
stage is a doubler from VIN to MID, with plates driven from VSW. The second
stage charges its flying capacitors from VIN, and its plates are driven from
MID, so its tops reach three times VIN and it delivers to VOUT. A small
doubler on the first-stage plates, the booster, swings from VIN to twice VIN
and drives the NMOS charge switches of both stages. The first stage's PMOS
transfer gates swing from 0 V to twice VIN, from their own small doublers on
the first taper stages.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - size
     - reason
   * - ring
     - a NAND gate and 14 inverters, L = 0.3 um, p-devices six times wider
     - At 0.5 V, ss and 0 C an l = 0.13 um n-device does not pull down. The
       ring runs at 5.1 MHz at slow and 49 MHz at fast at 0.50 V.
   * - phases
     - two three-input NAND gates on ring taps two stages apart
     - Dead times of one and three ring stages. A cross-coupled NAND pair
       with delay chains gave 15 to 35 ns of dead time and lost phase B at
       15 MHz.
   * - first-stage plate drivers
     - taper factor 3, last stage 16 um NMOS and 96 um PMOS
     - The last PMOS carries the whole first-stage transfer current.
   * - flying capacitors
     - four 52 x 52 um cap_cmim (4.1 pF), 35 fF plate parasitic each
     - The pump is in its slow-switching limit at slow (Rout = 1 / 2fC per
       stage at 5 MHz), so capacitance sets its current. 44.7 um gave 7.4 uA
       at 0.99 V held, 52 um gives 8.3 uA.
   * - charge switches
     - NMOS 12 um, L = 0.5 um, gates on the booster
     - L = 0.5 um has the lowest threshold at ss and 0 C.
   * - transfer switches
     - PMOS 8 um, L = 0.2 um, each in its own well with well selection
     - The second stage's gates are the opposite tops, every gate stays within
       about twice VIN of its terminals.
   * - start-up clamps
     - PMOS diodes from each second-stage top to VOUT
     - Hold the tops within about 1 V of an empty output.
   * - VSW-low detector
     - an inverter from VIN on VSW
     - Holds every plate and the booster tops low while VSW is off or
       ramping.

Departures from the plan, each needed for the current at 0.50 V, slow:

* The second stage's plates are driven from MID, not from VSW. At ss, 0 C
  and 0.5 V the power gate's header passed only 12 to 14 uA for 60 to
  100 mV of droop, and a tripler with both stages on VSW draws twice its
  output current from VSW. With MID driving the second stage, VSW carries
  about the output current.
* The power gate's header is 48 um, up from 32 um. With 32 um VSW sagged
  60 mV under the starter and its current fell to 7.4 uA.

Design failures of the cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - block
     - failure and cause
     - fix
   * - vinmon
     - One stage into an inverter put the trip 13 mV low at tt and 27 mV off
       at the tap at fast, because the inverter's threshold is far from the
       balance point.
     - A second stage that switches where OUT equals SINK.
   * - vinmon
     - An NMOS mirror of 2/2 um left SINK at 40 mV at fast, out of
       saturation, an 18 mV offset at the tap.
     - 0.5/12 um mirror devices.
   * - vinmon
     - A filter capacitor from the tap to VSS made the tap lag at the start,
       and at 0.65 V and tt LOWIN rose to VSW after the hold.
     - The tap lead goes to VSW, so the tap starts high.
   * - vinmon
     - A capacitor on OUT2 to set the start state lost the race at tt and
       fast, with 0.2 us to spare.
     - WAIT forces OUT low during the hold.
   * - vinmon
     - On a trip ramp of 1 mV/us the hysteresis read 24 mV against about
       14 mV static, from the comparator's delay.
     - The deck ramps at 0.1 mV/us with a 0.1 us step limit.
   * - powergate
     - While EN is low VSW kept its charge and decayed slowly, so the monitor,
       supplied from VSW, could raise LOWIN on a rail passing 0.6 V with VIN
       still at 0.9 V, and the starter would run at three times 0.9 V.
     - An NMOS on ENB discharges VSW in power-down. The monitor deck drops EN
       at 9 us in its 0.9 V start and prints VSW 3 us later (0.1 mV at tt).
   * - starter
     - With both stages' plates on VSW the header could not supply twice the
       output current at 0.5 V and slow.
     - Second-stage plates driven from MID, header 48 um.
   * - starter
     - Single fingers wider than about 16 um gave almost no current in the
       kit's model (24 um gave 0.5 uA in place of about 10 uA).
     - Wide devices are split into 4 um fingers.
   * - starter
     - A booster recharged by NMOS alone left its tops a threshold short of
       VIN at slow.
     - PMOS recharge in the opposite phase.
   * - starter
     - Transfer gates turned off from the last taper stage coincided with the
       plate's fall and let MID flow back into the falling top (6.2 uA fell
       to 2.0 uA).
     - Turned off from the first taper stage, two stages early.
   * - starter
     - Without plate holds the plates rose 0.29 V over their driver wells
       during the soft start of VSW.
     - The VSW-low detector holds every plate low.
   * - starter, macro
     - The starter's booster latch (PARTNERA, PARTNERB) has no DC path while
       both its devices are off, and the operating point of the macro failed:
       ngspice fell back to a transient operating point, which ignores the
       decks' ``.ic``, so the output of the handover deck started at 0.38 V
       in place of 1.0 V. A precharge diode from VIN did not help.
     - ``rshunt=1e12`` in the sign-off's ngspice options, 1 pS from every node
       to ground. It adds about 1 nA to the macro's currents.
   * - starter
     - The first cut gave 5.6 uA at 0.99 V held at slow and 0.50 V against
       6.6 uA, with 3 pF flying capacitors and the 32 um header.
     - 48 um header (7.4 uA), then 52 um capacitors (8.3 uA), in runs of the
       starter deck at slow and 0.50 V on copies of the tree.

Starter in power-down
~~~~~~~~~~~~~~~~~~~~~

With the starter first in place the powerdown bench at fast gave 672 nA from
VIN against 250 nA (127 nA before the starter). The booster's tops rested at
VIN, so the charge switches of both stages were on, the second stage's tops
sat at about 0.77 V, and the start-up clamps charged the empty output: in
``signoff sim signoff/hoswake.toml powerdown --corner fast`` the output had
reached 0.56 V at 20 us, where it reached 28 mV before. At slow the figure was
192 nA and at tt 485 nA. These attempts were simulated with the same command
at fast and the starter deck, on copies of the tree:

.. list-table::
   :header-rows: 1

   * - attempt
     - power-down current at fast
     - outcome
   * - booster tops held low by NMOS on the VSW-low detector
     - 554 nA, output no longer charged (33 mV at 20 us)
     - The booster's PMOS, whose gate then rests near 0 V at slow, carried
       8.8 uA from VIN into the held-down tops at slow (1.1 uA at tt), and the
       operating point of the regulation decks at 0.50 V failed at slow, so
       their output started at 0.31 V in place of 1.0 V.
   * - as above, booster PMOS at L = 0.5 um
     - 499 nA
     - the same current at slow
   * - booster PMOS and their wells on VSW in place of VIN
     - 374 nA
     - forward bias of 0.39 V, then 0.50 V, at slow and 0.50 V in the
       starter deck
   * - start-up clamps of the second stage at L = 1 um
     - 793 nA
     - higher, and forward bias 0.305 V at slow
   * - tops held low, and the booster's PMOS fed through a PMOS on VSWLOW
     - 383 nA (0.3 nA at slow, 8.2 nA at tt)
     - The booster's NMOS, 6 um at L = 0.5 um from VIN into the held-down
       tops, leaked 97 nA each at fast (0 V sources in series with each VIN
       device of a copy of the deck).
   * - as above, the booster's NMOS fed from the same cut supplies
     - 191 nA
     - kept, with the well selection below

Kept: the tops are held low by 0.5 um NMOS on VSWLOW, and each side of the
booster, its NMOS and PMOS, draws from VIN through an 8 um PMOS whose gate is
VSWLOW (BSA, BSB), so it is cut while VSW is off. In power-down at fast the
macro then draws 192 nA, of which the starter takes about 65 nA (the rest of
the macro drew 126 nA in the split run above). In that run the largest of
the starter's other paths were the transfer-gate latches (12 nA each side),
the second stage's charge switches into their floating tops (12 nA each)
and the cut PMOS themselves (4 nA each).

Above the monitor's trip the booster's tops now stay near 0 V once VSW is
up: released from the hold, neither the cross-coupled NMOS nor the PMOS
(whose gates are the idle, high transfer gates) recharges them until the
first plate edge. The charge switches are then off while the starter rests,
and one of the second stage's tops follows the output through its transfer
switch (1.064 V with the output at 1.064 V, the other top at 0.64 V, in a
copy of the wakeup deck at tt and 0.9 V that wrote those nodes). The starter's highest node through a start from 0 V (rows
starter_idle and starter_idle_high) rose from 0.836 to 1.01 V to 0.975 to
1.02 V at 0.65 V and from 0.866 to 1.06 V to 1.06 to 1.07 V at 0.9 V (CI
runs of a912eaf and ed867da): the output's own level, not a run of the
starter. The cold-start rows, which need the booster to start from 0 V, are
met in the run of ed867da.

With the tops held low the booster's wells (WELLBA, WELLBB) are charged from
VIN alone at power-up, and in the starter deck, whose VIN rises in about
2 ns, VIN ran 0.35 V over them at slow and 0.50 V. Two fixes were tried:

* a 3 x 3 um cap_cmim from VIN to each well: 0.28 V at 0.50 V, but 0.31 V at
  0.63 V, slow and fast, where the well then lagged the rising top, and at
  2 x 2 um with wider well switches 0.29 V. With these capacitors the
  regulation deck at tt, 0.9 V and 5 uA, the enable deck at slow and the cold
  regulation deck at fast, 1 uA, stopped with a time step too small (node
  vin_r); none did without them.
* the well switch from VIN 2 um wide, the one from the top 1 um (kept):
  0.280 V at slow, 0.50 V and 0.288 V at slow, 0.63 V, where the starter deck
  gave 0.2996 V before.

A regulation deck run with ``.options reltol=1e-3`` in place of the sign-off's
1e-4 took about 40 % less time and its figures moved by at most 1.0 mV of
ripple at fast, 0.9 V and no load, but at 0.9 V and 5 uA it stopped with a
time step too small at every corner (with the well capacitors above), and at
tt with the starter before this change too. The sign-off keeps reltol 1e-4,
as the kit notes advise for the kit's MOS models.

Stress over the starter's range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The starter deck starts from an empty output on 100 pF (3 us at slow, 1.5 us
at tt, 1 us at fast, so the output reaches only 0.1 to 1.0 V), then holds the
output at 0.5, 0.8 and 0.99 V and stops and restarts once. The largest gate
voltage against source, drain or bulk and the largest junction forward bias,
over every starter device:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - starter_vox, worst of 0.50 and 0.63 V
     - 1.22 V
     - 1.26 V
     - 1.21 V
   * - starter_fwd_bias, worst of 0.50 and 0.63 V
     - 0.271 V
     - 0.288 V
     - 0.221 V
   * - starter_vox at 0.67 V
     - 1.297 V
     - 1.332 V
     - 1.294 V
   * - starter_fwd_bias at 0.67 V
     - 0.283 V
     - 0.3003 V
     - 0.235 V

The rows at 0.50 and 0.63 V come from the CI run of ed867da (at a912eaf the
slow forward bias was 0.2996 V, before the booster's well switches were
widened). The 0.67 V lines come from ``signoff sim signoff/hoswake.toml
starter --corner C --at vdd=0.67`` on the same tree, outside CI.

At 0.63 V the tops of the second stage reach about 1.9 V, the highest node of
the macro. The handover deck shows where the starter actually runs: at slow,
with the input ramped at 15 mV/us, the monitor gave the output to the starter
at 0.564 V on the way down and back to the doubler at 0.662 V on the way up,
because its comparator takes about 3 us at slow. At 0.67 V and slow the
starter's gate stress is 1.332 V, 12 mV over the 1.32 V that the rows hold
at 0.50 and 0.63 V, and its forward bias 0.3003 V. No row binds the starter
above 0.63 V; on a rising input the starter can run there for the 3 us of the
monitor's lag. A faster monitor comparator at slow, or a second-stage
plate drive that stops rising above 0.63 V, would close it; neither was
built.

Simulator options
~~~~~~~~~~~~~~~~~

The sign-off's ngspice options gained ``rshunt=1e12``, a 1 TOhm resistor from
every node to ground. Without it the macro's operating point failed in decks
that start charged (see the failure above), and ngspice's fallback, a
transient operating point, does not hold the ``.ic`` of the output. At 1 V a
node draws 1 pA through it, about 1 nA over the macro.

The wakeup deck's cold start runs with a 2 ns step limit and the cold
regulation deck with 1 ns, in place of 0.5 ns. At tt and 0.50 V the cold
wake gave 8.1897 us against 8.1899 us, and cold regulation at 1 uA the same
ripple (31.09 mV) at 2 ns, in a third of the time. At 2 ns the cold
regulation deck stopped with a time step too small at fast and 1 uA, 5.35 us
in, once the EN port's box had moved 0.1 um (EN's extracted capacitance to
VSS fell by 0.14 fF); at 1 ns all six runs ended (``signoff sim
signoff/hoswake.toml cold_regulation --corner tt,slow,fast``), with the
README's figures of the run of ed867da to three digits.

The wakeup deck's 0.9 V start at fast, at a 1 ns step limit, stopped at
866 ns with the same moved box, as READY released STOP and DET fell slowly
through the ring's stop inverter. The run is marginal there: of six
perturbations of it (rshunt 0.9 and 1.1 TOhm, reltol 0.9 and 1.1e-4, 10.1
and 9.9 fF on EN) the 1.1 TOhm one stopped too, and itl4 = 50, trtol 10 and
the default solver in place of KLU did not help. The extraction before the
move ran through at 1 ns, and the moved one at 0.5 ns, which the row uses
again. The cause inside the solver was not found.

Crossings and sweeps of the cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of each block ran once at the crossings, from a scratch runner
outside signoff with the schematic's own decks. The monitor's trips stayed
within 0.591 to 0.609 V at ss_cold_bcs, ff_wcs, slow_hot and fast_cold, with
14.0 to 17.3 mV of hysteresis, and LOWIN stayed under 13.2 mV through a start
at 0.9 V. A DC run of the comparator and divider over 80 mismatch seeds at
each of tt, slow and fast gave a sigma of about 5 mV at VIN, so the mean
plus and minus three sigma stays within 0.577 to 0.624 V. The starter's first
cut (3 pF capacitors, 32 um header) gave 5.0 uA at ss_cold_bcs and 0.50 V,
14.3 uA at slow_hot, and at 0.63 V 104 and 111 uA at fast_cold and ff_wcs,
with vox at most 1.23 V and forward bias at most 0.28 V. The present starter
was not run at the crossings.

``make cold-sweep`` ran on the tree of commit d4b2758 (the same circuits and
cold-start decks as the CI run that the README names), with the core
extracted. Its regulation part stopped make on the missed figures at slow, so
its handover part was run by hand with the target's own command. The
regulation part holds the input at 0.45 V, below the specified range, from a
charged output:

.. list-table::
   :header-rows: 1

   * - corner, load
     - mean (V)
     - ripple (mV)
     - PGOOD
     - input current (uA)
   * - tt, 0 and 1 uA
     - 0.997, 0.995
     - 19.6, 20.8
     - high from 5.4 and 5.7 us, no drop
     - 8.7, 12.4
   * - fast, 0 and 1 uA
     - 0.994, 0.992
     - 26.8, 27.4
     - high from 4.1 and 4.2 us, no drop
     - 19.8, 26.5
   * - slow, 0 and 1 uA
     - 0.957, 0.880
     - 46.8, 27.5
     - never high in 12 us
     - 8.9, 9.4

At slow the starter cannot hold the output at 0.45 V: from 1.0 V the mean over
8 to 12 us is 0.957 V with no load and 0.880 V at 1 uA, still falling, and
PGOOD does not rise. The cold start's range ends at 0.50 V, where the same
deck meets its rows at every corner.

The handover part ramps the input from 0.68 to 0.50 V and back at 1 uA, over
12 us (the row's ramp, 15 mV/us) and over 0.5 us (360 mV/us), at tt, slow,
fast and the crossings:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest output, 12 us ramp (V)
     - trips down and up, 12 us ramp (V)
     - lowest output, 0.5 us ramp (V)
   * - tt
     - 0.984
     - 0.574, 0.652
     - 0.916
   * - slow
     - 0.980
     - 0.564, 0.662
     - 0.960
   * - fast, ff_hot_low
     - 0.975
     - 0.584, 0.643
     - 0.975
   * - ss_cold_bcs
     - 0.979
     - 0.571, 0.654
     - 0.958
   * - ff_hot_wcs
     - 0.977
     - 0.584, 0.647
     - 0.977

fast and ff_hot_low give the same figures, because the deck sets the input
itself. Every 12 us ramp stays above 0.95 V. On the 0.5 us ramp the input
is at 0.50 V before the monitor has tripped, and the output falls to
0.916 V at tt before the starter takes over, 1.2 us after the ramp began. No
row binds such a step; the datasheet gives the slew limit that the row's
ramp covers.

Layout of the core
------------------

``layout/core.py`` draws the core from the kit's PCells and hand-placed
metal, with the doubler (``layout/doubler.py``, 104 x 40.2 um) on the left
and the detector (``layout/detector.py``, 67.72 x 96.23 um) 4 um to its
right. The core is 175.72 x 99.43 um, 17472 um2.

The doubler is two halves mirrored about its centre line, each with its
flying capacitor, charge switch, well coupling capacitor and its own n-well
holding the transfer switch, the well selection and the clamp. One substrate
tie runs under both charge switches. The detector's
divider is one array of rhigh units in the order dummy, R4, R3, R5, R6, R7,
R2, R8, R9, R1, R10, dummy, then the six bias units. The comparator's PMOS
pair and its NMOS loads are each a dummy-ABBA-dummy row. The ports are
labelled on Metal2 in the top cell. Both blocks draw through one small module,
``layout/pen.py``.

The detector's start changes were drawn inside its outline, so the core kept
its size. The two lead capacitors and the divider switch XPDIV sit where the
7 x 7 um lead and the switch at the divider's foot were. The source straps of
the four PBIAS mirror rows were cut from VOUT and carry VDET, fed by XPV at
the left of the rows, while the well tie stays on VOUT. The 20 um XPS lies
along the top of the mirror well, and XCT, XPO and XNS fill the pocket
between the NMOS loads and the mirror rows. ``layout/xor.py`` compares two
GDS files layer by layer. Moving the drawing code into ``layout/pen.py`` left
the GDS unchanged (XOR 0 um2 on all 31 layers). After the redraw,
``$PYTHON_EXE layout/xor.py build/layout/core.gds before.gds --outside
114.5,31,153.5,45.5 153.5,34.5,175.5,38.5 107.5,24,153.5,31 142,11,153.5,24
153.5,10,170,31`` gave 0 um2 and no moved label outside those five boxes,
which hold the changed devices and their wiring. The doubler, the matched
rows, the divider array and the rails lie outside them.

signoff's drc runs the kit's main deck and its maximal deck, whose rules
include LU.b and the wide-line spacing rules, so no own script measures
those. Both decks and LVS pass on the core. The main deck measures each
wide-line rule between a metal and its own wide part with KLayout's shielding
on, and so does not report a wide shape that lies too close to another wide
shape. KLayout's separation check of each metal against its own wide part,
shielding off, at the widths, spaces and runs of M1.e, M1.f, M2.e to M5.f and
TM2.bR, was run once by hand on ``build/layout/core.gds``: it found the EN
port's box 0.22 um above the VSS strap before the fix below and no case after
it. That run is not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - block
     - failure and cause
     - fix
   * - both
     - ``db.DTrans(x, y)`` with two whole numbers picks the rotation-code
       overload: ``db.DTrans(42, 0)`` is r180 at the origin.
     - Every placement uses ``db.DTrans(db.DVector(x, y))``.
   * - doubler
     - The PMOS PCells' own pSD implants in a row sat closer than pSD.b
       allows.
     - One pSD box over each row.
   * - detector
     - Each 200 um rhigh unit is folded, and LVS compares the length that
       Magic reads, ends and bends included, with the schematic's.
     - Stripe lengths from the kit's formula: 49.49 um with three bends for
       200 um and 49.41 um with seven for 400 um. Magic reads them 0.75 and
       0.9 % longer, inside the 1 % tolerance.
   * - detector
     - The landing pads inside the kit's via stacks were below the minimum
       metal area.
     - Patches on each landing.
   * - detector
     - The kit's ntap1 PCell adds nBuLay, a buried layer that the
       detector's wells must not have.
     - The n-well ties are drawn by hand.
   * - detector
     - The EN port's box lay 0.22 um above the 0.5 um VSS strap over a
       1.75 um run, under M2.e's 0.24 um, and the main deck's shielded check
       did not report it.
     - The box starts 0.1 um higher, 0.32 um off the strap.

Extraction against the schematic
--------------------------------

The tables of this section were taken on the core before the detector's
start changes. The section on the detector start gives the detector bench on
the schematic after them, and the README gives the CI figures with the core
extracted.

The detector bench on the schematic
(``signoff sim signoff/hoswake.toml detector --corner tt,slow,fast --schematic``)
and on the extracted core (the same without ``--schematic``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - level (mV)
     - 0.31
     - 0.74
     - 0.95
     - 1.42
     - -0.29
     - 0.03
   * - hysteresis (mV)
     - 11.3
     - 11.7
     - 9.7
     - 10.4
     - 15.0
     - 15.0
   * - delay, rising (ns)
     - 36.4
     - 43.2
     - 41.9
     - 50.1
     - 32.0
     - 36.7
   * - delay, falling (ns)
     - 64.4
     - 89.0
     - 90.8
     - 128.5
     - 44.4
     - 57.9
   * - comparator current (uA)
     - 1.05
     - 1.03
     - 0.68
     - 0.68
     - 1.91
     - 1.89

Extraction adds 5 to 8 ns to the rising delay and 13 to 38 ns to the
falling one, and moves the level by under 0.5 mV.

The regulation and wakeup benches on the schematic of the same circuit
(``signoff sim signoff/hoswake.toml regulation wakeup --corner tt,slow,fast --schematic``)
against the CI run with the core extracted, at the points of each row:

.. list-table::
   :header-rows: 1

   * - figure
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - ripple at 0.9 V and 5 uA (mV)
     - 63.7
     - 77.9
     - 56.5
     - 68.6
     - 55.6
     - 72.6
   * - ripple at 0.65 V and 5 uA (mV)
     - 27.5
     - 31.7
     - 23.4
     - 26.1
     - 28.9
     - 33.9
   * - mean at 0.9 V and no load (V)
     - 1.003
     - 1.010
     - 1.004
     - 1.017
     - 0.999
     - 1.008
   * - wake-up at 0.65 V and 5 uA (us)
     - 6.19
     - 6.19
     - 10.94
     - 10.94
     - 4.44
     - 4.44

With the longer detector delay each burst runs longer past the upper trip,
so over the twelve points the ripple grows by 3 to 26 mV and the mean by up
to 13.5 mV, most at 0.9 V where the pump is strongest. The wake-up is set by the pump and the lockout
and does not move. iq at tt went from 4.16 to 3.48 uA.

Crossings
---------

``make crossings`` runs
``signoff sim crossings/hoswake.toml ring nonoverlap taper pump detector``
at three corners of ``crossings/hoswake.toml``: ff_hot_low (ff, 0.65 V,
85 C, bcs passives), ss_cold_bcs (ss, 0.65 V, 0 C, bcs passives) and
ff_hot_wcs (ff, 0.9 V, 85 C, wcs passives), with the core extracted. The
last column set is from the run on the design as it now stands, with the
changes of the section on the first plate edge after rest; the earlier
columns are from the 17 pF reservoir and the 36 um capacitors, and the
taper rows from
``signoff sim crossings/hoswake.toml taper --corner ff_hot_low,ss_cold_bcs,ff_hot_wcs``.
The earlier pump bench read its held passes from 0.1 us, so its vox
figures there leave out the first plate edge after rest.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low, earlier / now
     - ss_cold_bcs, earlier / now
     - ff_hot_wcs, earlier / now
   * - ring f_mhz
     - at least 25
     - 51.5 / 51.5
     - 29.9 / 29.9
     - 81.5 / 81.5
   * - ring ck_rest_v (uV)
     - at most 50000
     - 16 / 15.5
     - 1.6 / 0.05
     - 9.2 / 8.7
   * - nonoverlap dead_pct
     - at most 5
     - 1.23 / 1.23
     - 3.26 / 3.31
     - 0.75 / 0.75
   * - nonoverlap dead_ns
     - at least 0
     - 0.238 / 0.239
     - 1.093 / 1.108
     - 0.092 / 0.092
   * - nonoverlap phase_pct
     - at least 90
     - 97.1 / 97.2
     - 90.4 / 90.3
     - 98.3 / 98.2
   * - taper vsw_droop_mv, 17 pF
     - at most 30
     - 14.1 / not run
     - 4.8 / not run
     - 30.8 / not run
   * - taper vsw_droop_mv, 24 pF
     - at most 30
     - 10.4 / 9.6
     - 3.4 / 2.2
     - 23.2 / 20.9
   * - pump iout_099_ua
     - at least 12
     - 29.0 / 34.0
     - 10.7 / 13.3
     - 154.3 / 168.5
   * - pump fwd_bias_v
     - at most 0.3
     - 0.206 / 0.211
     - 0.216 / 0.261
     - 0.253 / 0.240
   * - pump vox_v
     - at most 1.32
     - 1.085 / 1.091
     - 1.102 / 1.222
     - 1.241 / 1.254
   * - pump overdrive_v
     -
     - 0.213 / 0.196
     - 0.048 / 0.027
     - 0.105 / 0.032
   * - detector first_stop_v
     - at least 0.95
     - 1.000 / 1.003
     - 1.001 / 1.002
     - 1.000 / 1.002
   * - detector level_mv
     -
     - 0.03 / 2.95
     - 1.28 / 1.90
     - 0.06 / 2.35
   * - detector delay_ns
     -
     - 36.7 / 38.1
     - 41.2 / 43.4
     - 43.2 / 45.4
   * - detector iout_ua
     -
     - 1.89 / 2.13
     - 1.23 / 1.41
     - 1.10 / 1.31

The taper row was mended with the reservoir, as the failure table says. The
earlier pump's 10.7 uA at ss_cold_bcs was under its 12 uA budget: the bcs
flying capacitors are smaller than the wcs ones at slow, where the same pump
gave 13.2 uA. In copies of that pump deck, held at 0.99 V only:

.. list-table::
   :header-rows: 1

   * - attempt
     - iout at 0.99 V, ss_cold_bcs
     - VSW droop, ff_hot_wcs, 19 pF
   * - as drawn
     - 10.7 uA
     - 28.0 mV
   * - charge switches 10 x 2 um
     - 11.7 uA
     - 25.4 mV
   * - transfer switches 22 x 4 um
     - 8.3 uA
     - 34.8 mV (17 pF)
   * - flying capacitors 38 x 38 um
     - 12.3 uA
     - 29.4 mV
   * - charge switches 10 x 2 um and capacitors 38 x 38 um
     - 13.4 uA
     - 26.8 mV

The doubler is now drawn with 38 x 38 um capacitors (2.17 pF, within the
plan's 2.5 pF) and the charge switches as they were, and the pump gives
13.3 uA at ss_cold_bcs in ``make crossings`` (table above). The detector's
rows moved with the STOP output and the lead split, which came after the
earlier run. The
wake-up at that crossing,
``signoff sim crossings/hoswake.toml wakeup --corner ss_cold_bcs``, took
11.9 us against 20 us, with the 17 pF reservoir.

Real-number model
-----------------

``model/hoswake.sv`` is a timed real-number model of the macro for chip
simulation, with ``rtl/pgood_ctrl.sv`` beside it for PGOOD.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - VIN
     - input real
     - input rail (V)
   * - VOUT
     - output real
     - regulated rail (V)
   * - VREF
     - input real
     - reference (V); the trip scales with VREF / 0.30
   * - EN
     - input logic
     - high runs the pump
   * - TRIP
     - output logic
     - high while the detector reports the output above its trip
   * - ILOAD
     - input real
     - load current drawn from VOUT (A)

Every parameter is given at VIN = 0.65 V (suffix _LO) and 0.9 V (_HI) and is
linear in VIN between, held outside. With f the ring frequency, the model
runs these equations:

- The ring runs while EN is high and STOP is low, and a phase of length
  1/(2f) once started always ends.
- Each phase moves the charge I(VOUT)/(2f) into the output, with
  I(V) = min(Isat, (Voc - V)/Rout), never negative, taken at the start of the
  phase.
- Cout dVOUT/dt = -(ILOAD + Iq) between charges, with Iq only while EN is
  high. VOUT is floored at 0 V, where the substrate junctions would clamp it.
- The comparator reports above once VOUT exceeds the upper trip and below
  once VOUT falls under the upper trip less the hysteresis. DET follows it
  after the rising delay (to stop) or the falling delay (to pump).
- DET is low while EN is low, for the start time after EN rises, and while
  VOUT is under the lockout release. TRIP equals DET.
- STOP is high while EN is high, VOUT is at or above the lockout release and
  either the hold time after EN has not passed or DET is high. Below the
  lockout STOP is low.

The model bench (``benches/model.py``, bench model) runs at each corner, with
the cells that signoff gives it, the ring deck and the pump deck at both input
ends, the detector and detector_start decks once (the detector runs from the
output, so its figures serve both ends), a charging run of the output
capacitor, the enable deck's two cases at 0.9 V with no load, and the wakeup
deck's circuit until 2.5 us after PGOOD rises. The pump deck runs without its
start from an empty output (fromempty=0), which no parameter uses. It then
fits the parameters, runs the model with the controller in Icarus
(``model/wakeup_tb.sv``) and measures both wake-ups with ``model/fit.py``'s
``wake_time``, the definition of the wakeup bench (1 us running mean within
3 % of its final value, and PGOOD high). It runs the model through the
enable deck's schedule (``model/enable_tb.sv``) and prints both peaks after
EN, with peak_error_mv, the larger of the two differences, for the own row
peak_model (at most 25 mV).

.. list-table::
   :header-rows: 1

   * - parameter
     - taken from
   * - F_OSC
     - ring bench, f_mhz
   * - ISAT
     - pump bench, mean of iout_050_ua and iout_080_ua
   * - VOC
     - pump bench, voc_v, the output left open without its capacitor
   * - ROUT
     - (Voc - 0.99 V) / iout_099_ua, so the knee passes through the hold at
       0.99 V
   * - IQ
     - detector bench, iout_ua
   * - V_TRIP, V_HYST
     - detector bench, trip_up_v and hysteresis_mv
   * - DELAY_RISE, DELAY_FALL
     - detector bench, delay_ns and delay_down_ns
   * - T_START
     - detector_start bench, det_start_ns
   * - T_HOLD
     - detector_start bench, stop_hold_ns
   * - T_SOFT
     - pump bench, soft_start_ns: from EN to VSW at half the input, in the
       first held pass
   * - V_LOCKOUT
     - detector bench, lockout_v
   * - C_OUT
     - charging slope of outcap under 1 uA

The pump is not flat. At tt the holds at 0.5, 0.8 and 0.99 V gave 34.6, 31.5
and 22.7 uA with 0.65 V in (schematic). A knee from the slope measured near
the open level (about 4 kOhm there, from a scratch copy of the pump deck with
holds up to 1.6 V) overstated the current at 0.99 V, and a saturation current
from the 0.5 V hold alone overstated it at 0.8 V by 9.8 %. With the mean of
the two low holds and the knee through 0.99 V the model is within 5 % at
0.8 V at tt.

The parameters that the model bench fitted in the CI run that the README
names (``build/signoff/hoswake/spec/model/*/command.log``), with the core
extracted. The detector's figures serve both input ends.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - F_OSC at 0.65 / 0.9 V (MHz)
     - 41.3 / 78.6
     - 29.9 / 69.2
     - 51.5 / 81.5
   * - ISAT at 0.65 / 0.9 V (uA)
     - 33.2 / 125.2
     - 18.4 / 102.2
     - 52.5 / 144.3
   * - VOC at 0.65 / 0.9 V (V)
     - 1.125 / 1.545
     - 1.129 / 1.560
     - 1.110 / 1.521
   * - ROUT at 0.65 / 0.9 V (kOhm)
     - 5.82 / 4.80
     - 10.54 / 6.01
     - 4.18 / 4.11
   * - IQ (uA)
     - 1.23
     - 0.85
     - 2.13
   * - V_TRIP (V)
     - 1.0013
     - 1.0020
     - 1.0029
   * - V_HYST (mV)
     - 12.6
     - 11.4
     - 18.0
   * - DELAY_RISE (ns)
     - 45.5
     - 52.5
     - 38.1
   * - DELAY_FALL (ns)
     - 124.2
     - 182.7
     - 76.2
   * - T_START (ns)
     - 820
     - 1209
     - 697
   * - T_HOLD (ns)
     - 689
     - 1027
     - 582
   * - V_LOCKOUT (V)
     - 0.646
     - 0.653
     - 0.625
   * - C_OUT (pF)
     - 100.0
     - 110.0
     - 90.1
   * - pump at 0.8 V, circuit / model, 0.65 V in (uA)
     - 31.8 / 33.2
     - 17.6 / 18.4
     - 48.6 / 52.5
   * - pump at 0.8 V, circuit / model, 0.9 V in (uA)
     - 122.9 / 125.2
     - 100.6 / 102.2
     - 139.4 / 144.3
   * - wake-up, transistors / model (us)
     - 6.19 / 6.19
     - 10.94 / 11.44
     - 4.44 / 4.44
   * - peak after EN low for 2 us, transistors / model (V)
     - 1.067 / 1.053
     - 1.027 / 1.050
     - 1.064 / 1.060
   * - peak after EN on 0.55 V, transistors / model (V)
     - 1.053 / 1.053
     - 1.057 / 1.047
     - 1.062 / 1.055

At tt and fast both wake-ups end on the same clock edge, the one that raises
PGOOD, so they agree to within the record's step. At slow the running mean
settles after PGOOD rises, and the model's constant current per phase
arrives 0.5 us late.

The model's STOP is held for T_HOLD after EN and then follows the
comparator, while DET waits for T_START. In the circuit both are released
by READY, but with the output above the trip DET rises only once OUT3 has
fallen, 130 to 180 ns later. A first version of the model let the ring run
on DET, so it pumped blind between T_HOLD and T_START: the peak after EN low
for 2 us at slow was 1.100 V against 1.027 V on the transistors (72.5 mV,
first CI run of this change). The model's first burst after the hold
overshoots by its rising delay at the pump's slope, 48 mV at slow, where
the circuit overshoots by 25 mV, so peak_model is tightest there (23.4 mV
against 25 mV). A hold timed from the output's first reach of the lockout
matched an earlier detector, whose hold ramp ran from VOUT and stalled below
the lockout; with the ramp on the EN rail the hold runs from EN.

With the soft start the model's ring waits T_SOFT after EN, the time from EN
to VSW at half the input in the pump deck (0.20 to 0.36 us at 0.65 V). In
the model bench before the CI run, without it the model woke 4.5 %, 8.1 %
and 5.7 % off the transistors at slow, tt and fast, and with it 9.1 %,
4.1 % and 0.1 %; the circuit's wake-up did not move (10.94, 6.19 and
4.44 us), while the model's at slow is set mostly by its pump fit.

peak_model is missed at slow and tt since the fourth vox attempt, and stays
in signoff/pending. In the enable below the lockout at slow the circuit's
ring stopped 1.1 us after EN with the output at 1.007 V, just over the trip,
and the 3 us window saw nothing more, so its peak was 1.0068 V against the
model's 1.0537 V (46.9 mV). With phase 2 at rest low, or with 20 um plate
drivers, the same circuit stopped at 0.978 V, under the trip, and peaked
later at 1.067 and 1.070 V (copies of that run with one block changed back).
Where the circuit's output stands when its comparator starts decides the
figure, and the model has no term for the comparator's start. The enable
above the lockout agreed within 6.3 mV at slow.

With the starter in the macro the cases moved. In the CI run of ed867da the
worst case at slow is the enable above the lockout (circuit 1.019 V, model
1.055 V, 35.8 mV), while below the lockout the two agree within 1.4 mV; at
tt the worst is below the lockout (circuit 1.035 V, model 1.063 V, 28.0 mV).
The cause at slow was not traced in that run.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that signoff applies to a copy.

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - caught by, in the CI run that the README names
   * - divider_tap_unit
     - the divider tap taken from the far end of R4, four units above ground
     - LVS of the core: the lower leg, 600 um of rhigh in series, reads
       806 um, and the upper leg 1209 um against 1400 um
   * - header_gate_polarity
     - the power-gate header's gate on EN in place of ENB
     - the pd_current row at fast: 510 uA against 250 nA
   * - ring_stage_length
     - the third ring inverter drawn with L = 9 um in place of 0.9 um
     - the ring_frequency row at slow: 10.0 MHz against 25 MHz
   * - pgood_low_count
     - the controller's low count taken as three in place of four
     - the logic_bench row: 27 failures against 0, the first at a TRIP low
       of three cycles
   * - vinmon_pair_swapped
     - the input monitor's pair with the divider tap and the reference on
       swapped gates
     - the vinmon_start_low row at every corner: LOWIN rises to VSW once the
       start hold ends at 0.9 V (LOWIN rose to 0.90 V at tt in a run of the monitor deck on a patched copy; in CI the fault run ends with no value for the hold and trips, which signoff counts as caught)

The ring slip also moves the model. One run of the model bench at tt on a
patched copy of the tree, outside CI
(``signoff sim signoff/hoswake.toml model --corner tt``), gave F_OSC_LO
13.28 MHz in place of 41.34 MHz and ISAT_LO 15.1 uA in place of 33.2 uA,
and a model wake-up of 14.19 us against 13.19 us on the transistors
(7.6 %), where the design gives 6.19 us for both. Its first try ran the ring
bench as it then was, which stopped the ring at 800 ns. At slow the patched
ring ran at 10 MHz, the frequency measure found no tenth rise before the stop,
and the row gave no value, which is no catch. The ring bench now stops at
1.5 us.

The first slip chosen for the header's gate drive, the enable inverter's
PMOS sourced from VIN in place of VCTL, leaves ENB at VIN in power-down. The
powerdown bench at fast gave 209.8 nA from VIN, under the 250 nA limit, so
the row did not catch it and the slip was replaced. The design gives 127.1 nA
there in the CI run that the README names. Most of it charges the empty
output through the charge switches and the start-up clamps: in
``signoff sim signoff/hoswake.toml powerdown --corner fast`` VOUT had
reached 28 mV at 20 us. The first cut, without the clamps, gave 14.4 nA, and
the design without the clamps, in the attempt on the first plate edge after
rest, 33.9 nA on the schematic.

Mismatch budget
---------------

The 40-seed run of the detector bench at tt on the schematic of the first
cut (``signoff sim signoff/hoswake.toml detector --corner tt``) gave a sigma
of 6.31 mV for the regulation level, against 8 mV. Only this total was
measured, and the shares below are estimates. On the extracted core the row
is judged by ``signoff run signoff/core.toml``, which gave 6.18 mV in the CI
run that the README names (7.15 mV before the first plate edge after rest
was tamed, 6.48 mV before the detector's STOP output).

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

CI time
-------

A clean-clone CI run of the finished specification took 212 to 237
CPU-minutes (user plus system time of ``.ci/run``), most of it in
pgood_hold (80, in 12 runs of 15 us), the model bench (41), wakeup (34),
regulation (30), modes (21) and pump (20). CI has 120 minutes of wall time
and a later machine may have two cores, so the budget is 130 CPU-minutes.
No row, corner, case, seed or fault was dropped. The changes below ran
first at one corner each, with the core extracted.

.. list-table::
   :header-rows: 1

   * - bench
     - change
   * - wakeup
     - ``stop when`` pauses the run at the first rise of PGOOD, and it ends
       2.5 us later (a 1 us running mean and a margin). The measurement
       uses the linearized samples up to the last simulated time.
   * - pgood_hold
     - Four controllers, clocked 0, 62, 125 and 187 ns late, watch one TRIP
       in one run a corner (``benches/pgood_phases.sv``), in place of one run
       for each clock phase. The controller does not load the macro, so the
       analog run is the same for every phase. The run ends 3.25 us after
       the first PGOOD rises, so every controller is watched for at least
       3 us. At slow the four rises came within 0.1 ns of the four separate
       runs, with no drop.
   * - model
     - The transistor wake-up ends as the wakeup bench's does, and the pump
       deck runs without its start from an empty output (fromempty=0).
   * - regulation
     - EN rises at 10 ns from a power-down operating point, and the figures
       are taken over 3 to 13 us in place of 5 to 15 us.
   * - droop
     - The load step comes at 5 us, measured against the mean over 2 to
       5 us, and the run ends at 9 us.
   * - modes
     - The re-wake case ends 6 us after EN rises. The ramp case ends 1.5 us
       after VOUT first passes 0.97 V, no earlier than 11 us, and averages
       the last microsecond.
   * - every deck
     - Only the nodes that a deck measures are saved, and the macro's decks
       solve with KLU.

Two tolerances changed. ngspice lowers trtol from 7 to 1 in any deck that
holds XSPICE devices, here the controller's bridges, so wakeup, pgood_hold
and the model bench's wake-up ran at a tighter truncation tolerance than
every other deck. ``set xtrtol=7`` gives them the 7 of the others. The
figures before and after, with the core extracted
(``signoff sim signoff/hoswake.toml BENCH --corner CORNER`` on two copies of
the tree):

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - trtol 1
     - trtol 7
     - margin
   * - t_wake_us
     - slow
     - 10.94
     - 10.94
     - 9.06 us
   * - t_wake_us
     - fast
     - 4.4399
     - 4.4397
     - 15.6 us
   * - vout_final_v
     - slow
     - 0.99563
     - 0.99485
     - 45.6 mV
   * - vout_final_v
     - fast
     - 0.99562
     - 0.99496
     - 45.6 mV
   * - pgood_drops, clock phase 0
     - slow
     - 0
     - 0
     - 0
   * - pgood_rise_us, clock phase 0
     - slow
     - 4.7904
     - 4.7902
     - no row

The largest move, 0.78 mV of vout_final_v at slow, is under a tenth of its
margin. KLU in place of the default sparse solver gave the same regulation
figures at tt, 0.65 V and 5 uA to four digits (ripple 31.641 and 31.645 mV,
efficiency 33.777 % in both) and 11 % less CPU time.

Three more changes were tried and dropped. reltol 1e-3 on the regulation
deck moved the ripple at slow, 0.9 V and 5 uA from 80.0 to 69.1 mV, more
than a tenth of its 20 mV margin. A maximum step of 2 ns on the regulation
deck stopped with a time step too small at tt, and 5 ns saved 13 %. A
maximum step of 0.5 ns on the pump deck saved 10 % at slow and moved
iout_099_ua by 0.07 uA.

The CI run of 48354b9 took 129.3 CPU-minutes (user 128.4, system 0.9) and
19.3 minutes on 8 cores. Its first run, on a clean clone of e5573ea with a
pgood_hold run for each clock phase, took 139.8 CPU-minutes and failed on
the model's peak (see the section on the real-number model). The CI run
that the README now names, on 89d5cd6, took 117.5 CPU-minutes (user 116.6,
system 0.9) and 17.6 minutes; the pump deck's restart adds 0.4 us to one
pass. A CI run of 5f46d8c, with the 38 um capacitors alone, was stopped
partway when the work on the first plate edge went on, and none of its
figures is used. The summed wall time of each bench's simulation runs in
the run of 48354b9, with up to eight running at once, shows where the time
goes (its total is above the CPU time, because the runs shared the
cores):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - summed wall time (min)
   * - model (its own simulations)
     - 30
     - 48.1
   * - regulation
     - 13
     - 23.0
   * - modes
     - 3
     - 16.8
   * - pump
     - 3
     - 14.9
   * - detector, 40 seeds (core)
     - 40
     - 14.7
   * - wakeup
     - 3
     - 10.2
   * - pgood_hold
     - 3
     - 6.7
   * - enable
     - 6
     - 4.3
   * - nonoverlap
     - 3
     - 4.0
   * - droop
     - 3
     - 3.4
   * - taper, detector, ring, detector_start, powerdown
     - 15
     - 5.6

The margin to 130 CPU-minutes is small. The model bench repeats the pump,
enable and wake-up runs of their own benches, because no bench takes
another's results, and its two pump runs at 0.9 V are the largest single
item.

With the cold start in place the budget is 160 CPU-minutes, and it is not
met. The clean-clone CI run of a912eaf took 223.7 CPU-minutes. The run that
the README now names, on ed867da, took 349.6 CPU-minutes (user 347.8,
system 1.8) and 46.7 minutes on 8 cores. Most of the rise is the machine,
not the change: the regulation deck at tt, 0.65 V and 5 uA took 7.1
CPU-minutes alone on the machine after that run, against 5.7 earlier the
same day beside other runs. The summed wall time of each bench's runs in the
run of ed867da (its total, 370.7 minutes, is above the CPU time, because
the model bench runs two simulations at once beside the others):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - summed wall time (min)
   * - model (its own simulations)
     - 30
     - 89.2
   * - regulation
     - 13
     - 55.7
   * - modes
     - 3
     - 47.9
   * - wakeup (0.65 V, and 0.9 V for starter_idle_high)
     - 6
     - 37.7
   * - cold_regulation
     - 6
     - 21.7
   * - pump
     - 3
     - 21.2
   * - pgood_hold
     - 3
     - 16.6
   * - starter
     - 6
     - 16.1
   * - cold_wake
     - 3
     - 16.1
   * - enable
     - 6
     - 13.2
   * - droop, handover, nonoverlap, taper, ring, detector, detector_start,
       vinmon, powerdown, rest, faults
     - 28 and the faults
     - 35.3

The macro benches above 0.65 V got slower with the starter in place even
where it rests: the regulation deck at tt, 0.65 V and 5 uA took 5.7
CPU-minutes with the starter and 3.8 with its instance removed from a copy
of the tree (both beside other runs), about what its 118 MOS add to the 147
of the other blocks. The attempts on the CPU time:

.. list-table::
   :header-rows: 1

   * - attempt
     - result
     - kept
   * - reltol 1e-3 in the regulation deck
     - 28 to 38 % less time, figures within 1.0 mV of ripple where they
       ran, but a time step too small at 0.9 V and 5 uA at every corner
     - no
   * - as above with itl4 = 100, and reltol 5e-4
     - the same failure at fast and slow (1e-3) and at tt (5e-4)
     - no
   * - the modes deck's input ramp at a 2 ns step limit
     - 9 % less time for the deck at tt, where ramp_vout_v moved 0.4 mV
       and rewake_us and plates_off_v not at all against the same tree at
       0.5 ns; at slow and fast it was compared only with a run whose
       starter still had the well capacitors (3.2 mV at most)
     - yes
   * - the wakeup deck's 0.9 V start at a 1 ns step limit (2 ns stopped
       with a time step too small at tt)
     - 13 % less time at tt, where starter_peak_v and vout_final_v moved
       0.05 mV and t_wake_us not at all against the same tree at 0.5 ns;
       later a time step too small at fast (see Simulator options)
     - no

What is left are the duplicates of the model bench, which by the plan takes
its block runs in its own run: its wake-up repeats the wakeup deck at
0.65 V (23 to 30 minutes over three corners), its enable runs repeat the
enable deck's six, and its pump runs at 0.65 and 0.9 V overlap the pump
deck. Reading the enable and pump rows from the model bench's runs would
save about 20 CPU-minutes; it was not done. On a 2-core machine the run of
ed867da would take about three hours, past CI's 120 minutes. The CI run of
7c28282, with cold regulation at 1 ns and the 0.9 V start at 0.5 ns, took
323.1 CPU-minutes (user 321.6, system 1.6) and 42.7 minutes on 8 cores.
Its worst figure of each row equals that of the run of dfc35d0 wherever that
run gave one, and its cold rows and starter_idle_high agree with the
README's table.
