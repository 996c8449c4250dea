# Hoswake

Hoswake is a skip-mode boost charge pump hard macro on IHP SG13G2. It lifts a
0.65 to 0.9 V energy-harvester rail to a regulated 1.00 V for an always-on
domain, within 20 us of enable. A cross-coupled voltage doubler is clocked by
a ring oscillator on the input rail, and a detector supplied from the output
stops the ring while the output is above its upper trip, so the pump runs only
while the output sags. A power-good controller in the 1.2 V control domain
watches the detector.

```
 VIN 0.65-0.9 V                                                              VOUT 1.00 V
   |                                                                             |
 powergate --VSW--> ring_osc --CK,RUN,TAP--> nonoverlap --P1,P2--> taper x2 --PH1,PH2--> doubler --+-- outcap 100 pF
   ^ EN, ENB          ^ STOP                                                                     |
                      +--------------- DET (high stops the ring) <------ detector <--------------+
                                             |                              ^ VREF 0.30 V
                                             +--> ls_det --TRIP--> pgood_ctrl (4 MHz) --> PGOOD
```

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
is drawn; the other blocks are not.

## Layout

![core](doc/core.png)

`layout/core.py` draws the core, 175.72 x 99.43 um (17472 um2), from the
kit's PCells with hand-placed metal: `layout/doubler.py` on the left,
`layout/detector.py` on the right. `make layout` writes
`build/layout/core.gds`, and `make picture` renders `doc/core.png` from it.

- The doubler's two halves are mirrored, each with its flying capacitor,
  its charge switch, its well coupling capacitor and an n-well of its own
  for the transfer switch, the well selection and the clamp. A substrate
  tie runs under both charge switches.
- The area above the doubler, about 104 x 59 um, is empty: the bounding box
  follows the detector's height.
- The comparator's PMOS pair and its NMOS loads are each a common-centroid
  ABBA row with a dummy at each end.
- The ten divider units sit in one interdigitated row with a dummy at each
  end, beside the six bias units.
- Every port is labelled on Metal2 in the top cell.

DRC and LVS are signoff's, in `signoff run signoff/core.toml`. Its drc runs
the kit's main deck and its maximal deck, whose rules include LU.b and the
wide-line spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR); the CI run's
`build/signoff/core/drc/back.log` shows LU.b, M1.e and TM2.bR executed, and
the check found no violation. The project writes no script of its own for
those rules.

## Results

The figures were made by `.ci/run` on a clean clone of commit ff8093c (the
`signoff run` of each configuration inside it, read from its
`spec/values.csv`). Corners are tt (0.75 V, 27 C), slow (ss, 0.65 V, 0 C,
wcs passives) and fast (ff, 0.9 V, 85 C, bcs passives). Where a row runs at
several input and load points, the worst figure of each corner is given, or
the range for a row with two limits. The source column says whether the row's
bench holds the core: "extracted" rows ran on the core extracted by signoff
with capacitance only, and the other blocks on their schematics; "schematic"
rows hold no drawn block.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| vout_mean (V) | 0.95 to 1.05 | 0.996 to 1.02 | 0.997 to 1.02 | 0.993 to 1.01 | extracted | met |
| ripple (mV) | at most 100 | 77.9 | 68.6 | 72.6 | extracted | met |
| wakeup (us) | at most 20 | 6.19 | 10.9 | 4.44 | extracted | met |
| pd_current (nA) | at most 250 |  |  | 127 | extracted | met |
| iq (uA) | at most 12 | 3.48 |  |  | extracted | met |
| efficiency (%), stretch | at least 25 | 34.0 |  |  | extracted | met |
| droop (mV), stretch | at most 50 | 20.1 | 15.4 | 30.8 | extracted | met |
| function_tt (V) | 0.95 to 1.05 | 0.998 |  |  | extracted | met |
| function (V) | 0.95 to 1.05 | 0.998 | 0.997 | 0.996 | extracted | met |
| startup (V) | at least 0.95 | 1.00 | 1.00 | 1.00 | extracted | met |
| model_agreement (%) | at most 10 |  |  |  |  | pending, not built |
| logic_bench | at most 0 |  |  |  |  | pending, not built |
| logic_reset | at most 0 |  |  |  |  | pending, not built |
| flow_setup_slack (ns) | at least 0 |  |  |  |  | pending, not built |
| flow_hold_slack (ns) | at least 0 |  |  |  |  | pending, not built |
| flow_violations | at most 0 |  |  |  |  | pending, not built |

