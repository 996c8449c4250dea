`timescale 1ns / 1ps
`include "hoswake_params.svh"

module hoswake_harness (
    input  var real vin,
    input  var real iload,
    input  logic    en,
    output real     vout,
    output logic    pgood
);

  real  vref = 0.3;
  logic clk = 1'b0;
  logic trip;

  hoswake #(`HOSWAKE_PARAMS) dut (
      .VIN  (vin),
      .VOUT (vout),
      .VREF (vref),
      .EN   (en),
      .TRIP (trip),
      .ILOAD(iload)
  );

  pgood_ctrl controller (
      .clk  (clk),
      .en   (en),
      .trip (trip),
      .pgood(pgood)
  );

  // 4 MHz control clock
  initial begin
    #37;
    forever begin
      clk = 1'b1;
      #125 clk = 1'b0;
      #125;
    end
  end

endmodule
