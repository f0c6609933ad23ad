`timescale 1ns / 1ps

// Range sequencer of the switched-capacitor filter.
// The range pin passes a two-flop synchroniser on the filter clock, and its output drives the
// bias and prefilter, so the range lines only move on a clock edge. A counter restarted by reset
// or by a range change raises ready SETTLE_CLOCKS clocks later, and ready drops without waiting
// for the clock as soon as the pin and the synchronised range differ. Reset is asserted at once
// and released through two flops, so a release while the clock runs is safe.
module sequencer #(
  parameter int SETTLE_CLOCKS = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic range_pin,
  output logic range,
  output logic range_b,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS + 1);

  logic [1:0] reset_sync;
  logic reset_n;
  logic range_meta;
  logic [COUNT_BITS-1:0] count;
  logic settled;

  // reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // range synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      range_meta <= 1'b0;
      range <= 1'b0;
    end else begin
      range_meta <= range_pin;
      range <= range_meta;
    end
  end

  assign range_b = ~range;

  // settle counter
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      count <= '0;
    else if (range_meta != range)
      count <= '0;
    else if (!settled)
      count <= count + 1'b1;
  end

  assign settled = count == COUNT_BITS'(SETTLE_CLOCKS);
  assign ready = settled && (range_pin == range);

endmodule
