// sar_logic: conversion control of sar10, with the comparator-offset calibration after reset.

module sar_logic (
    input  logic       clk,      // 1.3 MHz, 13 cycles a conversion
    input  logic       rst_n,    // asynchronous at the pin, active low
    input  logic       cmp_p,    // SR latch: INP higher, bit 1
    input  logic       cmp_n,    // SR latch: INN higher, bit 0
    output logic       trk,      // samplers on
    output logic       eq,       // top-plate equaliser on
    output logic       cmp_clk,  // comparator: evaluate high, reset low
    output logic [8:0] dp,       // 1: P side's bit-k bottom plate to VSS
    output logic [8:0] dn,       // 1: N side's bit-k bottom plate to VSS
    output logic [9:0] dout,     // code, offset-corrected
    output logic       eoc       // high during c12 of a converting cycle
);

  // states: two idle cycles, then c0..c12; the unused code 15 runs into IDLE0
  localparam logic [3:0] IDLE0 = 4'd0,
                         C0    = 4'd2,
                         C1    = 4'd3,
                         C10   = 4'd12,
                         C11   = 4'd13,
                         C12   = 4'd14;

  // phases: CAL_A converts the input and equalises the plates in its c12; CAL_B converts
  // what the DAC gives back (its first code plus the offset); RUN converts and corrects
  localparam logic [1:0] CAL_A = 2'd0,
                         CAL_B = 2'd1,
                         RUN   = 2'd2;

  // ---- reset synchroniser --------------------------------------------------------------
  logic rst_meta, rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  logic clk_n;
  assign clk_n = ~clk;

  // ---- decision: a tie reads as 1 ------------------------------------------------------
  logic dec;
  assign dec = cmp_p | ~cmp_n;

  // ---- rising edge ---------------------------------------------------------------------
  logic [3:0] state, state_next;
  logic [1:0] phase, phase_next;
  logic       trk_rise;
  logic [8:0] dp_q, dn_q;
  logic       lsb_q;
  logic [4:0] ofs;               // offset in LSB, two's complement, -16..15

  logic [9:0]  raw;              // this conversion's ten decisions
  logic [9:0]  code_q;           // the last conversion's ten decisions
  logic        cal_b;
  logic [10:0] cal_diff;         // CAL_B's code less CAL_A's with its LSB set
  logic [4:0]  ofs_next;
  logic [11:0] corr;             // code_q less the offset, before the ends are clipped

  assign state_next = (state == C12) ? C0 : state + 4'd1;
  assign phase_next = (state == C12 && phase != RUN) ? phase + 2'd1 : phase;
  assign raw        = {dp_q, lsb_q};

  // operands held at zero outside CAL_B: this subtractor does not toggle while converting
  assign cal_b    = (phase == CAL_B);
  assign cal_diff = {1'b0, raw & {10{cal_b}}} - {1'b0, {code_q[9:1], 1'b1} & {10{cal_b}}};
  assign ofs_next = ($signed(cal_diff) > 11'sd15)  ? 5'b01111 :
                    ($signed(cal_diff) < -11'sd16) ? 5'b10000 : cal_diff[4:0];

  // the correction follows code_q and ofs, which change once a conversion
  assign corr = {2'b00, code_q} - {{7{ofs[4]}}, ofs};
  assign dout = corr[11] ? 10'd0 : (corr[10] ? 10'd1023 : corr[9:0]);

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      state    <= IDLE0;
      phase    <= CAL_A;
      trk_rise <= 1'b0;
      eq       <= 1'b0;
      eoc      <= 1'b0;
      code_q   <= '0;
      ofs      <= '0;
    end else begin
      state    <= state_next;
      phase    <= phase_next;
      trk_rise <= (state_next == C0) && (phase_next != CAL_B);
      eq       <= (state_next == C12) && (phase == CAL_A);
      eoc      <= (state_next == C12) && (phase == RUN);
      if (state_next == C12) begin
        code_q <= raw;
        if (cal_b) ofs <= ofs_next;
      end
    end

  // ---- falling edge --------------------------------------------------------------------
  logic trk_fall;
  logic cmp_en;                  // changes only while clk is low: cmp_clk cannot glitch

  always_ff @(posedge clk_n or negedge rst_sync)
    if (!rst_sync) begin
      trk_fall <= 1'b0;
      cmp_en   <= 1'b0;
      dp_q     <= '0;
      dn_q     <= '0;
      lsb_q    <= 1'b0;
    end else begin
      trk_fall <= (state == C0) && (phase != CAL_B);
      cmp_en   <= (state >= C1) && (state < C11);
      if (state == C0) begin
        dp_q <= '0;
        dn_q <= '0;
      end
      for (int k = 0; k < 9; k++)
        if (state == C10 - 4'(k)) begin    // c2 sets k = 8 ... c10 sets k = 0
          dp_q[k] <= dec;
          dn_q[k] <= ~dec;
        end
      if (state == C11) lsb_q <= dec;
    end

  // ---- outputs -------------------------------------------------------------------------
  assign trk     = trk_rise | trk_fall;
  assign cmp_clk = clk & cmp_en;
  assign dp      = dp_q & {9{~trk}};
  assign dn      = dn_q & {9{~trk}};

endmodule
