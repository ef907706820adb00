// sar_logic: conversion control of sar10, with the comparator-offset calibration after reset.

module sar_logic (
    input  logic       clk,      // clock
    input  logic       rst_n,    // reset, active low
    input  logic       cmp_p,    // decision, P side higher
    input  logic       cmp_n,    // decision, N side higher
    output logic       trk,      // track
    output logic       eq,       // equalise top plates
    output logic       cmp_clk,  // comparator clock
    output logic [8:0] dp,       // P bottom plates to VSS
    output logic [8:0] dn,       // N bottom plates to VSS
    output logic [9:0] dout,     // code
    output logic       eoc       // end of conversion
);

  // Steps, counted on the falling clock edge: after reset, two idle cycles, then c0..c12. The
  // step register holds the step of the cycle whose falling edge last passed, so on a rising
  // edge it reads as the cycle that is ending, and on a falling edge step_next is the cycle in
  // progress. It counts in Gray code: each falling edge changes one flop (c12 to c0, two).
  localparam logic [3:0] RST   = 4'd0,
                         IDLE0 = 4'd1,
                         IDLE1 = 4'd2,
                         C0    = 4'd3,
                         C1    = 4'd4,
                         C10   = 4'd13,
                         C11   = 4'd14,
                         C12   = 4'd15;

  // phases: CAL_A converts the input and equalises the plates from its c11's falling edge to the
  // end of its c12; CAL_B converts
  // what the DAC gives back (its first code plus the offset); RUN converts and corrects
  localparam logic [1:0] CAL_A = 2'd0,
                         CAL_B = 2'd1,
                         RUN   = 2'd2;

  function automatic logic [3:0] to_gray(input logic [3:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] g);
    return {g[3], ^g[3:2], ^g[3:1], ^g[3:0]};
  endfunction

  // Clocks. No register sees an edge in a cycle where it does not load; each group has its own
  // gate on clk (rtl/sar_cg.sv), and every gate's other input is one that cannot move while the
  // gate passes clk:
  //   sar_cg_fall  ~(clk & en), a falling-edge group: en comes from falling-edge flops, so it
  //                moves only while clk is low, where the NAND's output is held high
  //   sar_cg_rise  clk & en, a rising-edge group: en from falling-edge flops, as above
  //   sar_cg_hold  clk | hold, the reset synchroniser: hold is its own output, which rises
  //                just after a rising edge, while clk is high
  // OpenSTA times each gate's enable against clk as a clock-gating check.

  // ---- reset synchroniser: clocked only while its output is low ----------------------------
  logic rst_meta, rst_sync, clk_rst;

  sar_cg_hold u_cg_rst (.clk(clk), .hold(rst_sync), .gclk(clk_rst));

  always_ff @(posedge clk_rst or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // ---- decision ---------------------------------------------------------------------------
  // The NAND SR latch on cmp_core's outputs holds each decision until the comparator's next one:
  // the last is still there at the falling edge of c11, where the code is taken. cmp_core's
  // outputs are both high in reset, so a comparator that has not decided by CLK's fall leaves
  // the previous decision in the latch, and it is taken again. Only both outputs falling (a
  // tie) sets CMPP = CMPN = 1, which reads as 1; CMPP = CMPN = 0 does not occur.
  logic dec;
  assign dec = cmp_p | ~cmp_n;

  // ---- step: Gray code, each flop clocked only at the edge where it toggles --------------
  logic [3:0] step_g;
  logic [3:0] step, step_next, step_tog;
  logic [3:0] clk_step;

  assign step      = from_gray(step_g);
  assign step_next = (step == C12) ? C0 : step + 4'd1;   // RST runs into IDLE0
  assign step_tog  = to_gray(step_next) ^ step_g;

  // one flop a generate block, on its own clock (a vector driven from several clocks is not
  // one signal to Verilator)
  for (genvar i = 0; i < 4; i++) begin : g_step
    logic q;
    sar_cg_fall u_cg (.clk(clk), .en(step_tog[i]), .gclk(clk_step[i]));
    always_ff @(posedge clk_step[i] or negedge rst_sync)
      if (!rst_sync) q <= 1'b0;   // to_gray(RST)
      else           q <= ~q;
    assign step_g[i] = q;
  end

  // ---- phase: at the falling edge in c12, twice after a reset ----------------------------
  // It changes half a cycle after EQ and EOC are set for this c12, and reads as the coming
  // conversion's from there on (trk at c0).
  logic [1:0] phase;
  logic       clk_phase;

  sar_cg_fall u_cg_phase (.clk(clk), .en(step == C11 && phase != RUN), .gclk(clk_phase));

  always_ff @(posedge clk_phase or negedge rst_sync)
    if (!rst_sync) phase <= CAL_A;
    else           phase <= phase + 2'd1;

  // ---- dp, dn: each pair at its decision and at c0's falling edge --------------------------
  // dp_q[k] and dn_q[k] are taken at the falling edge of c(10 - k) (k = 8 at c2 ... k = 0 at c10)
  // and cleared at the falling edge of c0. In CAL_A, at the falling edge of c11 (the LSB is in
  // the latch, EQ closes half a cycle later), a code within 32 of an end (bits 9..5 all 1 or
  // all 0) swaps bit 4's plates: the DAC then stands for the code with bit 5 flipped, 32 LSB
  // towards mid-scale, and CAL_B converts that plus the offset well inside 0..1023 (R6-1).
  logic [8:0] dp_q, dn_q;
  logic [8:0] clk_dac;
  logic       flip;   // at this falling edge, if clocked
  logic       clr;

  assign flip = (step == C10) && (phase == CAL_A) && ((&dp_q[8:4]) || !(|dp_q[8:4]));
  assign clr  = (step_next == C0);

  for (genvar k = 0; k < 9; k++) begin : g_dac
    logic en;
    if (k == 4) begin : g_flip
      assign en = clr || (step_next == C10 - 4'(k)) || flip;
    end else begin : g_plain
      assign en = clr || (step_next == C10 - 4'(k));
    end
    sar_cg_fall u_cg (.clk(clk), .en(en), .gclk(clk_dac[k]));
    // dp_q[k] and dn_q[k]: each its own flop, loaded on the same edge (doc/notes/sar_logic-dn-glitch.md)
    logic p, n;
    always_ff @(posedge clk_dac[k] or negedge rst_sync)
      if (!rst_sync)                  {p, n} <= 2'b00;
      else if (clr)                   {p, n} <= 2'b00;
      else if (k == 4 && step == C10) {p, n} <= {n, p};   // the swap
      else                            {p, n} <= {dec, ~dec};
    assign dp_q[k] = p;
    assign dn_q[k] = n;
  end

  // ---- code and offset: at the falling edge of c11 ------------------------------------------
  // code_q takes the ten decisions (CAL_A's with the swap applied); D follows it combinationally,
  // half a cycle before EOC rises, and holds to the next conversion's c11 (R6-2).
  logic [9:0]  raw;        // this conversion's ten decisions, at the falling edge of c11
  logic [9:0]  code_q;     // the last conversion's
  logic [4:0]  ofs;        // offset in LSB, two's complement, -16..15
  logic        cal_b;
  logic [10:0] cal_diff;   // CAL_B's code less CAL_A's with its LSB set
  logic [4:0]  ofs_next;
  logic [11:0] corr;       // code_q less the offset, before the ends are clipped
  logic        clk_code, clk_ofs;

  assign raw   = {dp_q, dec};
  assign cal_b = (phase == CAL_B);

  // operands held at zero outside CAL_B: this subtractor does not toggle while converting
  assign cal_diff = {1'b0, raw & {10{cal_b}}} - {1'b0, {code_q[9:1], 1'b1} & {10{cal_b}}};
  assign ofs_next = ($signed(cal_diff) > 11'sd15)  ? 5'b01111 :
                    ($signed(cal_diff) < -11'sd16) ? 5'b10000 : cal_diff[4:0];

  sar_cg_fall u_cg_code (.clk(clk), .en(step == C10), .gclk(clk_code));
  sar_cg_fall u_cg_ofs (.clk(clk), .en(step == C10 && cal_b), .gclk(clk_ofs));

  always_ff @(posedge clk_code or negedge rst_sync)
    if (!rst_sync) code_q <= '0;
    else           code_q <= raw ^ {4'b0000, flip, 5'b00000};

  always_ff @(posedge clk_ofs or negedge rst_sync)
    if (!rst_sync) ofs <= '0;
    else           ofs <= ofs_next;

  // the correction follows code_q and ofs, which change once a conversion
  assign corr = {2'b00, code_q} - {{7{ofs[4]}}, ofs};
  assign dout = corr[11] ? 10'd0 : (corr[10] ? 10'd1023 : corr[9:0]);

  // ---- trk's falling-edge half: set at c0's falling edge, cleared at c1's -------------------
  logic trk_fall, clk_trk_fall;

  sar_cg_fall u_cg_trk_fall (.clk(clk), .en(step_next == C0 || step_next == C1), .gclk(clk_trk_fall));

  always_ff @(posedge clk_trk_fall or negedge rst_sync)
    if (!rst_sync) trk_fall <= 1'b0;
    else           trk_fall <= (step_next == C0) && (phase != CAL_B);

  // ---- eq's falling-edge half: set at CAL_A's c11 falling edge, cleared at its c12's ------------
  // The equaliser closes as soon as the LSB is in the latch, with bit 4's swap on the same edge, and
  // so has a period and a half to null CAL_A's residue: at slow_cold an over-range input leaves
  // 84 LSB (51 beyond full scale and the swap's 32), which one period took to 0.11 LSB
  // (doc/notes/sar10_afe-equaliser-over-range.md).
  logic eq_fall, clk_eq_fall;

  sar_cg_fall u_cg_eq_fall (.clk(clk), .en((step == C10 || step == C11) && phase == CAL_A),
                            .gclk(clk_eq_fall));

  always_ff @(posedge clk_eq_fall or negedge rst_sync)
    if (!rst_sync) eq_fall <= 1'b0;
    else           eq_fall <= (step == C10);

  // ---- rising edge: trk's rising half, eq's and eoc, at the rising edges of c12, c0 and c1 ------
  // eq_rise holds the equaliser closed over c12's falling edge (eq_fall's end) and opens it at c0's
  // rising edge, half a cycle before CAL_B's bottom plates return
  logic trk_rise, eq_rise, clk_ends;

  sar_cg_rise u_cg_ends (.clk(clk), .en(step == IDLE1 || step == C11 || step == C12 || step == C0),
                         .gclk(clk_ends));

  always_ff @(posedge clk_ends or negedge rst_sync)
    if (!rst_sync) begin
      trk_rise <= 1'b0;
      eq_rise  <= 1'b0;
      eoc      <= 1'b0;
    end else begin
      trk_rise <= (step == IDLE1 || step == C12) && (phase != CAL_B);
      eq_rise  <= (step == C11) && (phase == CAL_A);
      eoc      <= (step == C11) && (phase == RUN);
    end

  // ---- outputs -------------------------------------------------------------------------
  // cmp_en changes only after a falling edge, while clk is low: cmp_clk cannot glitch
  logic cmp_en;

  assign cmp_en  = (step >= C1) && (step <= C10);
  assign trk     = trk_rise | trk_fall;
  assign eq      = eq_rise | eq_fall;
  assign cmp_clk = clk & cmp_en;
  assign dp      = dp_q & {9{~trk}};
  assign dn      = dn_q & {9{~trk}};

endmodule
