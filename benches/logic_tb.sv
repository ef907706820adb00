// logic_tb: self-checking bench of sar_logic around sar10_model (Icarus); each named check counts once.

// +case=ideal (tests/cases/ideal.par): DC codes, trk and cmp_clk against the clock, the first
//   conversion after reset, a tie (both latch outputs high), an undecided comparator (the latch's
//   outputs held at the previous decision through one bit cycle, then three), a second
//   reset in mid-conversion with the sequence after it
// +case=offset +tag=NAME +vcal=LSB +vclip=LSB (a .par with a comparator offset): the calibration
//   with vcal live from reset, then codes within 1 LSB of ideal, and at vclip the clipped code
//   [+cal_only=1]: vcal only through the calibration, the conversions after it take the levels:
//   vcal at or beyond full scale, where the offset costs the converter its end codes, with the
//   largest offsets, so that CAL_A swaps bit 4 near the ends (R6-1)
// Every case: D0..D9 settled half a period before EOC rises, and unchanged from then to the next
//   conversion's c11 (R6-2).
// Prints `logic_tb: check NAME: pass|FAIL`, the first details of each failure, and
// `logic_tb: case CASE: F of C checks failed` last.

`timescale 1ns / 1ps

module logic_tb;

  localparam real TCLK = 1.0e9 / 1.3e6;  // ns
  localparam real LSB  = 2.0 / 1024;     // V
  localparam real VCM  = 0.5;            // V
  localparam real TOL  = 0.002;          // ns: edges sit on a 1 ps grid

  real        vip, vin;
  logic       clk, rst_n;
  logic [9:0] dout;
  logic       eoc;

  sar10_model u_dut (
      .vip  (vip),
      .vin  (vin),
      .clk  (clk),
      .rst_n(rst_n),
      .dout (dout),
      .eoc  (eoc)
  );

  // ---- checks ---------------------------------------------------------------------------
  string chk_name[$];
  int    chk_fails[$];

  function automatic int chk_index(input string name);  // registers a check, returns its index
    foreach (chk_name[i]) if (chk_name[i] == name) return i;
    chk_name.push_back(name);
    chk_fails.push_back(0);
    return chk_name.size() - 1;
  endfunction

  string prefix = "";  // the case's tag and a dot, in the offset case

  task automatic check(input string name, input bit ok, input string detail);
    int i;
    name = {prefix, name};
    i = chk_index(name);
    if (!ok) begin
      chk_fails[i]++;
      if (chk_fails[i] <= 5) $display("logic_tb: FAIL %s: %s (t = %.3f ns)", name, detail, $realtime);
    end
  endtask

  // ---- clock on an absolute grid: rising edges at (j + 1/2) TCLK ------------------------
  sar10_clock #(.TCLK(TCLK)) u_clk (.clk(clk));

  // the j-th rising edge after t (j = 1, 2, ...)
  function automatic real rise_after(input real t, input int j);
    return ($floor((t + TOL) / TCLK - 0.5) + 0.5 + j) * TCLK;
  endfunction

  function automatic bit at(input real t, input real want);
    return (t > want - TOL) && (t < want + TOL);
  endfunction

  // ---- input: moves at trk's fall to vid_next, so the sample 1 ps later takes it ----------
  real  vid_next;
  logic trk_was = 1'b0;

  task automatic drive(input real vid);
    vip = VCM + vid / 2;
    vin = VCM - vid / 2;
  endtask

  always @(u_dut.trk) begin
    if (trk_was === 1'b1 && u_dut.trk === 1'b0) drive(vid_next);
    trk_was = u_dut.trk;
  end

  // ---- event log: time and kind of each edge -------------------------------------------
  typedef enum int {TRK_R, TRK_F, EQ_R, EQ_F, EOC_R, EOC_F, CC_R, CC_F} ev_t;
  real ev_time[$];
  int  ev_kind[$];

  task automatic log_ev(input ev_t k);
    ev_time.push_back($realtime);
    ev_kind.push_back(k);
  endtask

  // falls are logged after the first reset, where they leave X
  always @(posedge u_dut.trk) log_ev(TRK_R);
  always @(negedge u_dut.trk) if (rst_n === 1'b1) log_ev(TRK_F);
  always @(posedge u_dut.eq) log_ev(EQ_R);
  always @(negedge u_dut.eq) if (rst_n === 1'b1) log_ev(EQ_F);
  always @(posedge eoc) log_ev(EOC_R);
  always @(negedge eoc) if (rst_n === 1'b1) log_ev(EOC_F);
  always @(posedge u_dut.cmp_clk) log_ev(CC_R);
  always @(negedge u_dut.cmp_clk) if (rst_n === 1'b1) log_ev(CC_F);

  function automatic int count_in(input ev_t k, input real ta, input real tb);  // in [ta, tb)
    int n = 0;
    foreach (ev_time[i]) if (ev_kind[i] == k && ev_time[i] > ta - TOL && ev_time[i] < tb - TOL) n++;
    return n;
  endfunction

  function automatic real first_after(input ev_t k, input real t);  // -1: none
    foreach (ev_time[i]) if (ev_kind[i] == k && ev_time[i] > t + TOL) return ev_time[i];
    return -1.0;
  endfunction

  // ---- the DAC's bits: one side a bit, none while tracking ------------------------------
  bit dac_on = 0;

  always @(clk)
    if (dac_on) begin
      #0.001;
      check("dac_one_side", (u_dut.dp & u_dut.dn) == '0,
             $sformatf("dp %b and dn %b both set", u_dut.dp, u_dut.dn));
      if (u_dut.trk === 1'b1)
        check("dac_one_side", u_dut.dp == '0 && u_dut.dn == '0,
               $sformatf("dp %b dn %b while tracking", u_dut.dp, u_dut.dn));
    end

  // ---- D against EOC: taken at c11's falling edge, half a period before EOC rises, and held to
  // the next conversion's c11 (11.5 periods after EOC's rise); a reset clears it at any time
  real t_d = -1.0, t_eoc = -1.0;  // D's last change, EOC's last rise

  always @(dout)
    if (rst_n === 1'b1) begin
      if (t_eoc >= 0.0)
        check("d_held_after_eoc", $realtime > t_eoc + 11.5 * TCLK - TOL,
              $sformatf("D changed %.3f ns after EOC rose, before the next conversion's c11", $realtime - t_eoc));
      t_d = $realtime;
    end

  always @(posedge eoc)
    if (rst_n === 1'b1) begin
      check("d_before_eoc", t_d < $realtime - TCLK / 2 + TOL,
            $sformatf("D changed %.3f ns before EOC rose, not half a period or more", $realtime - t_d));
      t_eoc = $realtime;
    end

  always @(negedge rst_n) t_eoc = -1.0;

  // ---- a conversion's code --------------------------------------------------------------
  // waits for EOC at a falling clock edge (c12) within `cycles`, reads dout there
  task automatic wait_code(input int cycles, output int code, output bit got);
    got  = 0;
    code = -1;
    for (int i = 0; i < cycles && !got; i++) begin
      @(negedge clk);
      if (eoc === 1'b1) begin
        got  = 1;
        code = $isunknown(dout) ? -1 : int'(dout);
        check("dac_bits", (u_dut.dp | u_dut.dn) == 9'h1ff,
               $sformatf("dp %b dn %b at c12: not nine bits decided", u_dut.dp, u_dut.dn));
      end
    end
  endtask

  function automatic int ideal_code(input real lsbs);
    int c;
    c = int'($floor(lsbs)) + 512;
    return c < 0 ? 0 : (c > 1023 ? 1023 : c);
  endfunction

  task automatic convert_level(input string name, input real lsbs, input int tol, input int cycles);
    int code;
    bit got;
    wait_code(cycles, code, got);
    check(name, got, $sformatf("no EOC for %.1f LSB", lsbs));
    if (got)
      check(name, code >= ideal_code(lsbs) - tol && code <= ideal_code(lsbs) + tol,
             $sformatf("code %0d at %.1f LSB, ideal %0d", code, lsbs, ideal_code(lsbs)));
  endtask

  // code of an ideal SAR at `lsbs` whose decisions in cycles ca..cb (c2: bit 9 .. c11: bit 0)
  // are `held`, the latch's previous decision
  function automatic int held_code(input real lsbs, input int ca, input int cb, input bit held);
    int c, v;
    bit d;
    v = ideal_code(lsbs);
    c = 0;
    for (int k = 9; k >= 0; k--) begin
      d = (v >= c + (1 << k));
      if (11 - k >= ca && 11 - k <= cb) d = held;
      if (d) c += (1 << k);
    end
    return c;
  endfunction

  // the comparator undecided in cycles ca..cb of the next conversion: the latch's outputs frozen
  // from cmp_clk's rise in ca to c_cb's falling edge, where the logic has taken the decision
  logic p_held, n_held;  // the latch's outputs through the hold (a force takes static variables)

  task automatic convert_held(input string name, input real lsbs, input int ca, input int cb);
    int code, want;
    bit got, held;
    repeat (ca - 1) @(posedge u_dut.cmp_clk);
    p_held = u_dut.cmp_p;
    n_held = u_dut.cmp_n;
    held = p_held | ~n_held;
    force u_dut.cmp_p = p_held;
    force u_dut.cmp_n = n_held;
    repeat (cb - ca + 1) @(negedge clk);
    #0.001;
    release u_dut.cmp_p;
    release u_dut.cmp_n;
    check(name, p_held !== n_held, $sformatf("latch outputs %b %b before the hold: not a decision", p_held, n_held));
    want = held_code(lsbs, ca, cb, held);
    wait_code(14, code, got);
    check(name, got, $sformatf("no EOC for %.1f LSB", lsbs));
    if (got)
      check(name, code == want, $sformatf("code %0d at %.1f LSB with c%0d..c%0d held at %0d, want %0d (ideal %0d)",
                                           code, lsbs, ca, cb, held, want, ideal_code(lsbs)));
    $display("logic_tb: %s: %.1f LSB, c%0d..c%0d held at %0d: code %0d (ideal %0d)",
             name, lsbs, ca, cb, held, code, ideal_code(lsbs));
  endtask

  real t_ast[$], t_rel[$];  // reset asserted and released

  // ---- the sequence after a reset release -------------------------------------------------
  // two idle cycles after the synchroniser, CAL_A (eq from its c11's falling edge through its c12),
  // CAL_B without trk, then the
  // first EOC; trk low from the reset's assertion through the cycle after the release
  task automatic check_start(input string name, input real t_ast, input real t_rel);
    real t1;
    t1 = rise_after(t_rel, 4);  // c0 of CAL_A: the fourth rising edge after the release
    check(name, count_in(TRK_R, t_ast, t1) == 0, "trk rose in reset or the idle cycles");
    check(name, at(first_after(TRK_R, t_rel), t1),
           $sformatf("first trk rise at %.3f ns, not the fourth rising edge after release %.3f ns",
                     first_after(TRK_R, t_rel), t1));
    check(name, count_in(EQ_R, t_ast, t1 + 38 * TCLK) == 1 && at(first_after(EQ_R, t1), t1 + 11.5 * TCLK)
           && at(first_after(EQ_F, t1), t1 + 13 * TCLK),
           "eq not high exactly from CAL_A's c11 falling edge to the end of its c12");
    check(name, count_in(TRK_R, t1 + TCLK / 2, t1 + 26 * TCLK) == 0, "trk rose in CAL_A or CAL_B after c0");
    check(name, at(first_after(TRK_R, t1), t1 + 26 * TCLK), "no trk rise at the first converting c0");
    check(name, count_in(EOC_R, t_ast, t1 + 38 * TCLK) == 0, "EOC in reset or in the calibration");
    check(name, at(first_after(EOC_R, t_rel), t1 + 38 * TCLK),
           $sformatf("first EOC at %.3f ns, not c12 of the first converting conversion %.3f ns",
                     first_after(EOC_R, t_rel), t1 + 38 * TCLK));
    check(name, count_in(CC_R, t1, t1 + 38 * TCLK) == 30,
           $sformatf("%0d cmp_clk pulses in CAL_A, CAL_B and the first conversion, not 30",
                     count_in(CC_R, t1, t1 + 38 * TCLK)));
  endtask

  // ---- trk, cmp_clk and EOC of each conversion against the clock --------------------------
  task automatic check_timing();
    real tr, tf, tc;
    bit  cut, from_c0;
    foreach (ev_time[i]) if (ev_kind[i] == TRK_R) begin
      tr  = ev_time[i];
      cut = (tr + 13 * TCLK > $realtime);  // still running at the end
      foreach (t_ast[j]) if (t_ast[j] > tr && t_ast[j] < tr + 13 * TCLK) cut = 1;
      if (!cut) begin  // not a conversion cut short by a reset or by the end
        check("trk_rise_c0", at(tr, rise_after(tr - 2 * TOL, 1)),
              $sformatf("trk rose at %.3f ns, off the rising clock edges", tr));
        tf = first_after(TRK_F, tr);
        check("trk_fall_c1", at(tf, tr + 1.5 * TCLK),
              $sformatf("trk fell %.3f ns after its rise, not at c1's falling edge (1.5 periods)", tf - tr));
        check("cmp_clk_c2_c11", count_in(CC_R, tr, tr + 13 * TCLK) == 10,
              $sformatf("%0d cmp_clk pulses in the conversion from %.3f ns", count_in(CC_R, tr, tr + 13 * TCLK), tr));
        tc = tr;
        for (int k = 0; k < 10; k++) begin
          tc = first_after(CC_R, tc);
          check("cmp_clk_c2_c11", at(tc, tr + (2 + k) * TCLK),
                $sformatf("cmp_clk pulse %0d rose at c0 + %.4f periods, not at the start of c%0d", k, (tc - tr) / TCLK, 2 + k));
          check("cmp_clk_c2_c11", at(first_after(CC_F, tc), tc + TCLK / 2),
                $sformatf("cmp_clk pulse %0d not high for the high half of c%0d", k, 2 + k));
        end
        check("cmp_clk_first", at(first_after(CC_R, tf), tf + TCLK / 2),
              $sformatf("first cmp_clk %.3f ns after trk's fall, not half a period", first_after(CC_R, tf) - tf));
      end
    end
    foreach (ev_time[i]) if (ev_kind[i] == EOC_R) begin
      from_c0 = 0;
      foreach (ev_time[j]) if (ev_kind[j] == TRK_R && at(ev_time[i], ev_time[j] + 12 * TCLK)) from_c0 = 1;
      check("eoc_c12", from_c0, $sformatf("EOC rose at %.3f ns, not at c12", ev_time[i]));
      check("eoc_c12", at(first_after(EOC_F, ev_time[i]), ev_time[i] + TCLK), "EOC not high for exactly c12");
    end
  endtask

  // ---- cases ----------------------------------------------------------------------------
  string kase, tag;
  real   vcal, vclip;

  initial begin
    if (!$value$plusargs("case=%s", kase)) $fatal(1, "logic_tb: no +case=ideal|offset");
    rst_n = 1'b0;
    if (kase == "ideal") run_ideal();
    else if (kase == "offset") begin
      if (!$value$plusargs("tag=%s", tag) || !$value$plusargs("vcal=%f", vcal) ||
          !$value$plusargs("vclip=%f", vclip))
        $fatal(1, "logic_tb: offset needs +tag=NAME +vcal=LSB +vclip=LSB");
      run_offset();
    end else $fatal(1, "logic_tb: +case=%s, not ideal or offset", kase);
    report();
    $finish;
  end

  // eight DC levels as adc_dc's, the middle codes, both ends and beyond them
  real levels[14] = '{447.5, -447.5, 319.5, -319.5, 191.5, -191.5, 63.5, -63.5,
                    0.5, -0.5, 511.5, -511.5, 700.0, -700.0};

  task automatic run_ideal();
    int  code;
    bit  got;
    // the first conversion after reset, the input live at +447.5 LSB from time 0
    vid_next = levels[0] * LSB;
    drive(vid_next);
    t_ast.push_back(0.0);
    #3000.0 rst_n = 1'b1;
    t_rel.push_back($realtime);
    dac_on = 1;
    foreach (levels[m]) begin
      vid_next = levels[m] * LSB;  // sampled at the next trk fall
      convert_level($sformatf("dc_code_%+.1f", levels[m]), levels[m], 0, m == 0 ? 50 : 14);
    end

    // both comparator outputs falling (a tie) set both of the SR latch's outputs high: CMPP =
    // CMPN = 1 reads as 1, so every bit is 1 and the conversion ends as usual
    vid_next = -200.5 * LSB;
    force u_dut.cmp_p = 1'b1;
    force u_dut.cmp_n = 1'b1;
    wait_code(14, code, got);
    release u_dut.cmp_p;
    release u_dut.cmp_n;
    check("tie_high", got, "no EOC");
    if (got) check("tie_high", code == 1023, $sformatf("code %0d, not 1023", code));
    vid_next = 100.5 * LSB;  // the next conversion is a normal one again; its LSB decision is 0
    convert_level("tie_high_next", 100.5, 0, 14);

    // an undecided comparator: its outputs stay high, so the NAND latch holds the previous
    // decision; the conversion goes on with it (no redundancy: the code is off by what was lost)
    // c2 alone (bit 9), holding 100.5 LSB's last decision (0): 200.5 LSB reads 511, not 712
    vid_next = 200.5 * LSB;
    convert_held("hold_c2", 200.5, 2, 2);
    vid_next = 100.5 * LSB;
    convert_level("hold_c2_next", 100.5, 0, 14);
    // c5..c7 (bits 6..4), holding c4's decision (bit 7, 0): -200.5 LSB reads 271, not 311
    vid_next = -200.5 * LSB;
    convert_held("hold_c5_c7", -200.5, 5, 7);
    vid_next = 100.5 * LSB;
    convert_level("hold_c5_c7_next", 100.5, 0, 14);

    // a second reset in mid-conversion: c6's high half, for 2.4 cycles
    vid_next = -300.5 * LSB;
    #((0.5 + 6.3) * TCLK);  // from c12's falling edge: c0 + 6.3 periods
    rst_n = 1'b0;
    t_ast.push_back($realtime);
    #0.001;
    check("reset_mid_conversion", u_dut.trk === 1'b0 && u_dut.eq === 1'b0 && u_dut.cmp_clk === 1'b0 &&
           u_dut.dp === '0 && u_dut.dn === '0 && eoc === 1'b0 && dout === '0,
           $sformatf("outputs at reset: trk %b eq %b cmp_clk %b dp %b dn %b eoc %b dout %b",
                     u_dut.trk, u_dut.eq, u_dut.cmp_clk, u_dut.dp, u_dut.dn, eoc, dout));
    check("reset_mid_conversion", u_dut.cmp_p === 1'b0 && u_dut.cmp_n === 1'b0, "the model's comparator not cleared");
    #(2.4 * TCLK);
    rst_n = 1'b1;
    t_rel.push_back($realtime);
    convert_level("reset_mid_conversion", -300.5, 0, 50);
    foreach (levels[m]) if (m < 3) begin
      vid_next = levels[m] * LSB;
      convert_level("reset_mid_conversion", levels[m], 0, 14);
    end
    repeat (2) @(negedge clk);

    check_start("first_conversion", t_ast[0], t_rel[0]);
    check_start("reset_mid_conversion", t_ast[1], t_rel[1]);
    check_timing();
  endtask

  // the calibration with a comparator offset, input live at vcal from reset; codes within 1 LSB
  task automatic run_offset();
    string name;
    int cal_only;
    if (!$value$plusargs("cal_only=%d", cal_only)) cal_only = 0;
    prefix = {tag, "."};
    name = "cal_codes";
    vid_next = vcal * LSB;
    drive(vid_next);
    #3000.0 rst_n = 1'b1;
    if (cal_only) begin
      @(negedge u_dut.trk);   // CAL_A's sample; the first converting conversion samples levels[0]
      #1.0 vid_next = levels[0] * LSB;
    end else convert_level(name, vcal, 1, 50);
    for (int m = 0; m < 10; m++) begin
      vid_next = levels[m] * LSB;
      convert_level(name, levels[m], 1, (cal_only && m == 0) ? 50 : 14);
    end
    // beyond the end where the correction would pass 0 or 1023 (at the other end the raw code
    // clips first: the offset costs that end its last codes)
    vid_next = vclip * LSB;
    convert_level(name, vclip, 1, 14);
  endtask

  task automatic report();
    int nfail = 0;
    foreach (chk_name[i]) begin
      $display("logic_tb: check %s: %s", chk_name[i], chk_fails[i] ? "FAIL" : "pass");
      if (chk_fails[i]) nfail++;
    end
    $display("logic_tb: case %s: %0d of %0d checks failed", kase, nfail, chk_name.size());
  endtask

endmodule
