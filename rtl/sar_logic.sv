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

  // phases: CAL_A converts the input and equalises the plates in its c12; CAL_B converts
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

  // ---- reset synchroniser --------------------------------------------------------------
  logic rst_meta, rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  logic clk_n;
  assign clk_n = ~clk;

  // ---- decision: a tie reads as 1 ------------------------------------------------------
  // The SR latch holds each decision until the comparator's next evaluation: the last one
  // is still there at the rising edge of c12, where the code is registered.
  logic dec;
  assign dec = cmp_p | ~cmp_n;

  // ---- step ----------------------------------------------------------------------------
  logic [3:0] step_g;            // Gray code
  logic [3:0] step, step_next;

  assign step      = from_gray(step_g);
  assign step_next = (step == C12) ? C0 : step + 4'd1;   // RST runs into IDLE0

  // ---- rising edge ---------------------------------------------------------------------
  logic [1:0] phase, phase_next;
  logic       trk_rise;
  logic       ends;              // the rising edges of c12, c0 and c1
  logic [8:0] dp_q, dn_q;
  logic [4:0] ofs;               // offset in LSB, two's complement, -16..15

  logic [9:0]  raw;              // this conversion's ten decisions, at the rising edge of c12
  logic [9:0]  code_q;           // the last conversion's ten decisions
  logic        cal_b;
  logic [10:0] cal_diff;         // CAL_B's code less CAL_A's with its LSB set
  logic [4:0]  ofs_next;
  logic [11:0] corr;             // code_q less the offset, before the ends are clipped

  assign phase_next = (step == C12 && phase != RUN) ? phase + 2'd1 : phase;
  assign raw        = {dp_q, dec};
  assign ends       = (step == IDLE1) || (step == C11) || (step == C12) || (step == C0);

  // operands held at zero outside CAL_B: this subtractor does not toggle while converting
  assign cal_b    = (phase == CAL_B);
  assign cal_diff = {1'b0, raw & {10{cal_b}}} - {1'b0, {code_q[9:1], 1'b1} & {10{cal_b}}};
  assign ofs_next = ($signed(cal_diff) > 11'sd15)  ? 5'b01111 :
                    ($signed(cal_diff) < -11'sd16) ? 5'b10000 : cal_diff[4:0];

  // the correction follows code_q and ofs, which change once a conversion
  assign corr = {2'b00, code_q} - {{7{ofs[4]}}, ofs};
  assign dout = corr[11] ? 10'd0 : (corr[10] ? 10'd1023 : corr[9:0]);

  // Three groups load on few edges, each on its own enable, which synthesis turns into a
  // clock gate: trk, eq, eoc and the phase at the ends of a conversion, the code once a
  // conversion, the offset once after reset.
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      phase    <= CAL_A;
      trk_rise <= 1'b0;
      eq       <= 1'b0;
      eoc      <= 1'b0;
    end else if (ends) begin
      phase    <= phase_next;
      trk_rise <= (step_next == C0) && (phase_next != CAL_B);
      eq       <= (step_next == C12) && (phase == CAL_A);
      eoc      <= (step_next == C12) && (phase == RUN);
    end

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync)          code_q <= '0;
    else if (step == C11)   code_q <= raw;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync)                ofs <= '0;
    else if (step == C11 && cal_b) ofs <= ofs_next;

  // ---- falling edge --------------------------------------------------------------------
  logic trk_fall;

  // dp and dn each have their flop: dn taken as ~dp_q under a mask decoded from the step
  // glitched at the edges where both move (doc/notes/sar_logic-dn-glitch.md)
  always_ff @(posedge clk_n or negedge rst_sync)
    if (!rst_sync) begin
      step_g   <= to_gray(RST);
      trk_fall <= 1'b0;
      dp_q     <= '0;
      dn_q     <= '0;
    end else begin
      step_g   <= to_gray(step_next);
      trk_fall <= (step_next == C0) && (phase != CAL_B);
      if (step_next == C0) begin
        dp_q <= '0;
        dn_q <= '0;
      end
      for (int k = 0; k < 9; k++)
        if (step_next == C10 - 4'(k)) begin  // c2 sets k = 8 ... c10 sets k = 0
          dp_q[k] <= dec;
          dn_q[k] <= ~dec;
        end
    end

  // ---- outputs -------------------------------------------------------------------------
  // cmp_en changes only after a falling edge, while clk is low: cmp_clk cannot glitch
  logic cmp_en;

  assign cmp_en  = (step >= C1) && (step <= C10);
  assign trk     = trk_rise | trk_fall;
  assign cmp_clk = clk & cmp_en;
  assign dp      = dp_q & {9{~trk}};
  assign dn      = dn_q & {9{~trk}};

endmodule
