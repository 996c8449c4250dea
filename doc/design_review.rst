Hoswake design review
=====================

The plan was reviewed against the specification before design work began,
and a second reading of the plan found two more cases. Each finding is listed
with its failing case, the fix in this design, the bench or run that shows it
and the figure that run gives today. Figures come from the schematic, from
the CI run named in the README unless the table says otherwise.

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
     - 15.4 uA at 0.99 V held, slow; wake-up 12.2 us at slow
   * - R2
     - Buffers sized for slow edges leak 0.25 to 1 uA at ff, 85 C and 0.9 V
       in power-down.
     - serious
     - PMOS header on VSW whose gate ENB comes from a VCTL inverter, 0.42 V
       beyond cut-off at fast; NMOS on ENB hold PH1 and PH2 low.
     - powerdown bench at fast, row pd_current
     - 14.4 nA from VIN, 19.3 nA from VCTL, plates at 0.24 uV
   * - R3
     - A line through the open-circuit voltage and the short-circuit slope
       misses the pump current near 1 V.
     - serious
     - The pump bench prints the current at 0.5, 0.8 and 0.99 V held, for a
       line through the first and last.
     - pump bench; the model bench is not built yet and is listed
     - 55.1, 54.7 and 53.3 uA at tt
   * - R4
     - Ripple at slow and 0.9 V, where the bias resistor is high and the
       divider lags.
     - serious
     - Bias set at slow, a 7 x 7 um lead capacitor across the upper leg, and
       ripple judged at both input ends of every corner.
     - detector bench (delay_ns), row ripple
     - delay 41 ns at tt; ripple 59.2 mV at slow and 65.6 mV at fast, both
       at 0.9 V and 5 uA
   * - R5
     - Comparator loads of 10 um2 bring the level sigma near 7.4 mV.
     - serious
     - NMOS loads of 6.3 x 6.3 um (40 um2), pair of 10 x 2 um.
     - row vout_sigma, 40 seeds of the detector bench at tt
     - 6.31 mV
   * - R6
     - PMOS wells on VOUT are forward-biased while VOUT starts from 0 V.
     - serious
     - Each well is tied to the higher of its plate and VOUT by cross-coupled
       PMOS, with a third PMOS on the opposite plate and a 6 x 6 um coupling
       capacitor from the plate.
     - pump bench, row fwd_bias
     - 0.309 V at slow, listed as unmet; 0.236 V at tt, 0.281 V at fast
   * - R7
     - NAND gates fed only by CK hold one phase high while CK rests low.
     - minor
     - RUN enters the P1 gate and TAP, which rests low, enters the P2 gate.
     - nonoverlap bench (p1_rest_v, p2_rest_v); powerdown (ph_max_v)
     - both phases under 1 uV at rest at tt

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
     - no drop at any corner or phase
   * - 2
     - With RUN in both NAND gates, a stop request in the CK-low half ends P2
       at once, and a restart with CK low starts a runt P2.
     - P2 is gated by TAP, a copy of the CK path without RUN, which stays high
       until the CK-low half has ended and rests low.
     - nonoverlap bench, 20 stops spread across the period, row stop_phase
     - shortest phase 95.5 % of half the period at tt
