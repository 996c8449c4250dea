`timescale 1ns / 1ps

// four controllers on one TRIP, each clocked a quarter period later:
// {clk[3:0], en, trip} in and {pgood[3:0]} out
module pgood_phases (
    input  wire [5:0] din,
    output wire [3:0] dout
);

  for (genvar phase = 0; phase < 4; phase++) begin : controllers
    pgood_ctrl controller (
        .clk  (din[2+phase]),
        .en   (din[1]),
        .trip (din[0]),
        .pgood(dout[phase])
    );
  end

endmodule
