`timescale 1ns / 1ps
`include "hoswake_params.svh"

module logic_tb;

  // specified timing, in 4 MHz clock edges
  localparam real PERIOD = 250.0;
  localparam real FIRST_EDGE = 37.0;
  localparam int RESET_STAGES = 2;
  localparam int SYNC_STAGES = 2;
  localparam int RISE_CYCLES = 8;
  localparam int LOW_CYCLES = 4;
  localparam int RISE_LATENCY = SYNC_STAGES + RISE_CYCLES - 1;
  localparam int FALL_LATENCY = SYNC_STAGES + LOW_CYCLES - 1;

  real vin = 0.65;
  real vref = 0.3;
  real iload = 5e-6;
  real vout;
  logic en = 1'b0;
  logic clk = 1'b0;
  logic trip_model, trip, pgood;

  // directed TRIP patterns stand in for the detector while drive is high
  logic drive = 1'b0;
  logic pattern = 1'b0;

  hoswake #(`HOSWAKE_PARAMS) dut (
      .VIN  (vin),
      .VOUT (vout),
      .VREF (vref),
      .EN   (en),
      .TRIP (trip_model),
      .ILOAD(iload)
  );

  assign trip = drive ? pattern : trip_model;

  pgood_ctrl controller (
      .clk  (clk),
      .en   (en),
      .trip (trip),
      .pgood(pgood)
  );

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  int failures = 0;
  string case_name = "start";

  task automatic fail(string what, string expected, string seen);
    failures++;
    $display("FAIL %.1f ns [%s] %s: expected %s, saw %s", $realtime, case_name, what, expected,
             seen);
  endtask

  // reference from the specified timing
  // a sample is high when TRIP is high at the edge or rose since the edge before
  int edge_index = 0;
  int en_edges = 0;
  logic rose = 1'b0;
  logic [SYNC_STAGES-1:0] samples = '0;
  int low_run = 0;
  logic armed = 1'b0;
  int rise_edge = 0;
  logic expected = 1'b0;

  always @(posedge trip) rose = 1'b1;

  always @(negedge en) begin
    en_edges = 0;
    samples = '0;
    low_run = 0;
    armed = 1'b0;
    expected = 1'b0;
    #1;
    if (pgood !== 1'b0) fail("PGOOD 1 ns after EN falls", "0", $sformatf("%b", pgood));
  end

  always @(posedge clk) begin
    logic counted;
    edge_index++;

    if (en && en_edges >= RESET_STAGES) begin
      counted = samples[SYNC_STAGES-1];
      samples = {samples[SYNC_STAGES-2:0], trip | rose};
      low_run = counted ? 0 : low_run + 1;
      if (low_run == LOW_CYCLES) begin
        low_run = 0;
        armed = 1'b0;
        expected = 1'b0;
      end else if (counted && !armed) begin
        armed = 1'b1;
        rise_edge = edge_index + RISE_CYCLES - 1;
      end else if (armed && edge_index == rise_edge) begin
        expected = 1'b1;
      end
    end
    rose = 1'b0;
    if (en && en_edges < 1000) en_edges++;

    #1;
    if (pgood !== expected)
      fail($sformatf("PGOOD after edge %0d", edge_index), $sformatf("%b", expected),
           $sformatf("%b", pgood));
  end

  // PGOOD changes only on a clock edge or on EN falling
  realtime last_edge = 0.0;
  realtime last_en_fall = -1.0;
  always @(posedge clk) last_edge = $realtime;
  always @(negedge en) last_en_fall = $realtime;
  always @(pgood)
    if ($realtime != last_edge && $realtime != last_en_fall)
      fail("PGOOD change", "on a clock edge or EN fall", $sformatf("%b between edges", pgood));

  // directed checks, with edges counted from the stimulus
  // trip changes between edges, so the next edge is the first to see it
  int trip_rise_edge = 0;
  int trip_fall_edge = 0;
  int pgood_rise_edge = 0;
  int pgood_fall_edge = 0;
  int trip_last_rise_edge = 0;
  always @(posedge trip) begin
    if (trip_rise_edge == 0) trip_rise_edge = edge_index + 1;
    trip_last_rise_edge = edge_index + 1;
  end
  // a high that rose and fell between two edges still counts at the next one
  always @(negedge trip)
    trip_fall_edge = edge_index + 1 + (trip_last_rise_edge == edge_index + 1 ? 1 : 0);
  always @(posedge pgood) pgood_rise_edge = edge_index;
  always @(negedge pgood) pgood_fall_edge = edge_index;

  task automatic check_edge(string what, int expected_edge, int seen_edge);
    if (seen_edge != expected_edge)
      fail(what, $sformatf("edge %0d", expected_edge), $sformatf("edge %0d", seen_edge));
  endtask

  task automatic check_level(string what, logic level);
    if (pgood !== level) fail(what, $sformatf("PGOOD %b", level), $sformatf("PGOOD %b", pgood));
  endtask

  task automatic mid_cycle(int edges);
    repeat (edges) @(posedge clk);
    #(PERIOD / 2);
  endtask

  task automatic wait_trip_model(logic level, int limit);
    int count = 0;
    while (trip_model !== level && count < limit) begin
      mid_cycle(1);
      count++;
    end
    if (trip_model !== level) $fatal(1, "logic_tb: TRIP from the model never went %b", level);
  endtask

  // a high of 80 ns between two edges
  task automatic short_high;
    #25 pattern = 1'b1;
    #80 pattern = 1'b0;
  endtask

  initial begin
    // wake from 0 V
    case_name = "wake";
    #100 en = 1'b1;
    wait_trip_model(1'b1, 200);
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD rise after the first trip", trip_rise_edge + RISE_LATENCY, pgood_rise_edge);
    mid_cycle(40);
    check_level("regulating", 1'b1);

    // the bench takes TRIP over while the model holds it high
    wait_trip_model(1'b1, 400);
    pattern = 1'b1;
    drive = 1'b1;
    mid_cycle(2);

    // lows of one to three cycles
    for (int cycles = 1; cycles < LOW_CYCLES; cycles++) begin
      case_name = $sformatf("low of %0d", cycles);
      pattern = 1'b0;
      mid_cycle(cycles);
      pattern = 1'b1;
      mid_cycle(RISE_LATENCY + 2);
      check_level("after the low", 1'b1);
    end

    // four lows, then the next rise counts again
    case_name = "low of 4";
    pattern = 1'b0;
    trip_fall_edge = edge_index + 1;
    mid_cycle(LOW_CYCLES);
    pattern = 1'b1;
    trip_rise_edge = edge_index + 1;
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD fall", trip_fall_edge + FALL_LATENCY, pgood_fall_edge);
    check_edge("PGOOD rise after the next trip", trip_rise_edge + RISE_LATENCY, pgood_rise_edge);

    // a short high splits a run of lows
    case_name = "short high in lows";
    pattern = 1'b0;
    mid_cycle(LOW_CYCLES - 1);
    short_high();
    mid_cycle(1);
    mid_cycle(LOW_CYCLES - 1);
    pattern = 1'b1;
    mid_cycle(FALL_LATENCY + 2);
    check_level("after two runs of lows split by a short high", 1'b1);

    // a short high starts the count
    case_name = "short high counts";
    pattern = 1'b0;
    mid_cycle(LOW_CYCLES + 1);
    mid_cycle(FALL_LATENCY);
    check_level("after five lows", 1'b0);
    trip_rise_edge = edge_index + 1;
    short_high();
    mid_cycle(1);
    mid_cycle(2);
    pattern = 1'b1;
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD rise counted from the short high", trip_rise_edge + RISE_LATENCY,
               pgood_rise_edge);

    case_name = "lone short high";
    pattern = 1'b0;
    mid_cycle(LOW_CYCLES + 1);
    mid_cycle(FALL_LATENCY);
    short_high();
    mid_cycle(RISE_LATENCY + 4);
    check_level("a lone short high never raises PGOOD", 1'b0);
    pattern = 1'b1;
    mid_cycle(RISE_LATENCY + 2);
    check_level("held trip", 1'b1);
    wait_trip_model(1'b1, 400);
    drive = 1'b0;

    // EN falling clears PGOOD at once, and the count starts again
    case_name = "EN fall";
    mid_cycle(4);
    #30 en = 1'b0;
    mid_cycle(20);
    trip_rise_edge = 0;
    en = 1'b1;
    wait_trip_model(1'b1, 200);
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD rise after EN returns", trip_rise_edge + RISE_LATENCY, pgood_rise_edge);

    // EN low for 50 ns in the count
    case_name = "EN toggle";
    en = 1'b0;
    mid_cycle(8);
    en = 1'b1;
    wait_trip_model(1'b1, 200);
    mid_cycle(4);
    trip_rise_edge = 0;
    en = 1'b0;
    #50 en = 1'b1;
    mid_cycle(RISE_LATENCY - 2);
    check_level("count restarted by the EN low", 1'b0);
    wait_trip_model(1'b1, 200);
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD rise after the toggle", trip_rise_edge + RISE_LATENCY, pgood_rise_edge);

    // load steps through the model
    case_name = "load step";
    iload = 0.0;
    mid_cycle(40);
    check_level("no load", 1'b1);
    iload = 5e-6;
    mid_cycle(80);
    check_level("after the step to 5 uA", 1'b1);

    case_name = "overload";
    iload = 60e-6;
    wait_trip_model(1'b0, 40);
    mid_cycle(FALL_LATENCY + 4);
    check_edge("PGOOD fall under overload", trip_fall_edge + FALL_LATENCY, pgood_fall_edge);
    trip_rise_edge = 0;
    iload = 5e-6;
    wait_trip_model(1'b1, 200);
    mid_cycle(RISE_LATENCY + 2);
    check_edge("PGOOD rise after the overload", trip_rise_edge + RISE_LATENCY, pgood_rise_edge);
    mid_cycle(40);
    check_level("regulating again", 1'b1);

    $display("edges = %0d", edge_index);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "logic_tb: still running at 2 ms");
  end

endmodule
