// logic_reset: sar_logic alone from unknown state and inputs; every output bit checked from reset on.

// The clock runs from time 0; RST_N and the comparator's outputs are X. Reset is asserted at
// 2.3 periods and released 4.3 periods later; after CAL_A, CAL_B and three converting
// conversions it is asserted again in c6 of the next for 2.4 periods, and five more conversions run. The
// comparator's latch is X again at each assertion and until its first decision after a
// release; its decisions are pseudo-random. Every output bit (32) is read 1 ps after each clock
// edge and a quarter period after it, and 1 ps after each assertion.
//   unknown_outputs  X or Z output bits over all those reads
//   trk_high         reads with trk high, and rises of trk, from each assertion through the
//                    first whole clock cycle after its release

`timescale 1ns / 1ps

module logic_reset;

  localparam real TCLK = 1.0e9 / 1.3e6;  // ns
  localparam real TDEC = 50.0;           // ns, the latch after cmp_clk's rise

  logic       clk, rst_n, cmp_p, cmp_n;
  logic       trk, eq, cmp_clk, eoc;
  logic [8:0] dp, dn;
  logic [9:0] dout;

  sar_logic u_dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp_p  (cmp_p),
      .cmp_n  (cmp_n),
      .trk    (trk),
      .eq     (eq),
      .cmp_clk(cmp_clk),
      .dp     (dp),
      .dn     (dn),
      .dout   (dout),
      .eoc    (eoc)
  );

  // ---- clock on an absolute grid: rising edges at (j + 1/2) TCLK ------------------------
  sar10_clock #(.TCLK(TCLK)) u_clk (.clk(clk));

  // ---- comparator stand-in: an SR latch, X until its first decision ------------------------
  logic [15:0] lfsr = 16'hace1;

  always @(posedge cmp_clk)
    if (rst_n === 1'b1) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      #(TDEC);
      if (rst_n === 1'b1) {cmp_p, cmp_n} = {lfsr[0], ~lfsr[0]};
    end

  // ---- reads --------------------------------------------------------------------------
  bit  on = 0;          // from the first assertion on
  bit  trk_win = 0;     // from an assertion through the cycle after its release
  int  unknown_outputs = 0, trk_high = 0, reads = 0;

  task automatic read_outputs();
    logic [31:0] o;
    int n;
    o = {trk, eq, cmp_clk, dp, dn, dout, eoc};
    n = 0;
    for (int b = 0; b < 32; b++) if (o[b] !== 1'b0 && o[b] !== 1'b1) n++;
    if (n > 0 && unknown_outputs < 200)
      $display("logic_reset: %0d unknown at %.3f ns: trk %b eq %b cmp_clk %b dp %b dn %b dout %b eoc %b",
               n, $realtime, trk, eq, cmp_clk, dp, dn, dout, eoc);
    unknown_outputs += n;
    reads++;
    if (trk_win && trk === 1'b1) begin
      trk_high++;
      $display("logic_reset: trk high at %.3f ns, in reset or the cycle after release", $realtime);
    end
  endtask

  always @(clk)
    if (on) begin
      #0.001;
      read_outputs();
      #(TCLK / 4 - 0.001);
      read_outputs();
    end

  always @(posedge trk)
    if (trk_win) begin
      trk_high++;
      $display("logic_reset: trk rose at %.3f ns, in reset or the cycle after release", $realtime);
    end

  // ---- sequence -------------------------------------------------------------------------
  task automatic assert_reset(input real hold);  // hold in periods
    rst_n   = 1'b0;
    {cmp_p, cmp_n} = 2'bxx;
    on      = 1;
    trk_win = 1;
    #0.001 read_outputs();
    #(hold * TCLK - 0.001);
    rst_n = 1'b1;
    // through the first whole cycle after the release: to its second rising edge
    #(($floor($realtime / TCLK - 0.5) + 2.5) * TCLK - $realtime + 0.002);
    trk_win = 0;
  endtask

  initial begin
    rst_n = 1'bx;
    {cmp_p, cmp_n} = 2'bxx;
    #(2.3 * TCLK);
    assert_reset(4.3);
    wait (eoc === 1'b1);   // the first converting conversion's c12
    repeat (2 * 13) @(posedge clk);
    #(7.3 * TCLK);         // c6 of the fourth converting conversion
    assert_reset(2.4);
    wait (eoc === 1'b1);
    repeat (2 * 13 + 2) @(posedge clk);
    if (reads < 500) $fatal(1, "logic_reset: %0d reads, the run ended early", reads);
    $display("logic_reset: %0d reads of 32 output bits", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("trk_high = %0d", trk_high);
    $finish;
  end

  // a stalled conversion is an error: no figure
  initial begin
    #(200.0 * TCLK);
    $fatal(1, "logic_reset: did not reach its end by %.3f ns", $realtime);
  end

endmodule
