Hoswake datasheet
=================

Hoswake is a skip-mode boost charge pump hard macro on IHP SG13G2. It lifts
an energy harvester's rail of 0.65 to 0.9 V to a regulated 1.00 V for an
always-on domain, and reaches regulation within 20 us of enable. A
cross-coupled voltage doubler with two flying capacitors charges a 100 pF
output capacitor. A ring oscillator on the input rail clocks it through a
non-overlapping phase generator and tapered plate drivers. A detector
supplied from the output compares 0.30 of the output with a 0.30 V reference
and stops the ring while the output is above its upper trip, so the pump runs
in short bursts only while the output sags. A power-good controller on the
control domain's 4 MHz clock turns the detector's TRIP into PGOOD.

.. code-block:: text

     VIN 0.5-0.9 V                                                                         VOUT 1.00 V
       |                                                                                       |
     powergate --VSW--+--> ring_osc --CK,RUN,TAP--> nonoverlap --P1,P2--> taper x2 --PH1,PH2--> doubler --+-- outcap 100 pF
       ^ EN, ENB      |      ^ STOP, LOWIN                                                                 |
                      +--> vinmon --LOWIN (high below 0.60 V)--> ring_osc, starter                         |
                      +--> starter, from VIN and VSW, runs on LOWIN and not STOP --------------------------+
                                                                                                           |
                             STOP (high stops both pumps) <------------------------------------ detector <-+
                                                                                                 |   ^ VREF 0.30 V
                                                                                                DET
                                                                                                 v
                                                      PGOOD <-- pgood_ctrl (4 MHz) <-- TRIP -- ls_det

When EN rises with the output at 0 V, the detector cannot yet run and calls
for pumping, so the ring runs at once and the doubler charges the output
towards twice the input less its losses. Above about 0.9 V the comparator
takes over. At the upper trip (1.00 V) STOP stops the ring at the end of the
current phase, the load and the detector drain the output to the lower trip,
10 to 18 mV below, and the next burst starts. The regulation level follows
VREF (1.00 V times VREF / 0.30 V) and is not trimmed.

The detector has two outputs. STOP stops the ring, and DET drives the level
shifter and so TRIP. They differ only for 0.6 to 1.0 us after EN rises, while
the comparator's bias and divider settle. Then, with the output above the
detector's lockout (about 0.64 V), the ring waits and TRIP stays low, so an
enable on a charged output neither overshoots nor reports a regulated output
early. Below the lockout the ring runs until the output reaches it and then
waits. This costs at most about 50 mV of droop at 5 uA.

Between bursts the ring rests with PH2 high and PH1 low, so each burst
starts with a falling plate, as a running pump does, and the plate drivers
rise at about half the speed at which they fall. When EN rises, the power
gate lifts VSW in 0.1 to 0.3 us, a soft start, so the first plate edges
after an enable are small. Together they keep the first plate edge after a
rest within the oxide limit.

In power-down (EN low) the power gate cuts the clock chain from VIN, both
plate drives rest low, the divider and the comparator's bias are open, and
TRIP and PGOOD are low. VOUT then floats at or below VIN.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - description
   * - VIN
     - supply
     - 0.65 to 0.9 V
     - harvester rail, direct to the doubler and through the power gate to
       the clock chain
   * - VOUT
     - supply out
     - 1.00 V
     - regulated rail, supplies the detector
   * - VCTL
     - supply
     - 1.08 to 1.32 V
     - control domain, for the enable inverter and the TRIP level shifter
   * - VSS
     - ground
     -
     - substrate ground of every block
   * - EN
     - input
     - VCTL
     - high runs the pump, low is power-down
   * - VREF
     - input
     - 0.30 V
     - regulation reference, taken through at most 50 kOhm
   * - TRIP
     - output
     - VCTL
     - high while the output is above its trip

