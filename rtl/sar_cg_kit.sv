// sar_cg_kit: the clock gates of sar_logic on the kit's cells, for both syntheses (rtl/logic.mk,
// flow/config.mk); rtl/sar_cg.sv is the same in behaviour. An instance of a cell stays as it is
// through synthesis, so no gate is merged into the enable's logic.

module sar_cg_fall (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  sg13g2_nand2_1 u_g (.A(clk), .B(en), .Y(gclk));
endmodule

module sar_cg_rise (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  sg13g2_and2_1 u_g (.A(clk), .B(en), .X(gclk));
endmodule

module sar_cg_hold (
    input  logic clk,
    input  logic hold,
    output logic gclk
);
  sg13g2_or2_1 u_g (.A(clk), .B(hold), .X(gclk));
endmodule
