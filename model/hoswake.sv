`timescale 1ns / 1ps

module hoswake #(
    // ring oscillator
    parameter real F_OSC_LO = 41343830,
    parameter real F_OSC_HI = 78556530,

    // doubler
    parameter real ISAT_LO = 3.723279e-05,
    parameter real ISAT_HI = 0.0001383962,
    parameter real VOC_LO = 1.134391,
    parameter real VOC_HI = 1.556192,
    parameter real ROUT_LO = 5330.44545957,
    parameter real ROUT_HI = 4411.85935772,

    // detector
    parameter real IQ_LO = 1.233285e-06,
    parameter real IQ_HI = 1.233285e-06,
    parameter real V_TRIP_LO = 1.001297,
    parameter real V_TRIP_HI = 1.001297,
    parameter real V_HYST_LO = 0.0125653,
    parameter real V_HYST_HI = 0.0125653,
    parameter real DELAY_RISE_LO = 4.553e-08,
    parameter real DELAY_RISE_HI = 4.553e-08,
    parameter real DELAY_FALL_LO = 1.2415e-07,
    parameter real DELAY_FALL_HI = 1.2415e-07,
    parameter real T_START_LO = 8.20091e-07,
    parameter real T_START_HI = 8.20091e-07,
    parameter real T_HOLD_LO = 6.88756e-07,
    parameter real T_HOLD_HI = 6.88756e-07,
    parameter real T_SOFT_LO = 2.502996e-07,
    parameter real T_SOFT_HI = 1.731499e-07,
    parameter real V_LOCKOUT = 0.6462882,

    // output
    parameter real C_OUT = 1.000475e-10,
    parameter real T_STEP = 1e-9
) (
    input  var real VIN,
    output real     VOUT,
    input  var real VREF,
    input  logic    EN,
    output logic    TRIP,
    input  var real ILOAD
);

  localparam real NS = 1e-9;
  localparam real VIN_LO = 0.65;
  localparam real VIN_HI = 0.9;
  localparam real VREF_NOMINAL = 0.3;

  real f_osc, isat, voc, rout, iq;
  real v_trip, v_hyst, delay_rise_ns, delay_fall_ns, t_start_ns, t_hold_ns, t_soft_ns;
  real i_pump = 0.0;
  real i_drain = 0.0;
  realtime t_update = 0.0;
  logic above = 1'b0;
  logic above_late, started, ready, det, stop, powered;

  function automatic real at_vin(real lo, real hi);
    real share;
    share = (VIN - VIN_LO) / (VIN_HI - VIN_LO);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return lo + share * (hi - lo);
  endfunction

  // parameters at the present input
  // the block runs once before its first wait, so an input set at time zero is never missed
  always begin
    f_osc = at_vin(F_OSC_LO, F_OSC_HI);
    isat = at_vin(ISAT_LO, ISAT_HI);
    voc = at_vin(VOC_LO, VOC_HI);
    rout = at_vin(ROUT_LO, ROUT_HI);
    iq = at_vin(IQ_LO, IQ_HI);
    v_trip = at_vin(V_TRIP_LO, V_TRIP_HI);
    v_hyst = at_vin(V_HYST_LO, V_HYST_HI);
    delay_rise_ns = at_vin(DELAY_RISE_LO, DELAY_RISE_HI) / NS;
    delay_fall_ns = at_vin(DELAY_FALL_LO, DELAY_FALL_HI) / NS;
    t_start_ns = at_vin(T_START_LO, T_START_HI) / NS;
    t_hold_ns = at_vin(T_HOLD_LO, T_HOLD_HI) / NS;
    t_soft_ns = at_vin(T_SOFT_LO, T_SOFT_HI) / NS;
    @(VIN);
  end

  // pump current into the output
  function automatic real pump_current(real v);
    real current;
    current = (voc - v) / rout;
    if (current > isat) current = isat;
    if (current < 0.0) current = 0.0;
    return current;
  endfunction

  // output capacitor
  // an ideal load would pull the output below ground in power-down, where the
  // substrate junctions clamp it, so VOUT is floored at 0 V
  task automatic integrate;
    VOUT = VOUT + (i_pump - i_drain) * ($realtime - t_update) * NS / C_OUT;
    if (VOUT < 0.0) VOUT = 0.0;
    t_update = $realtime;
  endtask

  always #(T_STEP / NS) integrate();

  always begin
    integrate();
    i_drain = ILOAD + (EN === 1'b1 ? iq : 0.0);
    @(ILOAD, EN, iq);
  end

  // clock chain supply, up once the soft start has lifted VSW halfway
  assign #(t_soft_ns, 0.0) powered = EN;

  // ring and doubler, a whole phase at a time
  // STOP rises in the same step as EN above the lockout, so the ring looks
  // again once that step has settled instead of starting a phase on the race
  always begin
    wait (powered && !stop);
    #0;
    if (powered && !stop) begin
      integrate();
      i_pump = pump_current(VOUT);
      #(0.5 / f_osc / NS);
      integrate();
      i_pump = 0.0;
    end
  end

  // comparator with hysteresis, its trip scaled by VREF through the divider
  always begin
    if (EN !== 1'b1) above = 1'b0;
    else if (VOUT > v_trip * VREF / VREF_NOMINAL) above = 1'b1;
    else if (VOUT < v_trip * VREF / VREF_NOMINAL - v_hyst) above = 1'b0;
    @(VOUT, VREF, EN, v_trip, v_hyst);
  end

  // detector output
  assign #(delay_rise_ns, delay_fall_ns) above_late = above;
  assign #(t_start_ns, 0.0) started = EN;
  assign det = EN && started && VOUT >= V_LOCKOUT && above_late;
  assign TRIP = det;

  // ring stop, held above the lockout until the hold has run from EN, then
  // the comparator's. DET waits longer for its start time, as OUT3 must fall
  // before DET can rise, but the ring is not held for that
  assign #(t_hold_ns, 0.0) ready = EN;
  assign stop = EN && VOUT >= V_LOCKOUT && (ready !== 1'b1 || above_late);

endmodule
