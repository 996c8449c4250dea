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
is not drawn yet, so every figure below comes from the schematic with
estimated wire loads and MIM bottom-plate parasitics.

## Results

The figures were made by `.ci/run` on a clean clone of commit f2d6d4b (the
`signoff run signoff/hoswake.toml` inside it, read from its
`spec/values.csv`). Corners are
tt (0.75 V, 27 C), slow (ss, 0.65 V, 0 C, wcs passives) and fast (ff, 0.9 V,
85 C, bcs passives). Where a row runs at several input and load points, the
worst figure of each corner is given, or the range for a row with two limits. Every figure is from the schematic.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| vout_mean (V) | 0.95 to 1.05 | 0.994 to 1.014 | 0.996 to 1.013 | 0.989 to 1.007 | met |
| vout_sigma (mV), 40 seeds at tt | at most 8 | 6.31 | | | met |
| ripple (mV) | at most 100 | 68.0 | 59.2 | 65.6 | met |
| wakeup (us), 0.65 V and 5 uA | at most 20 | 6.69 | 12.19 | 4.69 | met |
| pd_current (nA), fast only | at most 250 | | | 14.4 | met |
| iq (uA), tt at 0.75 V | at most 12 | 3.85 | | | met |
| efficiency (%), stretch, tt at 0.65 V and 5 uA | at least 25 | 37.1 | | | met |
| droop (mV), stretch | at most 50 | 17.5 | 10.7 | 29.3 | met |
| function_tt (V) | 0.95 to 1.05 | 0.998 | | | met |
| function (V) | 0.95 to 1.05 | 0.998 | 0.998 | 0.996 | met |
| startup (V) | at least 0.95 | 1.001 | 1.001 | 1.000 | met |
| model_agreement (%) | at most 10 | | | | pending, the model is not built |
| logic_bench | 0 failures | | | | pending, the bench is not built |
| logic_reset | 0 unknown outputs | | | | pending, the reset test is not built |
| flow_setup_slack (ns) | at least 0 | | | | pending, the flow script is not built |
| flow_hold_slack (ns) | at least 0 | | | | pending, the flow script is not built |
| flow_violations | 0 | | | | pending, the flow script is not built |

The project adds rows of its own for the block budgets of the architecture.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| pump_iout (uA), 0.99 V held, slow | at least 12 | | 15.4 | | met |
| fwd_bias (V) | at most 0.3 | 0.236 | 0.309 | 0.281 | pending, missed at slow |
| ring_frequency (MHz), slow | at least 25 | | 29.9 | | met |
| dead_time (%) | at most 5 | 1.44 | 3.26 | 0.75 | met |
| dead_positive (ns) | at least 0 | 0.255 | 1.094 | 0.092 | met |
| vsw_droop (mV) | at most 30 | 11.6 | 3.4 | 22.3 | met |
| stop_phase (%) | at least 90 | 95.5 | 90.5 | 98.2 | met |
| pgood_hold (drops), 0.65 V and 5 uA, four clock phases | 0 | 0 | 0 | 0 | met |
| ring_rest (V), CK after a stop | at most 0.05 | 1.1e-6 | 1.6e-6 | 9.2e-6 | met |
| plates_off (V), PH1 and PH2 in power-down | at most 0.05 | 2.0e-8 | 3.0e-9 | 2.4e-7 | met |

The pgood_hold bench starts from a charged output, and its operating point
converges only through ngspice's transient fallback, which the sign-off run
notes. In `signoff sim signoff/hoswake.toml pgood_hold --corner slow`, PGOOD rose
2.9 to 3.1 us into the run at every clock phase.

## Running

The main job simulates the wake-up of the whole macro at the typical corner
and prints its figures:

    make sim

The tests (the unit tests of the efficiency script, then `signoff run` on each
configuration in `signoff/`) are run by:

    make test

`.ci/run` installs what the tests need and calls `make test` after a clean
build. It passes with an empty HOME.

## Sign-off

`signoff` is the project's sign-off tool and must be installed to run the
tests. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Today the verdict is SIGNOFF OPEN: every item that fails is listed in
`signoff/pending`, which CI prints after the verdict, together with the parts
of the specification that are not built yet (the drawn core and its
extraction, the real-number model, the controller's bench, reset test and
flow, the planted faults, the datasheet and the crossings runs).

## Documents

- `doc/design_review.rst` holds the review table of the plan and the cases
  of its second reading.
- `doc/design_notes.rst` holds the departures from the architecture, each
  design failure with its cause and fix, and the mismatch budget.
