# Hoswake

Hoswake is a skip-mode boost charge pump hard macro on IHP SG13G2. It lifts a
0.65 to 0.9 V energy-harvester rail to a regulated 1.00 V for an always-on
domain, within 20 us of enable. A cross-coupled voltage doubler is clocked by
a ring oscillator on the input rail, and a detector supplied from the output
stops the ring while the output is above its upper trip, so the pump runs only
while the output sags. A power-good controller in the 1.2 V control domain
watches the detector. The detector's two outputs, STOP for the ring and DET
for the level shifter and so TRIP, differ only while its bias settles after
an enable on a charged output, when the ring waits and TRIP stays low.
Below 0.60 V an input monitor on the gated input rail stops the ring and
hands the output to the starter, a tripler with boosted gates, so the macro
also starts and regulates from a 0.50 V rail.

```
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
```

## Results

The figures were made by `.ci/run` on a clean clone of commit ed867da, with
HOME empty and PATH reduced to the system directories (the `signoff run` of
each configuration inside it, read from its `spec/values.csv`). It took
46.7 minutes on 8 cores and 349.6 CPU-minutes (user 347.8, system 1.8),
against a budget of 160 with the cold start, which it misses (design notes,
CI time). Corners are tt (0.75 V, 27 C), slow (ss, 0.65 V,
0 C, wcs passives) and fast (ff, 0.9 V, 85 C, bcs passives). Where a row
runs at several input and load points, the worst figure of each corner is
given, or the range for a row with two limits. The source column says
whether the row's bench holds the core: "extracted" rows ran on the core
extracted by signoff with capacitance only, and the other blocks on their
schematics; "schematic" rows hold no drawn block; "model" rows compare the
real-number model with such a run. The controller's rows stand in the tt
column alone: its bench and reset test run the RTL in Icarus, and the flow
times its own slow and fast Liberty corners.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| vout_mean (V) | 0.95 to 1.05 | 1.00 to 1.02 | 0.997 to 1.02 | 0.996 to 1.02 | extracted | met |
| ripple (mV) | at most 100 | 85.3 | 86.3 | 98.2 | extracted | met |
| wakeup (us) | at most 20 | 5.94 | 10.4 | 4.44 | extracted | met |
| pd_current (nA) | at most 250 | | | 192 | extracted | met |
| iq (uA) | at most 12 | 3.64 | | | extracted | met |
| efficiency (%), stretch | at least 25 | 42.1 | | | extracted | met |
| droop (mV), stretch | at most 50 | 35.8 | 21.5 | 48.8 | extracted | met |
| function_tt (V) | 0.95 to 1.05 | 1.00 | | | extracted | met |
| function (V) | 0.95 to 1.05 | 1.00 | 0.999 | 0.994 | extracted | met |
| startup (V) | at least 0.95 | 1.00 | 1.00 | 1.00 | extracted | met |
| model_agreement (%) | at most 10 | 0.0528 | 9.55 | 0.0661 | model, extracted | met |
| logic_bench (failures) | at most 0 | 0 | | | RTL with the model | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | RTL | met |
| flow_setup_slack (ns) | at least 0 | 4.63 | | | routed, slow and fast Liberty | met |
| flow_hold_slack (ns) | at least 0 | 0.0990 | | | routed, slow and fast Liberty | met |
| flow_violations | at most 0 | 0 | | | routed | met |