The controller ``pgood_ctrl`` (``rtl/pgood_ctrl.sv``) is delivered as RTL
for the chip's control domain. Its ports are ``clk`` (4 MHz), ``en`` (the
macro's EN), ``trip`` (the macro's TRIP) and ``pgood``.

Absolute maximum ratings
------------------------

Every transistor of the macro is a thin-oxide sg13_lv device. The kit's
model cards for the lv devices set a safe-operating limit of 1.6 V on VGS,
VGD, VGB, VDS, VDB and VSB (VGS_MAX to VSB_MAX). The design holds itself to
a tighter limit of 1.32 V (the nominal 1.2 V plus 10 %) across every gate
oxide, and the limits below keep the pins inside it. They were not run beyond
the operating ranges.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
     - note
   * - VIN to VSS
     - 0
     - 0.9
     - V
     - the doubler's plates swing to twice VIN
   * - VCTL to VSS
     - 0
     - 1.32
     - V
     - the design's oxide limit
   * - VOUT to VSS, forced
     - 0
     - 1.32
     - V
     - the design's oxide limit in the detector and the load
   * - EN to VSS
     - 0
     - VCTL
     - V
     -
   * - VREF to VSS
     - 0
     - 0.39
     - V
     - 0.396 V would regulate VOUT to 1.32 V
   * - junction temperature
     - 0
     - 85
     - C
     - range of the proof

Inside the doubler the pump bench holds every gate within 1.262 V (fast) of its
source, drain and bulk, over a start from 0 V, enables on an output held at
0.5, 0.8 and 0.99 V, and a burst start after 0.2 us of rest. The highest
voltage is a top plate against the substrate, the gate-to-bulk voltage of
the opposite charge switch (design notes, sections Start-up oxide stress and
First plate edge after rest).

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VIN
     - 0.65
     - 0.75
     - 0.9
     - V
   * - VIN, cold start by the starter (0 to 1 uA)
     - 0.50
     -
     - 0.65
     - V
   * - VCTL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 0.30
     -
     - V
   * - VREF source impedance
     -
     -
     - 50
     - kOhm
   * - load current from VOUT
     - 0
     -
     - 5
     - uA
   * - temperature
     - 0
     - 27
     - 85
     - C
   * - controller clock
     -
     - 4
     -
     - MHz
   * - capacitance at VIN (see Input capacitor)
     - 1
     -
     -
     - nF

EN and the controller's clock come from the VCTL domain. VCTL is above VIN
at every corner, so EN drives the power gate without a level shifter.

VCTL must be present whenever VIN is. With VCTL at 0 V the power gate is not
held off, and VIN feeds the clock chain and the starter.

Electrical characteristics
--------------------------

Every figure in this section was made by ``.ci/run`` on a clean clone of
commit ed867da (the ``signoff run`` of ``signoff/hoswake.toml`` and
``signoff/core.toml`` inside it), with the input monitor and the starter in
the macro. The three corners are:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - VIN
     - VCTL
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 0.75 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 0.65 V
     - 1.08 V
     - 0 C
     - wcs
   * - fast
     - ff
     - 0.9 V
     - 1.32 V
     - 85 C
     - bcs

Where a row names its input and load, every corner runs at those points
with its own transistors, VCTL and temperature. Min and max are taken over
the three corners and the points, and typ is tt at the point named. The
source "extracted" means that the core (doubler and detector) was simulated
from its extracted layout and the other blocks from their schematics with
estimated wire loads, "schematic" that the bench holds no drawn block.

