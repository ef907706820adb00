// sar_cosim: sar_logic for ngspice's d_cosim under Verilator, one input and one output vector.

// vlnggen orders ports as Verilator lists them (DR1): the A-device's bridges follow these
// two concatenations, MSB first, never sar_logic's port list.
//   in[3:0]   = {cmp_n, cmp_p, rst_n, clk}
//   out[31:0] = {eq, eoc, dout[9:0], dn[8:0], dp[8:0], cmp_clk, trk}

module sar_cosim (
    input  logic [3:0]  in,
    output logic [31:0] out
);

  logic       trk, eq, cmp_clk, eoc;
  logic [8:0] dp, dn;
  logic [9:0] dout;

  sar_logic u_logic (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .cmp_p  (in[2]),
      .cmp_n  (in[3]),
      .trk    (trk),
      .eq     (eq),
      .cmp_clk(cmp_clk),
      .dp     (dp),
      .dn     (dn),
      .dout   (dout),
      .eoc    (eoc)
  );

  assign out = {eq, eoc, dout, dn, dp, cmp_clk, trk};

endmodule
