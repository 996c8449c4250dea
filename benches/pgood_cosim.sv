`timescale 1ns / 1ps

// d_cosim takes one input and one output vector: {clk, en, trip} and {pgood}
module pgood_cosim (
    input  wire [2:0] din,
    output wire [0:0] dout
);

  pgood_ctrl controller (
      .clk  (din[2]),
      .en   (din[1]),
      .trip (din[0]),
      .pgood(dout[0])
  );

endmodule