.. list-table::
   :header-rows: 1
   :widths: 28 27 8 8 8 6 15

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source, bench
   * - output level, mean
     - VIN 0.65 and 0.9 V, load 0 and 5 uA, typ at 0.65 V and 5 uA
     - 0.996
     - 1.000
     - 1.024
     - V
     - extracted, regulation
   * - output ripple, peak to peak
     - as above
     - 26.9
     - 36.9
     - 98.2
     - mV
     - extracted, regulation
   * - upper trip
     - output ramped through the trips at 10 mV/us
     - 1.001
     - 1.001
     - 1.003
     - V
     - extracted, detector
   * - hysteresis
     - as above; includes the comparator's delays at that rate
     - 11.4
     - 12.6
     - 18.0
     - mV
     - extracted, detector
   * - regulation level, sigma
     - 40 mismatch seeds, tt only
     -
     - 6.18
     -
     - mV
     - extracted, detector (core)
   * - droop on a load step
     - 0 to 5 uA in 100 ns, corner's VIN
     - 21.5
     - 35.8
     - 48.8
     - mV
     - extracted, droop
   * - wake-up time
     - from EN with VOUT at 0 V, 0.65 V, 5 uA
     - 4.44
     - 5.94
     - 10.4
     - us
     - extracted, wakeup
   * - re-wake time
     - EN low within a burst for 5 us, then high with VOUT drained, 0.65 V,
       5 uA; 1 us running mean within 3 %, PGOOD not counted
     - 1.63
     - 2.02
     - 3.48
     - us
     - extracted, modes
   * - peak after an enable on a charged output
     - 0.9 V, no load, EN low for 2 us at 5 uA or output at 0.55 V; typ
       after 2 us low
     - 1.019
     - 1.066
     - 1.076
     - V
     - extracted, enable
   * - detector delay to stop
     - upper trip crossed to DET high, on a 1.5 mV/ns ramp
     - 38.1
     - 45.5
     - 52.5
     - ns
     - extracted, detector
   * - detector delay to pump
     - lower trip crossed to DET low, on a 1.5 mV/ns ramp
     - 76.2
     - 124.1
     - 182.7
     - ns
     - extracted, detector
   * - start hold of the ring
     - EN rising with VOUT held at 0.90 V, to STOP low
     - 582
     - 689
     - 1026
     - ns
     - extracted, detector_start
   * - detector start
     - EN rising with VOUT held at 1.05 V, to DET high
     - 697
     - 820
     - 1208
     - ns
     - extracted, detector_start
   * - input current, no load
     - regulating, VIN 0.65 and 0.9 V, typ at 0.75 V
     - 1.81
     - 3.64
     - 7.98
     - uA
     - extracted, regulation
   * - input current, 5 uA load
     - regulating, VIN 0.65 and 0.9 V, typ at 0.65 V
     - 14.8
     - 18.3
     - 23.7
     - uA
     - extracted, regulation
   * - VCTL current
     - regulating, VIN 0.65 and 0.9 V, load 0 and 5 uA, typ at 0.65 V and 5
       uA
     - 4
     - 68
     - 192
     - nA
     - extracted, regulation
   * - level shifter current from VCTL
     - DET settled high
     - 0.013
     - 0.19
     - 37.8
     - nA
     - extracted, detector
   * - efficiency, 5 uA load
     - VIN 0.65 V
     - 32.4
     - 42.1
     - 44.4
     - %
     - extracted, regulation
   * - efficiency, 5 uA load
     - VIN 0.9 V
     - 30.2
     - 37.5
     - 38.7
     - %
     - extracted, regulation
   * - input current in power-down
     - EN low, output unloaded, corner's VIN
     - 0.13
     - 3.75
     - 192
     - nA
     - extracted, powerdown
   * - VCTL current in power-down
     - as above
     - 0.055
     - 0.42
     - 14.9
     - nA
     - extracted, powerdown
   * - detector current from VOUT
     - regulating, DET settled
     - 0.850
     - 1.23
     - 2.14
     - uA
     - extracted, detector
   * - pump current into 0.99 V held
     - corner's VIN
     - 14.9
     - 63.1
     - 145.8
     - uA
     - extracted, pump
   * - ring frequency
     - corner's VIN
     - 29.9
     - 56.3
     - 81.5
     - MHz
     - schematic, ring

