`timescale 1ns / 1ps

module record_tb;

  localparam real NS = 1e-9;
  localparam int STOP_NS = 1_000_000;
  localparam int SAMPLE_NS = 10;

  real vin, seconds;
  real iload = 0.0;
  real vout;
  logic en;
  logic pgood;
  string path;
  int file;

  hoswake_harness harness (
      .vin  (vin),
      .iload(iload),
      .en   (en),
      .vout (vout),
      .pgood(pgood)
  );

  // enable and load schedule
  // the first low is nonblocking so that the controller, already waiting,
  // sees it as the falling edge that resets it
  initial begin
    en <= 1'b0;
    #1_000 en = 1'b1;
    #149_000 iload = 5e-6;
    #250_000 iload = 1e-6;
    #200_000 en = 1'b0;
    #40_000 en = 1'b1;
    #210_000 iload = 0.0;
  end

  // settings and samples
  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "record_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "record_tb: +out=PATH is missing");

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "record_tb: cannot write %s", path);
    $fdisplay(file, "time vout iload en pgood");

    for (int ns = 0; ns <= STOP_NS; ns += SAMPLE_NS) begin
      seconds = ns * NS;
      $fstrobe(file, "%.8e %.6f %.3e %0d %0d", seconds, vout, iload, en, pgood);
      #(SAMPLE_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
