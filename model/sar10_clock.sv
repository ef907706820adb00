// sar10_clock: the benches' conversion clock, 1.3 MHz; edges on an absolute grid (rising at
// (j + 1/2) TCLK), so that no rounding accumulates over long records.

`timescale 1ns / 1ps

module sar10_clock #(
    parameter real TCLK = 1.0e9 / 1.3e6  // ns
) (
    output logic clk
);

  longint edges = 1;

  initial begin
    clk = 1'b0;
    forever begin
      #(edges * TCLK / 2 - $realtime);
      clk = ~clk;
      edges++;
    end
  end

endmodule