Efficiency is the output power (VOUT times the load current) over the power
taken from VIN, with VCTL excluded, averaged over 3 to 13 us of each
regulation run by ``benches/efficiency.py``. At 0.9 V a window holds only
seven to nine bursts, so the charge left on the output capacitor at its ends
moves the figure by several percent.

Cold start below 0.65 V
-----------------------

Below the input monitor's trip (0.59 to 0.61 V at VIN) the doubler cannot
hold 1.00 V, and the output is taken over by the starter, a tripler whose
switch gates are boosted to about twice VIN. The monitor runs from VSW and
raises LOWIN, which stops the main ring and lets the starter run in bursts
on STOP, as the doubler does above the trip. TRIP and PGOOD mean the same in
both modes. When EN rises, LOWIN is held low for 1.3 to 4.1 us while the
monitor's bias settles, so the doubler runs first. In power-down LOWIN is
low and VSW is discharged.

The figures below were made by the same CI run as the electrical
characteristics, at VIN 0.50 V unless stated.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - tt
     - slow
     - fast
     - limit
   * - input range of the cold start
     - 0 to 1 uA, 0 to 85 C
     - 0.50 V to the monitor's trip
     -
     -
     -
   * - wake time from EN, output from 0 V
     - 1 uA, until the 1 us mean is within 3 % and PGOOD is high
     - 7.44 us
     - 19.7 us
     - 4.94 us
     - 60 us
   * - mean output
     - 0 and 1 uA, from a charged output
     - 1.00 to 1.01 V
     - 0.998 to 1.00 V
     - 1.00 V
     - 0.95 to 1.05 V
   * - ripple
     - 0 and 1 uA
     - 35.5 mV
     - 22.8 mV
     - 43.2 mV
     - 100 mV
   * - PGOOD drops in regulation
     - 0 and 1 uA, four controller clock phases
     - 0
     - 0
     - 0
     - 0
   * - efficiency
     - 1 uA
     - 21.8 %
     - 25.2 %
     - 11.2 %
     - not bound
   * - lowest output through the handover
     - 0.68 to 0.50 V and back, 1 uA
     -
     - 0.980 V
     -
     - 0.95 V
   * - starter current into 0.99 V held
     -
     - 25.1 uA
     - 8.30 uA
     - 38.3 uA
     - 6.6 uA
   * - monitor trips, rising and falling
     -
     - 0.608, 0.592 V
     - 0.607, 0.593 V
     - 0.609, 0.592 V
     - 0.57 to 0.63 V

The monitor's trips and the handover are judged on slow ramps. With the
input ramped at 15 mV/us the monitor's comparator lags by about 3 us at
slow, so in the handover deck the output passed to the starter at
0.564 V and back to the doubler at 0.662 V. At 0.67 V and slow the
starter's largest gate voltage is 1.332 V, over the 1.32 V held at 0.50 and
0.63 V, and its forward bias 0.300 V (starter deck, outside CI), so a slowly
rising input stresses the starter for the monitor's lag; no row binds it
there.

Below 0.50 V the starter's current falls further. ``make cold-sweep`` runs
the regulation at 0.45 V and the handover with faster input ramps, outside
CI (design notes, Crossings and sweeps of the cold start). At 0.45 V the
output held 0.992 to 0.997 V at tt and fast, but at slow it fell to 0.880 V
at 1 uA with PGOOD low. With the input falling from 0.68 to 0.50 V in 0.5 us
the output dipped to 0.916 V at tt before the starter took over, so the
cold start's figures hold for input slews up to the handover deck's
15 mV/us.

Typical curves
--------------

``make plots`` runs the benches and the model, keeps their data under
``build/plots/`` and draws these curves with ``doc/plots.py``, which stamps
each picture as generated. The curves below were drawn on the tree of commit
c015487, whose circuits and benches are those of the CI run of 89d5cd6,
before the input monitor and the starter joined the macro, with the core
extracted and the other blocks on their schematics, outside CI; its model
takes the typical parameters of that run as defaults. Their wake-up times
and their regulation figures at 0.9 V and 5 uA equal that run's. They were
not drawn again with the starter in place.

