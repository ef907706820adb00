// sar_cg: the clock gates of sar_logic, behavioural (Icarus, Verilator); rtl/sar_cg_kit.sv maps
// them onto the kit's cells for synthesis. Each passes clk while its other input is held.

// clock of a falling-edge group: rises at clk's fall in the cycles where en is high. en must
// move only while clk is low.
module sar_cg_fall (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  assign gclk = ~(clk & en);
endmodule

// clock of a rising-edge group: rises with clk in the cycles where en is high. en must move
// only while clk is low.
module sar_cg_rise (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  assign gclk = clk & en;
endmodule

// clock of a rising-edge group, held high while hold is high. hold must move only while clk is
// high.
module sar_cg_hold (
    input  logic clk,
    input  logic hold,
    output logic gclk
);
  assign gclk = clk | hold;
endmodule