The project adds rows of its own for the block budgets of the architecture,
the mode changes, the detector's start, an enable on a charged output and
the model's pump and peak.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| pump_iout (uA) | at least 12 | | 14.9 | | extracted | met |
| det_false_high (ns) | at most 0 | 0 | 0 | 0 | extracted | met |
| vout_peak_enable (V) | at most 1.10 | 1.07 | 1.05 | 1.08 | extracted | met |
| pump_model (%) | at most 10 | 4.96 | 2.48 | 7.39 | model, extracted | met |
| peak_model (mV) | at most 25 | 28.0 | 35.8 | 12.1 | model, extracted | missed at tt and slow, pending |
| fwd_bias (V) | at most 0.3 | 0.246 | 0.250 | 0.251 | extracted | met |
| vox (V) | at most 1.32 | 1.24 | 1.22 | 1.26 | extracted | met |
| ring_frequency (MHz) | at least 25 | | 29.9 | | schematic | met |
| dead_time (%) | at most 5 | 1.44 | 3.31 | 0.755 | schematic | met |
| vsw_droop (mV) | at most 30 | 10.5 | 1.75 | 21.1 | extracted | met |
| stop_phase (%) | at least 90 | 95.4 | 90.3 | 98.2 | schematic | met |
| dead_positive (ns) | at least 0 | 0.256 | 1.11 | 0.0926 | schematic | met |
| pgood_hold (drops) | at most 0 | 0 | 0 | 0 | extracted | met |
| ring_rest (V) | at most 0.05 | 3.5e-07 | 4.9e-08 | 8.7e-06 | schematic | met |
| plates_off (V) | at most 0.05 | 2.2e-08 | 1.5e-09 | 2.0e-06 | extracted | met |
| modes_plates (V) | at most 0.05 | 2.4e-04 | 1.6e-03 | 1.5e-04 | extracted | met |
| modes_rewake (us) | at most 20 | 2.02 | 3.48 | 1.63 | extracted | met |
| modes_ramp (V) | 0.95 to 1.05 | 1.03 | 1.00 | 1.01 | extracted | met |

Rows of the cold start below the monitor's trip, with the input monitor
and the starter on their schematics:

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| cold_wake_us (us) | at most 60 | 7.44 | 19.7 | 4.94 | extracted | met |
| cold_vout_mean_v (V) | 0.95 to 1.05 | 1.00 to 1.01 | 0.998 to 1.00 | 1.00 | extracted | met |
| cold_ripple_mv (mV) | at most 100 | 35.5 | 22.8 | 43.2 | extracted | met |
| cold_pgood_drops | at most 0 | 0 | 0 | 0 | extracted | met |
| handover_min_v (V) | at least 0.95 | | 0.980 | | extracted | met |
| rest_leak (uA) | at most 0.5 | 6.3e-04 | 2.8e-05 | 0.0358 | extracted | met |
| starter_iout (uA) | at least 6.6 | 25.1 | 8.30 | 38.3 | schematic | met |
| starter_vox (V) | at most 1.32 | 1.22 | 1.26 | 1.21 | schematic | met |
| starter_fwd_bias (V) | at most 0.3 | 0.271 | 0.288 | 0.221 | schematic | met |
| starter_idle (V) | at most 1.1 | 1.02 | 0.975 | 1.02 | extracted | met |
| starter_idle_high (V) | at most 1.1 | 1.06 | 1.06 | 1.07 | extracted | met |
| vinmon_trip_rise (V) | 0.57 to 0.63 | 0.608 | 0.607 | 0.609 | schematic | met |
| vinmon_trip_fall (V) | 0.57 to 0.63 | 0.592 | 0.593 | 0.592 | schematic | met |
| vinmon_hysteresis (mV) | 10 to 25 | 15.2 | 14.4 | 17.4 | schematic | met |
| vinmon_start_low (V) | at most 0.1 | 0.0104 | 0.0119 | 8.1e-03 | schematic | met |
| vinmon_current (uA) | at most 0.3 | 0.112 | 0.0774 | 0.197 | schematic | met |

The cold rows run at 0.50 V (cold_wake_us at 1 uA, the others at no load
and 1 uA), handover_min_v at slow alone, starter_iout at 0.50 V,
starter_vox and starter_fwd_bias at 0.50 and 0.63 V, and the monitor's rows
on their own input ramps. The efficiency at 0.50 V and 1 uA is printed by
the cold_regulation bench and bound by no row: 21.8 % at tt, 25.2 % at slow and 11.2 % at fast.

The rows of the drawn core, from `signoff run signoff/core.toml`:

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| vout_sigma (mV), 40 seeds | at most 8 | 6.18 |  |  | extracted | met |