.. image:: wakeup.png
   :alt: wake-up of VOUT and PGOOD at tt, slow and fast

Wake-up from an empty output at 0.65 V and 5 uA. The wake-up ends when the
output's 1 us running mean is within 3 % of its final value and PGOOD is
high.

.. image:: ripple.png
   :alt: output ripple at 0.65 V and 0.9 V in

Regulation at tt with 5 uA. At 0.9 V the pump is stronger, each burst
overshoots further past the upper trip, and the bursts are fewer.

.. image:: efficiency.png
   :alt: efficiency against load at 0.65 V and 0.9 V in

Efficiency at tt, output power over input power with VCTL excluded, over
3 to 13 us of each regulation run. At light load the detector's own
current (1.23 uA at tt) is a large share of what the pump delivers, and the
window holds only 3 to 13 bursts, so these points are coarse.

.. image:: model_record.png
   :alt: 1 ms record of the real-number model

A 1 ms record of the real-number model at tt with 0.65 V in, drawn from the
model and not from transistors. EN rises at 1 us, the load steps from 0 to
5 uA at 150 us and to 1 uA at 400 us, EN is low from 600 to 640 us, and the
load falls to 0 at 850 us. PGOOD rises 5.5 us after EN and again 4.3 us
after EN returns, on an output that the load has drained to 0.60 V, below
the lockout. No CI run covers this record on transistors.

Input capacitor
---------------

The pump draws its input charge in bursts of about 50 to 80 ns, with peaks
near 1 mA, while the mean input current is 5 to 30 uA. A harvester's own
impedance cannot deliver the bursts, so VIN needs a capacitor to VSS at the
pin. A capacitor of 1 nF keeps VIN within 50 mV of its rest level through a
burst.

The largest charge of one burst is 22.5 pC, at slow with 0.9 V in and
5 uA, so 50 mV needs at least 0.45 nF. 1 nF leaves a factor of 2.2 for the
capacitor's tolerance and bias loss. The bench ``benches/input_capacitor.spice``
is the regulation deck with the harvester behind a source resistance and the
capacitor at the pin. The harvester's open-circuit voltage is set to the
corner's VIN plus the mean input current times the resistance, so that VIN
rests at the corner's level. The deck measures that mean current itself, in
a first run behind 10 Ohm at the same corner and load. It prints, for the
bursts inside its last 10 us, the worst drop of VIN from its level where STOP
falls to its lowest point before the next burst.

.. list-table::
   :header-rows: 1

   * - corner
     - VIN (V)
     - load (uA)
     - source
     - bursts
     - charge per burst (pC)
     - peak pin current (mA)
     - VIN droop (mV)
   * - fast
     - 0.9
     - 5
     - 1 kOhm
     - 9
     - 20.4
     - 0.95
     - 17.9
   * - fast
     - 0.9
     - 5
     - 10 kOhm
     - 10
     - 19.9
     - 0.90
     - 17.4
   * - slow
     - 0.9
     - 5
     - 1 kOhm
     - 7
     - 22.5
     - 0.60
     - 19.6
   * - slow
     - 0.9
     - 5
     - 10 kOhm
     - 7
     - 21.9
     - 0.57
     - 19.1
   * - fast
     - 0.9
     - 0
     - 1 kOhm
     - 4
     - 16.8
     - 0.95
     - 15.0
   * - fast
     - 0.9
     - 0
     - 10 kOhm
     - 4
     - 16.9
     - 0.95
     - 15.4
   * - fast
     - 0.65
     - 5
     - 10 kOhm
     - 26
     - 11.2
     - 0.23
     - 7.2
   * - slow
     - 0.65
     - 5
     - 10 kOhm
     - 17
     - 12.3
     - 0.09
     - 5.8

