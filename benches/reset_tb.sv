`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 250.0;
  localparam int CYCLES = 400;
  localparam int SEED = 7;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic trip = 1'bx;
  logic pgood;

  pgood_ctrl controller (
      .clk  (clk),
      .en   (en),
      .trip (trip),
      .pgood(pgood)
  );

  int checks = 0;
  int unknown = 0;
  logic checking = 1'b0;

  task automatic check(string edge_name);
    checks++;
    if ($isunknown(pgood)) begin
      unknown++;
      $display("UNKNOWN %.1f ns: pgood is %b at a %s clock edge", $realtime, pgood, edge_name);
    end
  endtask

  // both edges, after the reset has ended
  always @(posedge clk) if (checking) #1 check("rising");
  always @(negedge clk) if (checking) #1 check("falling");

  // every input unknown at time 0, then reset, then known inputs
  int seed = SEED;
  initial begin
    #20 en = 1'b0;
    #30 trip = 1'b0;
    clk = 1'b0;
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    #40 en = 1'b1;
    checking = 1'b1;

    // random trip, with highs shorter than a period, and a few enable drops
    fork
      forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
      end
      forever begin
        #($unsigned($random(seed)) % 600 + 5);
        trip = ~trip;
      end
      forever begin
        #($unsigned($random(seed)) % 20000 + 10000);
        en = 1'b0;
        #($unsigned($random(seed)) % 400 + 10);
        en = 1'b1;
      end
    join_none

    #(CYCLES * PERIOD);
    if (checks == 0) $fatal(1, "reset_tb: no output was checked");
    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
