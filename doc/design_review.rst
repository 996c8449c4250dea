Hoswake design review
=====================

The plan was reviewed against the specification before design work began,
a second reading of the plan found two more cases, a review of the first
transistor-level cut found five more, a review of the drawn core found
three, a review of the finished specification found five, and a review of
the cold-start plan found five more (C1 to C5). One more row (V1) comes from
reading the regulation figures. Each finding is listed with its failing
case, the fix in this design, the bench or run that shows it and a figure
from that bench. The figures of C1 to C5, R2 and G3 come from the CI run
named in the README (ed867da), with the core extracted. The other rows give
the figure of the CI run that was current when the row was last edited,
unless the table names another; they were not refreshed from the README's
run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 27 18 20

   * - #
     - failing case
     - severity
     - fix in this design
     - shown by
     - figure today
   * - R1
     - At slow and 0.65 V, minimum-length NMOS switches have less gate drive
       than threshold, and the PMOS switches stop once their plate falls to
       VIN plus a threshold, so the pump gave 4 to 10 uA at 0.99 V held.
     - serious
     - Switches of L = 0.5 um (NMOS 6 x 2 um, PMOS 6 x 4 um), two 1.94 pF
       flying capacitors and a ring of at least 25 MHz at slow.
     - pump bench, row pump_iout; wakeup at slow
     - 13.2 uA at 0.99 V held, slow; wake-up 10.9 us at slow
   * - R2
     - Buffers sized for slow edges leak 0.25 to 1 uA at ff, 85 C and 0.9 V
       in power-down.
     - serious
     - PMOS header on VSW whose gate ENB comes from a VCTL inverter, 0.42 V
       beyond cut-off at fast; NMOS on ENB hold PH1 and PH2 low.
     - powerdown bench at fast, row pd_current
     - 192 nA from VIN at fast, about 65 nA of it in the starter (design
       notes, Starter in power-down); 14.9 nA from VCTL; plates at 2.0 uV
   * - R3
     - A line through the open-circuit voltage and the short-circuit slope
       misses the pump current near 1 V.
     - serious
     - The pump bench prints the current at 0.5, 0.8 and 0.99 V held and the
       unloaded output, and the model's pump takes the form of F5.
     - pump and model benches, rows pump_model and model_agreement
     - see F5
   * - R4
     - Ripple at slow and 0.9 V, where the bias resistor is high and the
       divider lags.
     - serious
     - Bias set at slow, a 7 x 7 um lead capacitor across the upper leg, and
       ripple judged at both input ends of every corner.
     - detector bench (delay_ns), row ripple
     - delay 45.5 ns at tt; ripple 80.3 mV at slow and 87.0 mV at fast,
       both at 0.9 V and 5 uA
   * - R5
     - Comparator loads of 10 um2 bring the level sigma near 7.4 mV.
     - serious
     - NMOS loads of 6.3 x 6.3 um (40 um2), pair of 10 x 2 um.
     - row vout_sigma, 40 seeds of the detector bench at tt
     - 6.18 mV, extracted core, from ``signoff run signoff/core.toml``
   * - R6
     - PMOS wells on VOUT are forward-biased while VOUT starts from 0 V.
     - serious
     - Each well is tied to the higher of its plate and VOUT by cross-coupled
       PMOS, with a third PMOS on the opposite plate and a coupling
       capacitor from the plate, 4 x 4 um since the fourth vox attempt.
     - pump bench, row fwd_bias
     - 0.245, 0.253 and 0.250 V at tt, slow and fast; met
   * - R7
     - NAND gates fed only by CK hold one phase high while CK rests low.
     - minor
     - RUN enters the P1 gate and TAP, which rests low, enters the P2 gate.
       Since the fourth vox attempt RUNB holds P2 high at rest on purpose,
       and P1 rests low.
     - nonoverlap bench (p1_rest_v, p2_rest_v); powerdown (ph_max_v)
     - P1 0.17 uV at rest at tt, P2 at VSW; both plate drives under
       1.8 uV in power-down at fast

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 20 20

   * - case
     - failing case
     - fix in this design
     - shown by
     - figure today
   * - 1
     - At slow, 0.65 V and 5 uA, TRIP is high for about 0.21 us per burst,
       less than the 0.25 us clock period, so four samples in a row can all
       read low and PGOOD drops while VOUT is in regulation.
     - A TRIP high sets a flop at once, ahead of the synchroniser, and only a
       clock edge with TRIP low clears it, so a cycle counts as low only if
       TRIP stayed low throughout.
     - pgood_hold bench, row pgood_hold, at four clock phases a quarter
       period apart. A run at slow with the catch flop taken out also gave
       no drop, because the overshoot above the upper trip keeps each TRIP
       high longer than a clock period in this design.
     - no drop for any of the four controllers at any corner; through the
       detector's start hold the ring waits and TRIP stays low (G1, H1)
   * - 2
     - With RUN in both NAND gates, a stop request in the CK-low half ends P2
       at once, and a restart with CK low starts a runt P2.
     - P2 is gated by TAP, a copy of the CK path without RUN, which stays high
       until the CK-low half has ended and rests low. Since the fourth vox
       attempt RUNB then holds P2 high through the rest.
     - nonoverlap bench, 20 stops spread across the period, row stop_phase
     - shortest phase 95.4 % of half the period at tt

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 27 18 20

   * - #
     - failing case
     - severity
     - fix in this design
     - shown by
     - figure today
   * - F1
     - While VOUT starts from 0 V at fast, the selection PMOS gated by VOUT
       saw 1.45 V from gate to source and 1.38 V from gate to bulk, over the
       1.32 V rating.
     - serious
     - A clamp PMOS from each top plate to VOUT holds the first plate edges
       near 1 V of VOUT, and 16 x 4 um transfer switches keep the running
       high plate within 1.32 V of the substrate. The well coupling
       capacitor went to 8 x 8 um on the extracted core, for the fwd_bias
       row. The first plate edge after rest, at each burst start, still
       overshoots. The fourth attempt tames it: phase 2 rests high, so a
       burst starts with a falling plate; VSW rises in 0.1 to 0.3 us after
       EN; the plate drivers' last PMOS is 10 um, so a rested plate rises
       slowly enough; the well coupling is 4 x 4 um. The pump deck adds a
       burst start after 0.2 us of rest (design notes, First plate edge
       after rest).
     - pump bench, rows vox and fwd_bias
     - vox 1.237, 1.225 and 1.262 V at tt, slow and fast, met; fwd_bias 0.245, 0.253 and 0.250 V at tt, slow and fast, met
   * - F2
     - No bench changed mode: EN falling within a burst, and VIN ramping from
       0 V with EN high.
     - serious
     - No circuit change was needed. The modes bench runs both cases.
     - modes bench, rows modes_plates, modes_rewake and modes_ramp
     - plates at most 25.0 mV while EN is low (slow, 100 ns after EN
       fell); re-wake 1.71 to 3.89 us; 0.994 to 0.999 V after the ramp
   * - F3
     - The ring and nonoverlap benches drove EN from 1.2 V at every corner.
     - minor
     - EN comes from {vctl}.
     - ring and nonoverlap benches
     - ring 29.9 MHz at slow; dead time 0.75 to 3.25 %
   * - F4
     - Bursts draw 0.8 to 1.25 mA from VIN, and no document names the input
       capacitor that a harvester's impedance needs.
     - minor
     - Rule: the datasheet states the input capacitance for a given VIN
       droop, with a run of the regulation deck at a high source impedance
       and that capacitor.
     - ``make input-capacitor`` (bench input_capacitor of
       ``datasheet/hoswake.toml``), outside CI
     - 1 nF keeps VIN within 19.6 mV at slow, 0.9 V and 5 uA behind
       1 kOhm, and within 19.1 mV behind 10 kOhm (commit af1b84b)
   * - F5
     - The pump is a saturated-switch current source, so Voc and Rout from
       two held points are not physical.
     - serious
     - The model's pump is a saturation current, the mean of the holds at
       0.5 and 0.8 V, and a resistive knee from the unloaded output (a pass
       of the pump bench without the output capacitor) through the hold at
       0.99 V.
     - model bench, rows pump_model and model_agreement
     - pump at 0.8 V within 4.5 to 8.2 %; model wake-up within 0.05 to
       4.5 % of the transistors'
   * - G1
     - After EN rises on a charged output, the detector reports a regulated
       output until its bias settles: 754 to 1763 ns with the output held at
       0.90 V, and one PGOOD drop at slow in pgood_hold.
     - serious
     - Divider switch at the top, so the divider rests at 0 V; comparator
       rail switched by a PMOS on ENB, so the bias starts from 0 V; a start
       hold on OUT3 while the stages come up, now released by READY (H1).
       Redrawn in the core.
     - detector bench, row det_false_high; row pgood_hold
     - det_false_high 0 ns at every corner; pgood_hold no drop for any of
       its four controllers at any corner
   * - G2
     - `.ci/run` installed pytest with pip into the first python3 on PATH,
       which a distribution's Python refuses.
     - minor
     - pytest and numpy come from the distribution's packages, and the unit
       tests run on /usr/bin/python3.
     - `.ci/run` on a clean clone with an empty HOME and PATH reduced to the
       system directories
     - the CI run that the README names, with HOME empty and PATH
       /usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin: 88
       unit tests passed
   * - G3
     - Power-down input current at fast rose from 14.4 to 127 nA with the
       start-up clamps.
     - minor
     - Not mended. Without the clamps the powerdown bench gave 33.9 nA on
       the schematic, but the start from an empty output then forward-biased
       the wells by up to 0.37 V, since the wells float until the plates pass
       a threshold, and plates held at a defined level in power-down were not
       built.
     - powerdown bench at fast, row pd_current
     - 192 nA at fast with the starter in place, met
   * - H1
     - EN rising on a charged output pumped blind through the detector's
       start hold: 1.267 V at fast and 0.9 V, 1.141 V at tt after EN was low
       for 2 us at 5 uA.
     - serious
     - The detector has a second output, STOP, for the ring. Above the
       lockout it is high until READY, T squared by two inverters, and after
       READY it equals DET. The hold ramp runs from the EN rail, and the lead
       split lets the tap settle within 1 % before READY. Redrawn in the
       core.
     - enable bench, row vout_peak_enable; detector_start bench, row
       det_false_high; row pgood_hold
     - vout_peak_enable 1.067, 1.057 and 1.064 V at tt, slow and fast
       (limit 1.10 V); det_false_high 0 ns; pgood_hold no drop
   * - H2
     - CI took 115 of its 120 minutes on 2 cores, 221 to 237 CPU-minutes.
     - serious
     - Runs with the controller end 2.5 or 3 us after PGOOD rises, at
       trtol 7; charged-output runs start from power-down at 10 ns; the
       regulation window starts at 3 us, the droop step at 5 us and the
       modes ramp ends once settled; decks save only what they measure; the
       pump deck skips its start from an empty output in the model bench;
       KLU solves the macro's decks.
     - `time .ci/run` on a clean clone
     - 117.5 CPU-minutes (user 116.6, system 0.9) and 17.6 minutes on 8
       cores
   * - H3
     - The model rose 0.486 V at fast after an enable on a charged output,
       against 0.333 V on the transistors.
     - minor
     - The model's ring takes STOP, held above the lockout for the hold
       time after EN.
     - model bench, row peak_model
     - peak_model 31.4, 46.9 and 15.8 mV at tt, slow and fast since the
       fourth vox attempt; missed at tt and slow and listed (design notes,
       Real-number model)
   * - H4
     - The flow script fixed FLOW_HOME, the input-capacitor target typed in
       its burst currents, the model bench typed in the lockout and the
       README gave its results late.
     - minor
     - FLOW_HOME only as a default; the input-capacitor deck measures its
       mean input current behind 10 Ohm first; the model bench takes
       lockout_v from the detector bench; the README opens with the design
       and its results.
     - `make input-capacitor`; model bench
     - lockout_v 0.646, 0.653 and 0.625 V at tt, slow and fast; the
       input-capacitor deck measured 18.4 uA at fast and 15.7 uA at slow
       (outside CI)
   * - H5
     - The datasheet rated the thin oxide by a figure that no kit file
       states.
     - minor
     - The datasheet cites the kit's model cards (1.6 V on VGS to VSB) and
       states the 1.32 V that the design holds itself to. The fourth attempt
       on vox met the row (F1).
     - datasheet; row vox
     - vox 1.237, 1.225 and 1.262 V at tt, slow and fast, met
   * - V1
     - The level shifter drew 5.32 uA from VCTL at fast, 0.65 V and 5 uA,
       against a 200 nA budget, from its output inverter left half on while
       a 50 um load slowly lifted SHIFT.
     - minor
     - The load is gated by DET (0.15 x 2 um).
     - regulation bench (ictl_ua), detector bench (ls_ictl_na)
     - VCTL current in regulation 8 to 249 nA; level shifter with DET high
       0.008 to 37.8 nA