The first four rows are made by ``make input-capacitor``, which runs
``signoff sim datasheet/hoswake.toml input_capacitor`` at fast and slow with
0.9 V, 5 uA, 1 and 10 kOhm and 1 nF, with the circuits of commit af1b84b and
the core extracted, outside CI. The other four rows came from an earlier
circuit (commit 36f93f7, before the detector's STOP output) with the load,
input and mean current set by hand, and were not run again. Bursts carry the
most charge at 0.9 V, where the pump is strongest, and no load gives about
the same charge per burst. The tt corner was not run.

Power-good timing
-----------------

``pgood_ctrl`` samples TRIP on each rising edge of the 4 MHz clock. A sample
is high when TRIP is high at the edge or has risen since the edge before, so
a TRIP high shorter than a clock period still counts. Samples pass a two-flop
synchroniser. PGOOD rises on the eighth edge after the first synchronised
high sample, and falls once four samples in a row are low, after which the
next high sample starts the count again. EN low resets the controller at
once, and its release passes two flops.

EN must be low while VCTL and the controller's clock come up, since EN low is
the controller's only reset. With EN high from the start the flops start in
any state, and PGOOD can be high while VOUT is still low.

.. list-table::
   :header-rows: 1

   * - event
     - PGOOD
     - rising clock edge, counting the first edge after the event as 1
     - time at 4 MHz
   * - EN rises
     - stays low
     - samples are taken from edge 3
     - 0.5 to 0.75 us
   * - TRIP rises and stays high
     - rises
     - 10
     - 2.25 to 2.5 us
   * - TRIP falls and stays low
     - falls
     - 6
     - 1.25 to 1.5 us
   * - TRIP low at one to three edges
     - stays high
     -
     -
   * - TRIP high for less than a period, between two edges
     - counts as one high sample
     - 1
     -
   * - EN falls
     - falls at once
     -
     -

In regulation TRIP is low only while a burst runs and for the detector's
falling delay, well under four periods, so PGOOD stays high. It falls when
the load exceeds what the pump can deliver and the output stays under the
lower trip for a microsecond.

The controller's bench (``benches/logic_tb.sv``) runs ``rtl/pgood_ctrl.sv``
around the real-number model at tt and checks PGOOD after every clock edge
against the timing above, through a wake-up from 0 V, TRIP lows of one to
four cycles, short TRIP highs, EN falls and toggles, and load steps that
include an overload. The reset test (``benches/reset_tb.sv``) starts with
every input unknown and checks PGOOD at both edges of every clock cycle after
reset for 100 us of random TRIP and EN activity. The flow
(``flow/run.sh``) takes the controller through the kit's OpenROAD flow on
sg13g2_stdcell with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
and a 5 % derate on a 250 ns clock. EN and TRIP are asynchronous inputs.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - bench failures, 464 clock edges
     - 0
     - 0
   * - unknown outputs after reset, 799 checks
     - 0
     - 0
   * - worst setup slack, slow and fast
     - at least 0
     - 4.63 ns
   * - worst hold slack, slow and fast
     - at least 0
     - 0.099 ns
   * - routing and DRC violations
     - 0
     - 0

The routed controller holds 17 flip-flops and 72 cells, 1386 um2 of cells
in a core of 100 x 100 um, which the platform's power ring needs.

Real-number model
-----------------

``model/hoswake.sv`` (module ``hoswake``) is a timed real-number model of the
macro for chip simulation in SystemVerilog. PGOOD comes from the controller's
own RTL on the chip's clock.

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
     - reference (V), the trip scales with VREF / 0.30
   * - EN
     - input logic
     - high runs the pump
   * - TRIP
     - output logic
     - high while the detector reports the output above its trip
   * - ILOAD
     - input real
     - current drawn from VOUT by the load (A)

The ring runs whole phases once EN has been high for T_SOFT, the soft start
of VSW, and while STOP is low. Each phase moves
the charge I(VOUT)/(2 F_OSC) into the output, where
I(V) = min(ISAT, (VOC - V)/ROUT) and never negative. Between phases the output
capacitor C_OUT discharges by ILOAD plus the detector's IQ. The comparator
trips at V_TRIP and releases V_HYST below it, and DET follows after
DELAY_RISE or DELAY_FALL. DET is low while EN is low, for T_START after EN
rises, and while VOUT is under V_LOCKOUT. STOP is high while VOUT is at or
above V_LOCKOUT and either T_HOLD has not passed since EN rose or the
comparator reports the output above its trip. Every parameter is given at 0.65 V
(suffix ``_LO``) and 0.9 V (``_HI``) and is linear in VIN between them. The
design notes (section Real-number model) give the fit of each parameter.

The defaults are the typical corner as the model bench fitted it in the CI
run of 89d5cd6, before the starter joined the macro. The fit at tt in the run
named under Electrical characteristics (table below) differs by at most
3.8 % (T_SOFT_HI). ``model/hoswake_params.svh`` holds the same set as the
macro ``HOSWAKE_PARAMS``. For another corner, override the parameters from
the table below.

.. code-block:: systemverilog

    `include "hoswake_params.svh"

    hoswake #(`HOSWAKE_PARAMS) charge_pump (
        .VIN  (v_harvest),
        .VOUT (v_always_on),
        .VREF (v_reference),
        .EN   (pump_enable),
        .TRIP (trip),
        .ILOAD(i_always_on)
    );

    pgood_ctrl power_good (
        .clk  (clk_4mhz),
        .en   (pump_enable),
        .trip (trip),
        .pgood(pgood)
    );

