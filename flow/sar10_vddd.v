// sar10_vddd: what sar10 draws from VDDD (spice/sar10.spice), for the Liberty power estimate
// (flow/logic_power.tcl): the synthesised sar_logic, the clock and reset input buffers and the
// output buffers, each the cell of its instance in spice/sar10.spice (make logic-power checks it).

module sar10_vddd (CLK, RST_N, cmpp, cmpn, trk, eq, cmpclk, dp, dn, D, EOC);
  input CLK, RST_N, cmpp, cmpn;
  output trk, eq, cmpclk, EOC;
  output [8:0] dp, dn;
  output [9:0] D;
  wire clk_i, rst_i, eocq;
  wire [9:0] dq;

  sg13g2_buf_1 XBCK (.A(CLK), .X(clk_i));
  sg13g2_buf_1 XBRS (.A(RST_N), .X(rst_i));

  sar_logic XLOGIC (.clk(clk_i), .rst_n(rst_i), .cmp_p(cmpp), .cmp_n(cmpn), .trk(trk), .eq(eq),
                    .cmp_clk(cmpclk), .dp(dp), .dn(dn), .dout(dq), .eoc(eocq));

  sg13g2_buf_2 XBO0 (.A(dq[0]), .X(D[0]));
  sg13g2_buf_2 XBO1 (.A(dq[1]), .X(D[1]));
  sg13g2_buf_2 XBO2 (.A(dq[2]), .X(D[2]));
  sg13g2_buf_2 XBO3 (.A(dq[3]), .X(D[3]));
  sg13g2_buf_2 XBO4 (.A(dq[4]), .X(D[4]));
  sg13g2_buf_2 XBO5 (.A(dq[5]), .X(D[5]));
  sg13g2_buf_2 XBO6 (.A(dq[6]), .X(D[6]));
  sg13g2_buf_2 XBO7 (.A(dq[7]), .X(D[7]));
  sg13g2_buf_2 XBO8 (.A(dq[8]), .X(D[8]));
  sg13g2_buf_2 XBO9 (.A(dq[9]), .X(D[9]));
  sg13g2_buf_2 XBOE (.A(eocq), .X(EOC));
endmodule