The project adds rows of its own for the block budgets of the architecture
and the mode changes.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| pump_iout (uA) | at least 12 |  | 13.2 |  | extracted | met |
| fwd_bias (V) | at most 0.3 | 0.228 | 0.211 | 0.270 | extracted | met |
| vox (V) | at most 1.32 | 1.40 | 1.29 | 1.50 | extracted | missed, pending |
| ring_frequency (MHz) | at least 25 |  | 29.9 |  | schematic | met |
| dead_time (%) | at most 5 | 1.44 | 3.25 | 0.753 | schematic | met |
| vsw_droop (mV) | at most 30 | 12.6 | 2.76 | 24.8 | extracted | met |
| stop_phase (%) | at least 90 | 95.5 | 90.4 | 98.2 | schematic | met |
| dead_positive (ns) | at least 0 | 0.255 | 1.09 | 0.092 | schematic | met |
| pgood_hold (drops) | at most 0 | 0 | 1 | 0 | extracted | missed, pending |
| ring_rest (V) | at most 0.05 | 1.1e-06 | 1.6e-06 | 9.2e-06 | schematic | met |
| plates_off (V) | at most 0.05 | 3.0e-08 | 3.1e-09 | 1.6e-06 | extracted | met |
| modes_plates (V) | at most 0.05 | 9.3e-05 | 5.4e-04 | 1.6e-05 | extracted | met |
| modes_rewake (us) | at most 20 | 2.64 | 4.35 | 1.92 | extracted | met |
| modes_ramp (V) | 0.95 to 1.05 | 0.998 | 0.997 | 0.996 | extracted | met |

The rows of the drawn core, from `signoff run signoff/core.toml`:

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| vout_sigma (mV), 40 seeds | at most 8 | 6.38 |  |  | extracted | met |

In that run the pump bench's operating point converged only through
ngspice's transient fallback, which the sign-off run notes. vox misses at tt
and fast on the first plate edge after rest, and pgood_hold at slow at all
four clock phases, from the detector's bias start after enable on a charged
output; the design notes give both.

Outside CI, `make crossings` runs the ring, nonoverlap, taper, pump and
detector benches at three crossings of the ranges; its figures are in the
design notes. There the pump gives 10.7 uA at 0.99 V at ss, 0 C and
0.65 V with bcs passives, under its 12 uA budget, and this stays on the
pending list.

## Running

The main job simulates the wake-up of the whole macro at the typical corner
and prints its figures:

    make sim

The tests (the unit tests of the efficiency script, then `signoff run` on each
configuration in `signoff/`) are run by:

    make test

`.ci/run` installs what the tests need and calls `make test` after a clean
build, which draws the core. It passes with an empty HOME. The CI run named
above took 31 minutes on 8 cores; a second clean-clone run on e77e524, whose
only change to the product is a comment, took 29 minutes and printed the
same figures.

| target | does |
|---|---|
| build | the controller for Icarus and the core's GDS |
| layout | the core's GDS, `build/layout/core.gds` |
| picture | `doc/core.png` from the GDS |
| sim | the wake-up bench at tt |
| test | unit tests, then signoff on every configuration |
| crossings | the block benches at the crossings, outside CI |

## Sign-off

`signoff` is the project's sign-off tool and must be installed to run the
tests. Its last line is the verdict, and only SIGNOFF PASS is signed off.
In the CI run named above, `signoff/core.toml` gave SIGNOFF PASS and
`signoff/hoswake.toml` SIGNOFF OPEN: every item that fails is listed in
`signoff/pending`, which CI prints after the verdicts, together with the
parts of the specification that are not built yet (the real-number model,
the controller's bench, reset test and flow, the model's and the logic's
planted faults, the datasheet with its input capacitor, and the pump model's
form), and three figures that miss and stay listed with their values: vox
at tt and fast, pgood_hold at slow, and the pump's current at one crossing.

## Documents

- `doc/design_review.rst` holds the review table of the plan, the cases of
  its second reading and the findings of the review of the first cut.
- `doc/design_notes.rst` holds the departures from the architecture, each
  design failure with its cause and fix, the attempts on forward bias and
  oxide stress, the mode changes, the layout, what extraction moved, the
  crossings, the planted faults and the mismatch budget.