vox is met since phase 2 rests high, VSW rises softly after EN and the plate
drivers rise at half their former speed (design notes, First plate edge
after rest). That costs margin at fast, 0.9 V: the ripple at 5 uA rose from
87.0 to 97.4 mV and the droop from 42.1 to 48.8 mV, both still met.
The model's peak after an enable does not follow the circuit at tt, from
the enable below the lockout, and at slow, from the enable above it
(peak_model 28.0 and 35.8 mV against 25 mV); it is on the pending list with
its reason.

Outside CI, `make crossings` runs the ring, nonoverlap, taper, pump and
detector benches at three crossings of the ranges; its figures are in the
design notes. With 38 x 38 um flying capacitors the pump gives 13.3 uA
at 0.99 V at ss, 0 C and 0.65 V with bcs passives, against its 12 uA budget.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VIN | supply | 0.65 to 0.9 V | harvester rail, direct to the doubler and through the power gate to the clock chain |
| VOUT | supply out | 1.00 V | regulated rail, supplies the detector |
| VCTL | supply | 1.08 to 1.32 V | control domain, for the enable inverter and the TRIP level shifter |
| VSS | ground | | substrate ground |
| EN | input | VCTL | high runs the pump, low is power-down |
| VREF | input | 0.30 V | reference, 50 kOhm source impedance in every testbench |
| TRIP | output | VCTL | high while the output is above its trip |

The blocks are hand-written SPICE subcircuits in `ip/`, one a file, and the
power-good controller is `rtl/pgood_ctrl.sv`. The core (doubler and detector)
is drawn; the other blocks are not. `model/hoswake.sv` is a timed
real-number model of the macro for chip simulation. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives what an integrator needs: pins,
ratings, operating conditions, electrical characteristics over the corners,
power-good timing, the input capacitor, the model and typical curves.

## Model

`model/hoswake.sv` (module `hoswake`) has the pins VIN, VOUT and VREF as
reals, EN and TRIP as logic, and a real load current ILOAD. Its parameters
are given at 0.65 V and 0.9 V in (suffixes `_LO` and `_HI`) and are linear in
VIN between. The defaults are the typical corner of the CI run of 89d5cd6, and `model/hoswake_params.svh`
holds the same set as a macro for an instance's parameter list. PGOOD comes
from `rtl/pgood_ctrl.sv` on the 4 MHz control clock, as in
`model/hoswake_harness.sv`, which the model's wake-up, enable and
long-record testbenches share and which includes `hoswake_params.svh` by name. Icarus
takes the first such file on its `-I` path, so the model bench's generated
file wins there; a simulator that searches the including file's folder first
would take the typical file in `model/` instead. The bench `model` of
`signoff/hoswake.toml` fits the parameters at each corner from the block
benches and compares the model's wake-up, and its peak after an enable on a
charged output (`model/enable_tb.sv`), with the transistors'. Its equations
and parameter tables are in `doc/design_notes.rst`.

## Controller

`rtl/pgood_ctrl.sv` raises PGOOD on the eighth clock edge after the first
synchronised high sample of TRIP and drops it after four low samples in a
row. `benches/logic_tb.sv` checks it around the model at every clock edge
against the specified timing, through a wake-up, TRIP lows of one to four
cycles, short TRIP highs, EN falls and toggles and load steps, and prints its
failures. `benches/reset_tb.sv` starts with every input unknown and fails on
any unknown output after reset. `benches/logic.sh` runs both in Icarus
(bench logic, `make logic`). `flow/run.sh` takes the controller through the
kit's OpenROAD flow with the slow and fast Liberty and a 5 % derate, and
prints the worst slacks and the routing violations (bench flow); its results
stay in `build/flow/`. It does not call the flow's own `make lvs`, which
fails as installed.

## Layout

![core](doc/core.png)

`layout/core.py` draws the core, 179.72 x 99.43 um (17870 um2), from the
kit's PCells with hand-placed metal: `layout/doubler.py` on the left,
`layout/detector.py` on the right. `make layout` writes
`build/layout/core.gds`, and `make picture` renders `doc/core.png` from it.

