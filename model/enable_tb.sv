`timescale 1ns / 1ps

module enable_tb;

  localparam real NS = 1e-9;
  localparam real PEAK_NS = 3000;

  real vin, iload, seconds;
  real load = 0.0;
  real t_low_ns, t_high_ns;
  int charged;
  string path;
  real vout;
  logic en;
  logic pgood;
  int file;

  hoswake_harness harness (
      .vin  (vin),
      .iload(load),
      .en   (en),
      .vout (vout),
      .pgood(pgood)
  );

  initial begin
    if (!$value$plusargs("charged=%d", charged)) $fatal(1, "enable_tb: +charged=0|1 is missing");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "enable_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "enable_tb: +iload=AMPERES is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "enable_tb: +out=PATH is missing");
    if (charged != 0 && charged != 1) $fatal(1, "enable_tb: +charged=%0d is not 0 or 1", charged);

    // schedule and starting output of benches/enable.spice
    t_low_ns = 50 + 1950 * charged;
    t_high_ns = 100 + 3900 * charged;
    harness.dut.VOUT = 0.55 + 0.45 * charged;
    load = charged ? 5e-6 : iload;

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "enable_tb: cannot write %s", path);

    // the first level is nonblocking so that the controller, already waiting,
    // sees a low EN as the falling edge that resets it
    en <= 1'b0;
    fork
      begin
        #10.5 en = charged[0];
        #(t_low_ns - 10) en = 1'b0;
        #(t_high_ns - t_low_ns) en = 1'b1;
        load = iload;
      end
      for (int ns = 0; ns <= $rtoi(t_high_ns + PEAK_NS); ns++) begin
        seconds = ns * NS;
        $fstrobe(file, "%.6e %.6f %0d", seconds, vout, en);
        #1;
      end
    join
    $fclose(file);
    $finish;
  end

endmodule