The pump at the ss, 0 C, 0.65 V crossing with bcs passives gave 10.7 uA
against its 12 uA budget. The flying capacitors are now 38 x 38 um (2.17 pF,
the plan allows 2.5 pF), and
``signoff sim crossings/hoswake.toml pump --corner ss_cold_bcs`` with the
core extracted gave 13.3 uA. The detector's 2.14 uA at fast, over the
plan's 2 uA, is left as it is, for the reason that the design notes give.

Review of the cold-start plan
-----------------------------

The plan's section on a cold start below 0.65 V was reviewed before design
work on it began. Each finding came with its failing case, and the plan was
changed for each. Figures come from the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 27 18 20

   * - #
     - failing case
     - severity
     - fix in this design
     - shown by
     - figure today
   * - C1
     - EN rises with VOUT at 0 V and VIN at 0.9 V. A monitor supplied from
       VOUT cannot drive the starter's stop high, so the starter runs and its
       second stage heads for 2.7 V over an empty output.
     - serious
     - The monitor runs from VSW. LOWIN is active high and held low through
       the monitor's start by WAIT, so its unpowered state keeps the starter
       off. VSW is discharged in power-down, so the monitor cannot call the
       starter on a decaying rail.
     - vinmon bench, row vinmon_start_low (start at 0.9 V and the power-down
       after it); wakeup bench at 0.65 and 0.9 V, rows starter_idle and
       starter_idle_high
     - LOWIN at most 12 mV through the start and power-down at 0.9 V; starter_idle 0.975 to 1.02 V at 0.65 V and 1.06 to 1.07 V at 0.9 V (the second stage's tops follow the output while the starter rests), met
   * - C2
     - Start at ss, 0 C, 0.50 V and 1 uA. The doubler's transfer PMOS has
       88 mV of drive and gives about 2 uA, short of the 3.6 uA drawn once
       the detector and a VOUT-supplied monitor release near 0.7 V, so VOUT
       stalls.
     - serious
     - The monitor decides from VSW within microseconds (hold 1.3 to 4.1 us
       at 0.50 V), so the starter and not the doubler lifts the output
       from 0 V.
     - wakeup deck at 0.50 V and 1 uA, row cold_wake_us
     - cold wake 7.44, 19.7 and 4.94 us at tt, slow and fast, met
   * - C3
     - Regulation by the starter at slow and 0.50 V. 4 uA less 3.6 uA of load,
       detector and monitor leaves 0.4 uA, a burst lasts 2.5 to 3.8 us and
       PGOOD drops in each. With a gate swing of VIN even 4 uA is out of
       reach.
     - serious
     - The starter gives at least 6.6 uA at 0.99 V held at slow (booster on
       the charge switches, transfer gates from 0 V to twice VIN, 4.1 pF
       flying capacitors, 48 um header).
     - starter bench, row starter_iout; cold_regulation bench, rows
       cold_pgood_drops, cold_vout_mean_v and cold_ripple_mv
     - starter 8.30 uA at slow, 0.50 V; no PGOOD drop, mean 0.998 to 1.01 V, ripple at most 43.2 mV, met
   * - C4
     - EN rises on a charged output. With one detector output, the monitor
       and the level shifter cannot see a hold that stops the ring with TRIP
       low.
     - serious
     - The detector has STOP and DET, and both rings take STOP.
     - enable bench, row vout_peak_enable; detector_start bench, row
       det_false_high
     - vout_peak_enable and det_false_high met (README)
   * - C5
     - The cold wake at three corners with the controller in d_cosim, beside
       237 CPU-minutes, is far past 120 minutes on 2 cores.
     - serious
     - A CPU budget per stage (130, 160 and 180 CPU-minutes), a starter
       strong enough that the slow cold wake ends in tens of microseconds,
       2 and 1 ns step limits on the cold-start decks, and the long sweeps
       as make targets (``make cold-sweep``).
     - the CI run that the README names
     - 349.6 CPU-minutes against 160, not met (223.7 in the run of a912eaf;
       the machine ran slower, see the design notes, CI time)