VIN, VREF and ILOAD may change at any time, and the model takes each change
at once. The model integrates the output every nanosecond (parameter
``T_STEP``), so a long record runs in seconds. The model does not show the
input current's bursts, the ripple within a phase, the input's droop behind
a source impedance or the plate stress. Its peak after an enable on a
charged output is compared with the transistors' by the model bench (row
peak_model, at most 25 mV).

The parameters that the model bench fitted at each corner in the CI run
named under Electrical characteristics, with the core extracted. The
detector's figures serve both input ends. In that run the model's wake-up
agreed with the transistors' within 0.05 % at tt, 9.55 % at slow and 0.07 %
at fast (limit 10 %), the model's pump current at 0.8 V held within 5.0,
2.5 and 7.4 % of the circuit's, and its peak after an enable within 28.0,
35.8 and 12.1 mV (limit 25 mV, missed at tt and slow, see Unmet rows).

These figures hold for the model bench's conditions alone. The transistors
take VIN through 10 Ohm. The wake-up runs at 0.65 V with the load a constant
5 uA sink, which draws its 5 uA from an output at 0 V as well; the pump
current is taken with VOUT held at 0.8 V, and the peak at 0.9 V with no load.
No other input or load was compared, so the figures do not bound a load that
fades as the output nears 0 V, as a domain's does.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - F_OSC_LO / F_OSC_HI (MHz)
     - 41.3 / 78.6
     - 29.9 / 69.1
     - 51.5 / 81.5
   * - ISAT_LO / ISAT_HI (uA)
     - 38.1 / 140.9
     - 18.9 / 115.2
     - 59.4 / 160.8
   * - VOC_LO / VOC_HI (V)
     - 1.135 / 1.558
     - 1.144 / 1.571
     - 1.122 / 1.536
   * - ROUT_LO / ROUT_HI (kOhm)
     - 5.23 / 4.35
     - 10.34 / 5.40
     - 3.76 / 3.75
   * - IQ (uA)
     - 1.23
     - 0.85
     - 2.13
   * - V_TRIP (V)
     - 1.0013
     - 1.0020
     - 1.0030
   * - V_HYST (mV)
     - 12.6
     - 11.4
     - 18.0
   * - DELAY_RISE (ns)
     - 45.5
     - 52.5
     - 38.1
   * - DELAY_FALL (ns)
     - 124.1
     - 182.7
     - 76.2
   * - T_START (ns)
     - 820
     - 1208
     - 697
   * - T_HOLD (ns)
     - 689
     - 1026
     - 582
   * - T_SOFT_LO / T_SOFT_HI (ns)
     - 257 / 180
     - 385 / 246
     - 209 / 156
   * - C_OUT (pF)
     - 100.0
     - 110.0
     - 90.1
   * - V_LOCKOUT (V)
     - 0.646
     - 0.653
     - 0.625

