`timescale 1ns / 1ps

module wakeup_tb;

  localparam real NS = 1e-9;

  real vin, iload, stop, seconds;
  string path;
  real vout;
  logic en;
  logic pgood;
  int file;

  hoswake_harness harness (
      .vin  (vin),
      .iload(iload),
      .en   (en),
      .vout (vout),
      .pgood(pgood)
  );

  // enable
  // the first low is nonblocking so that the controller, already waiting,
  // sees it as the falling edge that resets it
  initial begin
    en <= 1'b0;
    #100 en = 1'b1;
  end

  // settings
  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "wakeup_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "wakeup_tb: +iload=AMPERES is missing");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "wakeup_tb: +stop=SECONDS is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "wakeup_tb: +out=PATH is missing");
    if (stop <= 0.0) $fatal(1, "wakeup_tb: +stop=%g is not positive", stop);

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "wakeup_tb: cannot write %s", path);

    // one line a nanosecond, written at the end of each time step
    for (int ns = 0; ns <= $rtoi(stop / NS + 0.5); ns++) begin
      seconds = ns * NS;
      $fstrobe(file, "%.6e %.6f %0d", seconds, vout, pgood);
      #1;
    end
    $fclose(file);
    $finish;
  end

endmodule
