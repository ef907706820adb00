// logic_power: the synthesised logic with the VDDD buffers (flow/sar10_vddd.v) on the kit's
// Verilog cell models, for the Liberty power estimate (make logic-power, flow/logic_power.tcl).

// Reset, the calibration and three conversions at 1.3 MHz; the comparator's latch answers 50 ns
// after each cmp_clk rise with the bits of a fixed code a conversion, MSB first: CAL_A 0x3F4,
// within 32 of the top, so bit 4's plates swap and it stands as 0x3D4 (bit 5 flipped); CAL_B
// 0x3D2 (offset -3), then 0x15A, 0x2A5, 0x15A. Writes +vcd=FILE over one converting conversion
// after the calibration, the second, from a quarter period before its c0 for 13 periods; fails
// unless the plates stand for 0x3D4 when EQ closes and every EOC carries code + 3.

`timescale 1ns / 1ps

module logic_power;

  localparam real TCLK = 1.0e9 / 1.3e6;  // ns

  function automatic logic [9:0] code(input int m);
    case (m)
      0:       return 10'h3F4;
      1:       return 10'h3D2;
      2, 4:    return 10'h15A;
      3:       return 10'h2A5;
      default: return 10'h000;
    endcase
  endfunction

  logic       clk, rst_n = 1'b0, cmpp = 1'b0, cmpn = 1'b0;
  logic       trk, eq, cmpclk, eoc;
  logic [8:0] dp, dn;
  logic [9:0] d;
  logic       mark = 1'b0;   // its toggle closes the record at the window's end

  sar10_vddd u_dut (.CLK(clk), .RST_N(rst_n), .cmpp(cmpp), .cmpn(cmpn), .trk(trk), .eq(eq),
                    .cmpclk(cmpclk), .dp(dp), .dn(dn), .D(d), .EOC(eoc));

  sar10_clock #(.TCLK(TCLK)) u_clk (.clk(clk));

  // ---- comparator latch -----------------------------------------------------------------
  int conv = 0, dbit = 0;   // conversion and decision since the reset's release

  always @(posedge cmpclk)
    if (rst_n) begin
      logic b;
      b = code(conv) >> (9 - dbit);
      if (++dbit == 10) begin
        dbit = 0;
        conv++;
      end
      #50 {cmpp, cmpn} = {b, ~b};
    end

  // ---- codes ----------------------------------------------------------------------------
  // CAL_A's plates after the swap at its c11's falling edge, where EQ closes
  localparam logic [9:0] CAL_A_FLIPPED = 10'h3D4;
  int eqs = 0;

  always @(posedge eq) begin
    #(0.25 * TCLK);
    if (dp !== CAL_A_FLIPPED[9:1] || dn !== ~CAL_A_FLIPPED[9:1])
      $fatal(1, "logic_power: EQ at %.1f ns: dp %b, dn %b, not CAL_A's %0d", $realtime, dp, dn,
             CAL_A_FLIPPED);
    eqs++;
  end

  int eocs = 0;

  always @(posedge eoc) begin
    #1;
    if (d !== code(2 + eocs) + 10'd3)
      $fatal(1, "logic_power: EOC %0d at %.1f ns: D = %b, not %0d", eocs, $realtime, d, code(2 + eocs) + 3);
    eocs++;
  end

  // ---- sequence -------------------------------------------------------------------------
  string vcd;
  int    trk_rises = 0;

  always @(posedge trk) trk_rises++;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "logic_power: no +vcd=FILE");
    #3000 rst_n = 1'b1;
    wait (trk_rises == 2);          // c0 of the first converting conversion
    #(12.75 * TCLK);                // a quarter period before the second's c0
    $dumpfile(vcd);
    $dumpvars(0, u_dut, mark);
    #(13.0 * TCLK);
    mark = 1'b1;
    #0.001;                         // the record ends here: no other event in this picosecond
    if (eocs != 2) $fatal(1, "logic_power: %0d EOC, not 2", eocs);
    if (eqs != 1) $fatal(1, "logic_power: %0d EQ, not 1", eqs);
    $display("logic_power: window %.3f to %.3f ns, CAL_A's swap and %0d EOC checked",
             $realtime - 0.001 - 13.0 * TCLK, $realtime - 0.001, eocs);
    $finish;
  end

  initial begin
    #(80.0 * TCLK);
    $fatal(1, "logic_power: did not end by %.1f ns", $realtime);
  end

endmodule
