`timescale 1ns / 1ps

module pgood_ctrl (
    input  logic clk,
    input  logic en,
    input  logic trip,
    output logic pgood
);

  localparam int RISE_CYCLES = 8;
  localparam int LOW_CYCLES = 4;

  logic [1:0] reset_sync;
  logic       rst_n;
  logic       trip_caught;
  logic [2:0] trip_sync;
  logic [1:0] caught_sync;
  logic       trip_seen;
  logic       armed;
  logic [3:0] rise_count;
  logic [2:0] low_count;

  // reset release
  always_ff @(posedge clk or negedge en)
    if (!en) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // a trip high shorter than a clock period must still count, so it sets
  // this flop at once and the next edge clears it only if trip is low again
  always_ff @(posedge clk or posedge trip)
    if (trip) trip_caught <= 1'b1;
    else trip_caught <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trip_sync   <= '0;
      caught_sync <= '0;
    end else begin
      trip_sync   <= {trip_sync[1:0], trip};
      caught_sync <= {caught_sync[0], trip_caught};
    end

  // a sample is high when trip was high at the edge or rose since the edge
  // before; the catch flop alone also counts a high that ended after the edge
  // before, which cut every run of lows short by one cycle
  assign trip_seen = trip_sync[1] | (caught_sync[1] & ~trip_sync[2]);

  // power-good counters
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed      <= 1'b0;
      rise_count <= '0;
      low_count  <= '0;
      pgood      <= 1'b0;
    end else begin
      low_count <= trip_seen ? '0 : low_count + 3'd1;
      if (!trip_seen && low_count == 3'(LOW_CYCLES - 1)) begin
        armed      <= 1'b0;
        rise_count <= '0;
        low_count  <= '0;
        pgood      <= 1'b0;
      end else if (trip_seen && !armed) begin
        armed      <= 1'b1;
        rise_count <= 4'd1;
      end else if (armed && !pgood) begin
        if (rise_count == 4'(RISE_CYCLES - 1)) pgood <= 1'b1;
        rise_count <= rise_count + 4'd1;
      end
    end

endmodule
