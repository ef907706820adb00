// sar10_model: sar10 in real numbers, sar_logic unmodified around the sampler, DAC, equaliser and comparator.

// State: the two top-plate voltages vtp, vtn (V), changed only at events. Plusargs:
//   +params=FILE  one `name value` a line, SI units, `#` starts a comment (keys below)
//   +seed=N       seed of the noise generator (default 1)
//   +noise=0      no kT/C and no comparator noise (default 1)
// Keys: vref samp_g1 samp_g3 samp_off samp_cm samp_tau2 samp_tau11 ktc_sigma wp0..wp8 wn0..wn8
//       wres0..wres8 droop_r0 droop_r1 cmp_n cmp_vcm0.. cmp_ofs0.. cmp_sig0.. cmp_tdec eq_inj
// The input's slope at the sample is taken from its last two moves since TRK rose (0 with fewer):
// a harness moves a sine on a grid while TRK is high, a DC level or a ramp's step at TRK's fall.

`timescale 1ns / 1ps

module sar10_model (
    input  real        vip,   // V
    input  real        vin,   // V
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] dout,
    output logic       eoc
);

  // ---- logic ----------------------------------------------------------------------------
  logic       trk, eq, cmp_clk, cmp_p, cmp_n;
  logic [8:0] dp, dn;

  sar_logic u_logic (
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

  // ---- parameters -----------------------------------------------------------------------
  localparam int NTAB = 8;  // longest comparator table

  real vref;                       // V, the reference the steps were measured at
  real samp_g1, samp_g3, samp_off; // held difference: off + g1 vid + g3 vid^3 (V, 1, 1/V^2)
  real samp_tau2, samp_tau11;      // the sample's lag: tau2 vid^2 + tau11 vid dvid/dt (s/V^2, s^2/V^2)
  real samp_cm;                    // V, added to the held common mode
  real ktc_sigma;                  // V rms, of the held difference
  real wp[9], wn[9];               // V, top-plate step of bit k, P and N
  real wres[9];                    // V, of a step still missing at the next decision
  real droop_r0, droop_r1;         // V/s and 1/s: d(vtp - vtn)/dt = r0 + r1 held
  int  ncmp;                       // comparator table length
  real cmp_vcm[NTAB], cmp_ofs[NTAB], cmp_sig[NTAB]; // V: common mode, offset, noise sigma
  real cmp_tdec;                   // s, edge to decision, within cmp_clk's high half
  real eq_inj;                     // V, onto vtp - vtn as eq opens

  // key table: fixed keys first, then the comparator table's columns
  localparam int NFIX = 40;        // vref .. samp_tau11
  localparam int NKEY = NFIX + 3 * NTAB;
  string key[NKEY];
  real   val[NKEY];
  bit    seen[NKEY];

  function automatic int key_of(input string name);
    for (int i = 0; i < NKEY; i++) if (key[i] == name) return i;
    return -1;
  endfunction

  task automatic read_params();
    string file, line, name, extra;
    int fd, n, i, lineno, c;
    real v;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "sar10_model: no +params=FILE");
    key[0] = "vref";      key[1] = "samp_g1";  key[2] = "samp_g3";  key[3] = "samp_off";
    key[4] = "samp_cm";   key[5] = "ktc_sigma"; key[6] = "droop_r0"; key[7] = "droop_r1";
    key[8] = "cmp_n";     key[9] = "cmp_tdec"; key[10] = "eq_inj";
    for (int k = 0; k < 9; k++) begin
      key[11 + k] = $sformatf("wp%0d", k);
      key[20 + k] = $sformatf("wn%0d", k);
      key[29 + k] = $sformatf("wres%0d", k);
    end
    key[38] = "samp_tau2"; key[39] = "samp_tau11";
    for (int k = 0; k < NTAB; k++) begin
      key[NFIX + k]            = $sformatf("cmp_vcm%0d", k);
      key[NFIX + NTAB + k]     = $sformatf("cmp_ofs%0d", k);
      key[NFIX + 2 * NTAB + k] = $sformatf("cmp_sig%0d", k);
    end
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sar10_model: parameter file %s missing", file);
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      for (c = 0; c < line.len(); c++) if (line[c] == "#" || line[c] == "\n") break;
      if (c == 0) continue;                         // a comment line
      line = line.substr(0, c - 1);
      n = $sscanf(line, "%s %f %s", name, v, extra);
      if (n <= 0) continue;                         // blank
      if (n != 2) $fatal(1, "sar10_model: %s:%0d: not `name value`: %s", file, lineno, line);
      i = key_of(name);
      if (i < 0) $fatal(1, "sar10_model: %s:%0d: unknown key %s", file, lineno, name);
      if (seen[i]) $fatal(1, "sar10_model: %s:%0d: %s given twice", file, lineno, name);
      seen[i] = 1;
      val[i]  = v;
    end
    $fclose(fd);
    if (!seen[8]) $fatal(1, "sar10_model: %s: key cmp_n missing", file);
    ncmp = int'(val[8]);
    if (real'(ncmp) != val[8] || ncmp < 2 || ncmp > NTAB)
      $fatal(1, "sar10_model: %s: cmp_n = %g, not an integer 2..%0d", file, val[8], NTAB);
    for (i = 0; i < NKEY; i++) begin
      if (i >= NFIX && (i - NFIX) % NTAB >= ncmp) begin
        if (seen[i]) $fatal(1, "sar10_model: %s: unknown key %s (cmp_n = %0d)", file, key[i], ncmp);
      end else if (!seen[i]) $fatal(1, "sar10_model: %s: key %s missing", file, key[i]);
    end
    vref = val[0]; samp_g1 = val[1]; samp_g3 = val[2]; samp_off = val[3]; samp_cm = val[4];
    ktc_sigma = val[5]; droop_r0 = val[6]; droop_r1 = val[7]; cmp_tdec = val[9]; eq_inj = val[10];
    for (int k = 0; k < 9; k++) begin
      wp[k] = val[11 + k]; wn[k] = val[20 + k]; wres[k] = val[29 + k];
    end
    samp_tau2 = val[38]; samp_tau11 = val[39];
    for (int k = 0; k < ncmp; k++) begin
      cmp_vcm[k] = val[NFIX + k]; cmp_ofs[k] = val[NFIX + NTAB + k];
      cmp_sig[k] = val[NFIX + 2 * NTAB + k];
    end
    // the table in rising common mode
    for (int a = 1; a < ncmp; a++)
      for (int b = a; b > 0 && cmp_vcm[b - 1] > cmp_vcm[b]; b--) begin
        v = cmp_vcm[b]; cmp_vcm[b] = cmp_vcm[b - 1]; cmp_vcm[b - 1] = v;
        v = cmp_ofs[b]; cmp_ofs[b] = cmp_ofs[b - 1]; cmp_ofs[b - 1] = v;
        v = cmp_sig[b]; cmp_sig[b] = cmp_sig[b - 1]; cmp_sig[b - 1] = v;
      end
    for (int k = 1; k < ncmp; k++)
      if (cmp_vcm[k] == cmp_vcm[k - 1])
        $fatal(1, "sar10_model: %s: cmp_vcm %g given twice", file, cmp_vcm[k]);
    // a decision later than cmp_clk's high half (384.6 ns) is not modelled
    if (cmp_tdec <= 0.0 || cmp_tdec >= 380e-9)
      $fatal(1, "sar10_model: %s: cmp_tdec = %g s, not 0 to 380 ns", file, cmp_tdec);
  endtask

  // ---- noise ----------------------------------------------------------------------------
  int seed;
  int noise_arg;
  bit noise;

  function automatic real gauss();  // N(0, 1) to 1e-6
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---- top plates -----------------------------------------------------------------------
  real vtp, vtn;      // V
  real t_last;        // ns, of the last droop update
  real res_p, res_n;  // V, steps' residue still to come at the next decision
  real held;          // V, the held difference: the plates' leakage follows the sampled input

  // held difference drifts while the samplers are open and the equaliser is too
  task automatic droop();
    real dv;
    if (trk === 1'b0 && eq !== 1'b1) begin
      dv = (droop_r0 + droop_r1 * held) * ($realtime - t_last) * 1.0e-9;
      vtp += dv / 2;
      vtn -= dv / 2;
    end
    t_last = $realtime;
  endtask

  initial begin
    read_params();
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("noise=%d", noise_arg)) noise_arg = 1;
    if (noise_arg != 0 && noise_arg != 1) $fatal(1, "sar10_model: +noise=%0d, not 0 or 1", noise_arg);
    noise = (noise_arg == 1);
    {cmp_p, cmp_n} = 2'b00;
    res_p = 0.0; res_n = 0.0;
    track();
  end

  // ---- sampler --------------------------------------------------------------------------
  // vdiff = samp_off + samp_g1 vid(ts - tau) + samp_g3 vid^3, to first order in the lag tau:
  //   vdiff = samp_off + samp_g1 (vid - tau s) + samp_g3 vid^3,  tau = samp_tau2 vid^2 + samp_tau11 vid s
  // s = dvid/dt at the sample; common mode (vip + vin)/2 + samp_cm. tau's constant part (some 60 ns)
  // only moves the sampling instant and is left out.
  // Lag: the switch's on-resistance moves with the input and, its bootstrap some 80 ns behind it, with the slope.
  function automatic real vs_diff(input real vid, input real s);
    real tau;
    tau = samp_tau2 * vid * vid + samp_tau11 * vid * s;
    return samp_off + samp_g1 * (vid - tau * s) + samp_g3 * vid * vid * vid;
  endfunction

  // the input's last two moves (ns, V), and TRK's last rise
  real t_in = -1.0, v_in = 0.0, t_pre = -1.0, v_pre = 0.0, t_rise = 0.0;

  always @(vip or vin) begin
    if ($realtime != t_in) begin  // vip and vin of one move come as two events at one time
      t_pre = t_in;
      v_pre = v_in;
    end
    t_in = $realtime;
    v_in = vip - vin;
  end

  always @(posedge trk) t_rise = $realtime;

  // V/s: from the last two moves, both since TRK rose
  function automatic real slope();
    if (t_pre < 0.0 || t_pre < t_rise || t_in <= t_pre) return 0.0;
    return (v_in - v_pre) / ((t_in - t_pre) * 1.0e-9);
  endfunction

  task automatic track();
    vtp = (vip + vin) / 2 + samp_cm + vs_diff(vip - vin, slope()) / 2;
    vtn = (vip + vin) / 2 + samp_cm - vs_diff(vip - vin, slope()) / 2;
    held = vtp - vtn;
    res_p = 0.0; res_n = 0.0;
    t_last = $realtime;
  endtask

  always @(trk or vip or vin) if (trk === 1'b1) track();

  // the sample: 1 ps after trk falls from high, with kT/C
  logic tracked = 1'b0;  // trk has been high since the last sample

  always @(posedge trk) tracked = (trk === 1'b1);

  always @(negedge trk)
    if (tracked) begin
      real d;
      tracked = 1'b0;
      #0.001;
      d   = vs_diff(vip - vin, slope()) + (noise ? ktc_sigma * gauss() : 0.0);
      vtp = (vip + vin) / 2 + samp_cm + d / 2;
      vtn = (vip + vin) / 2 + samp_cm - d / 2;
      held = d;
      res_p = 0.0; res_n = 0.0;
      t_last = $realtime;
    end

  // ---- DAC with its drivers -------------------------------------------------------------
  // dp[k] rises: vtp falls by wp[k]; it falls: vtp rises by wp[k]; wres[k] of it comes late
  logic [8:0] dp_was = '0, dn_was = '0;

  always @(dp or dn) begin
    logic [8:0] dp_is, dn_is, dp_chg, dn_chg;
    dp_is  = $isunknown(dp) ? '0 : dp;  // unknown only before reset
    dn_is  = $isunknown(dn) ? '0 : dn;
    dp_chg = dp_is ^ dp_was;
    dn_chg = dn_is ^ dn_was;
    if (trk !== 1'b1 && (dp_chg | dn_chg) != '0) begin
      droop();
      for (int k = 0; k < 9; k++) begin
        if (dp_chg[k]) begin
          vtp   += (dp_is[k] ? -1.0 : 1.0) * (wp[k] - wres[k]);
          res_p += (dp_is[k] ? -1.0 : 1.0) * wres[k];
        end
        if (dn_chg[k]) begin
          vtn   += (dn_is[k] ? -1.0 : 1.0) * (wn[k] - wres[k]);
          res_n += (dn_is[k] ? -1.0 : 1.0) * wres[k];
        end
      end
      if (eq === 1'b1) equalise();
    end
    dp_was = dp_is;
    dn_was = dn_is;
  end

  // ---- equaliser ------------------------------------------------------------------------
  // eq high: vtp = vtn = their mean, with any step's residue landed first (a whole cycle closed;
  // CAL_A's swap of bit 4 at the falling edge of c11 leaves one); as it falls, eq_inj onto vtp - vtn
  task automatic equalise();
    real m;
    vtp += res_p;
    vtn += res_n;
    res_p = 0.0; res_n = 0.0;
    m   = (vtp + vtn) / 2;
    vtp = m;
    vtn = m;
  endtask

  logic eq_was = 1'b0;

  always @(eq) begin
    droop();
    if (eq === 1'b1) equalise();
    else if (eq_was) begin
      vtp += eq_inj / 2;
      vtn -= eq_inj / 2;
    end
    eq_was = (eq === 1'b1);
  end

  // ---- comparator -----------------------------------------------------------------------
  // P higher if (vtp - vtn) - ofs(vcm) + sig(vcm) N(0,1) >= 0, ofs and sig piecewise linear in
  // vcm over the table, clamped outside it; the outputs follow cmp_tdec after the edge
  function automatic real cmp_pwl(input real vcm, input bit sig);
    real y0, y1, f;
    int k;
    if (vcm <= cmp_vcm[0]) return sig ? cmp_sig[0] : cmp_ofs[0];
    if (vcm >= cmp_vcm[ncmp - 1]) return sig ? cmp_sig[ncmp - 1] : cmp_ofs[ncmp - 1];
    for (k = 0; vcm > cmp_vcm[k + 1]; k++);
    f  = (vcm - cmp_vcm[k]) / (cmp_vcm[k + 1] - cmp_vcm[k]);
    y0 = sig ? cmp_sig[k] : cmp_ofs[k];
    y1 = sig ? cmp_sig[k + 1] : cmp_ofs[k + 1];
    return y0 + f * (y1 - y0);
  endfunction

  bit decision;     // the last edge's: 1 = P higher
  int resets = 0;   // a reset voids a decision still in flight

  always @(negedge rst_n) begin
    resets++;
    {cmp_p, cmp_n} = 2'b00;
  end

  always @(posedge cmp_clk) begin
    real vcm, v;
    int at_reset;
    droop();
    vcm = (vtp + vtn) / 2;
    v   = (vtp - vtn) - cmp_pwl(vcm, 0) + (noise ? cmp_pwl(vcm, 1) * gauss() : 0.0);
    decision = (v >= 0.0);  // exactly zero reads as P higher, as the logic reads a tie
    // the residue of the last steps lands after the decision
    vtp += res_p;
    vtn += res_n;
    res_p = 0.0; res_n = 0.0;
    at_reset = resets;
    #(cmp_tdec * 1.0e9);
    if (rst_n === 1'b1 && resets == at_reset) {cmp_p, cmp_n} = {decision, !decision};
  end

endmodule