The detector's parameters (IQ, V_TRIP, V_HYST, the delays, T_START and T_HOLD) take
the same value at both input ends, since the detector runs from the output.

Layout
------

.. image:: core.png
   :alt: drawn core of doubler and detector

The core, which holds the doubler and the detector, is drawn by
``layout/core.py`` from the kit's PCells with hand-placed metal. It measures
179.72 x 99.43 um (17870 um2), with the doubler on the left and the detector
on the right. Every port is labelled on Metal2 in the top cell. signoff finds
no violation of the kit's main and maximal DRC decks and an LVS match of 79
devices and 10 ports.

Matching is drawn where the regulation level depends on it:

- The comparator's PMOS input pair and its NMOS loads are each a
  common-centroid ABBA row with a dummy at each end.
- The ten divider units (three below the tap, seven above) are interdigitated
  in one row with a dummy at each end, beside the six bias units.
- The doubler's two halves, each with its flying capacitor, charge switch and
  well coupling capacitor, are mirrored about the centre line.

The regulation level's sigma over 40 mismatch seeds at tt is 6.18 mV with
the core extracted (limit 8 mV).

The other blocks are schematic only, with estimated wire loads, and are not
drawn. The largest of them are capacitors.

.. list-table::
   :header-rows: 1

   * - block
     - content
     - MIM area (um2)
   * - outcap
     - 100 pF, 12 cap_cmim units of 74.5 x 74.5 um
     - 66600
   * - powergate
     - PMOS header with its soft-start gate drive, enable inverter and a
       24 pF VSW reservoir of two 90 x 90 um units
     - 16264
   * - ring_osc, nonoverlap, taper, ls_det
     - logic-sized devices
     -

The controller ``pgood_ctrl`` is placed and routed by the kit's OpenROAD flow
(``flow/run.sh``) as a block of its own for the control domain, as the
section on power-good timing gives.

Unmet rows and open items
-------------------------

One row of the project's own misses its limit and stays listed in
``signoff/pending``, which CI prints. The gate-oxide row (vox) was met by the
fourth attempt that the design notes record, and the power-down row
(pd_current) once the starter's booster was cut from VIN in power-down
(design notes, Starter in power-down).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - best figure
     - where
   * - peak_model, the model's peak after an enable against the circuit's
     - at most 25 mV
     - 12.1 mV at fast; 28.0 mV at tt and 35.8 mV at slow (run of ed867da)
     - enable below the lockout at tt, above it at slow, 0.9 V, no load
       (model bench)

The pump at the ss, 0 C, 0.65 V crossing with bcs passives now meets its
12 uA budget with 38 x 38 um flying capacitors: 13.3 uA at 0.99 V
(``signoff sim crossings/hoswake.toml pump --corner ss_cold_bcs``, outside
CI).

These figures hold no row:

- The detector draws 2.14 uA from VOUT at fast, over the 2 uA of the
  architecture's budget. Its bias follows the rhigh resistance and the PMOS
  threshold, and is sized for the loop delay at slow.
- The starter's gate stress at 0.67 V and slow is 1.332 V, over 1.32 V; on a
  rising input it runs up to 0.662 V at slow (section Cold start below
  0.65 V).
- In power-down the starter draws about 65 nA of the input current at
  fast, mostly through its transfer-gate latches and second-stage charge
  switches (design notes, Starter in power-down).
- Efficiency is under 25 % below about 2 uA of load at tt (see the curves).
  The stretch row holds only 0.65 V and 5 uA.