- The doubler's two halves are mirrored, each with its flying capacitor,
  its charge switch, its well coupling capacitor and an n-well of its own
  for the transfer switch, the well selection and the clamp. A substrate
  tie runs under both charge switches.
- The area above the doubler, about 108 x 57 um, is empty: the bounding box
  follows the detector's height.
- The comparator's PMOS pair and its NMOS loads are each a common-centroid
  ABBA row with a dummy at each end.
- The ten divider units sit in one interdigitated row with a dummy at each
  end, beside the six bias units.
- The detector's start devices (the divider switch at the top, the split lead
  capacitor, the switch of the comparator rail, the start hold with its
  40 um ramp PMOS in a well on EN, the READY inverters and the STOP gate
  under the 11 um hold capacitor) sit inside the detector's outline.
- Every port is labelled on Metal2 in the top cell.

Both blocks draw through `layout/pen.py`, and `layout/xor.py` compares two
GDS files layer by layer.

DRC and LVS are signoff's, in `signoff run signoff/core.toml`. Its drc runs
the kit's main deck and its maximal deck, whose rules include LU.b and the
wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR); in the CI run
named above `build/signoff/core/drc/front.log` shows LU.b executed and
`back.log` M1.e and TM2.bR, and the check found no violation. The main deck
measures each wide-line rule between a metal and its own wide part with
KLayout's shielding on, so it does not report a wide shape that lies too close
to another wide shape. The EN port's box, the one such case found in the
core, lies 0.32 um off the 0.5 um VSS strap, over M2.e's 0.24 um. The project
writes no script of its own for those rules; the design notes (section Layout
of the core) say what was run by hand.

## Running

The main job simulates the wake-up of the whole macro at the typical corner
and prints its figures:

    make sim

The tests (the unit tests of the efficiency script and of the model's fit
and wake-up measurement, then `signoff run` on each configuration in
`signoff/`) are run by:

    make test

`.ci/run` installs what the tests need (make, and pytest and numpy from the
distribution's packages for `/usr/bin/python3`) and calls `make test` after a
clean build, which draws the core. It passes with an empty HOME and PATH
reduced to the system directories. The CI run named above took 46.7
minutes on 8 cores and 349.6 CPU-minutes; the design notes (section CI time)
give where the time goes. At that cost a 2-core machine would need about
three hours, past CI's 120 minutes.

| target | does |
|---|---|
| build | the controller for Icarus (one and four instances) and the core's GDS |
| layout | the core's GDS, `build/layout/core.gds` |
| picture | `doc/core.png` from the GDS |
| sim | the wake-up bench at tt |
| logic | the controller's bench around the model and its reset test |
| test | unit tests, then signoff on every configuration |
| crossings | the block benches at the crossings, outside CI |
| input-capacitor | the input droop behind 1 and 10 kOhm with 1 nF, outside CI |
| plots | the datasheet's curves in `doc/`, outside CI |

## Sign-off

`signoff` is the project's sign-off tool and must be installed to run the
tests. Its last line is the verdict, and only SIGNOFF PASS is signed off.
In the CI run named above, `signoff/core.toml` gave SIGNOFF PASS and
`signoff/hoswake.toml` SIGNOFF OPEN: the one item that fails, peak_model, is
listed in `signoff/pending`, which CI prints after the verdicts. The list
also names the model's starter and monitor, which are not built yet. Five
planted faults are caught: the divider tap (LVS of the core), the power
gate's polarity (pd_current), a ring stage's length (ring_frequency), the
controller's low count (logic_bench) and the input monitor's swapped pair
(vinmon_start_low).

## Documents

- `doc/datasheet.rst` is the datasheet.
- `doc/design_review.rst` holds the review table of the plan, the cases of
  its second reading and the findings of the reviews of the first cut, of
  the drawn core and of the finished specification.
- `doc/design_notes.rst` holds the departures from the architecture, each
  design failure with its cause and fix, the attempts on forward bias and
  oxide stress, the mode changes, the detector's start, an enable on a
  charged output, the layout, what extraction moved, the crossings, the
  real-number model with its equations and parameters, the planted faults,
  the mismatch budget and the CI time.
