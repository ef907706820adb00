cosim_check: sar_logic in d_cosim (Verilator, sar_cosim's vectors), two reset sequences with their calibration, every output bit checked

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk   = {1/1.3e6}         $ clock period, 1.3 MHz, 13 cycles a conversion
.param tedge  = 2n                $ edge of every drive and bridge
.param tramp  = 1u                $ supplies ramp from 0
.param trst   = 1.5u              $ rst_n first released (rising clk edge n at (n+0.5) T)
.param n0     = {ceil(trst/tclk - 0.5) + 3}  $ edge of the first c0: the fourth after the release
.param nr2    = {n0 + 4*13 + 3}   $ second reset: asserted in the low half of c3 of the fifth conversion
.param nrl    = {nr2 + 3}         $ and released 0.15 T after this edge
.param n0b    = {nrl + 4}         $ edge of the first c0 after the second reset
.param tc0    = {(n0 + 0.5)*tclk}
.param tc0b   = {(n0b + 0.5)*tclk}
.param tconv  = {13*tclk}         $ one conversion
* the latch output of decision j (0..9) of conversion m settles 0.25 T into c(j+2)'s high half
.func tset(m, j)  {tc0 + m*tconv + (j + 2.25)*tclk}
.func tsetb(m, j) {tc0b + m*tconv + (j + 2.25)*tclk}
.csparam vth    = {vdd/2}         $ logic threshold of the checks
.csparam tper   = {tclk}
.csparam nc0    = {n0}
.csparam nc0b   = {n0b}
.csparam nrst2  = {nr2}
.csparam nfirst = {ceil(tramp/tclk - 0.5) + 1}
.csparam nlast  = {n0b + 4*13}
.csparam tstop  = {(n0b + 4*13 + 1.6)*tclk}

*---- SUPPLIES, RAMPED FROM 0 ----------------------------------------------------------------------
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Vvss vss 0 0

*---- DRIVES ---------------------------------------------------------------------------------------
* real edges through 1 kohm into kit buffers
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd}
+ {(nr2 + 1.15)*tclk} {vdd} {(nr2 + 1.15)*tclk + tedge} 0
+ {(nrl + 0.65)*tclk} 0 {(nrl + 0.65)*tclk + tedge} {vdd})
* comparator latch outputs, decision by decision (ties: both low, then both high, in turn)
Vcmpp cmpp_s 0 PWL(0 0
+ {tset(0,0)} 0 {tset(0,0)+tedge} {vdd}  {tset(0,1)} {vdd} {tset(0,1)+tedge} 0
+ {tset(0,2)} 0 {tset(0,2)+tedge} {vdd}  {tset(0,3)} {vdd} {tset(0,3)+tedge} 0
+ {tset(0,4)} 0 {tset(0,4)+tedge} {vdd}  {tset(0,5)} {vdd} {tset(0,5)+tedge} 0
+ {tset(0,7)} 0 {tset(0,7)+tedge} {vdd}  {tset(0,8)} {vdd} {tset(0,8)+tedge} 0
+ {tset(0,9)} 0 {tset(0,9)+tedge} {vdd}  {tset(1,1)} {vdd} {tset(1,1)+tedge} 0
+ {tset(1,2)} 0 {tset(1,2)+tedge} {vdd}  {tset(1,3)} {vdd} {tset(1,3)+tedge} 0
+ {tset(1,4)} 0 {tset(1,4)+tedge} {vdd}  {tset(1,5)} {vdd} {tset(1,5)+tedge} 0
+ {tset(1,8)} 0 {tset(1,8)+tedge} {vdd}  {tset(1,9)} {vdd} {tset(1,9)+tedge} 0
+ {tset(2,1)} 0 {tset(2,1)+tedge} {vdd}  {tset(2,2)} {vdd} {tset(2,2)+tedge} 0
+ {tset(2,3)} 0 {tset(2,3)+tedge} {vdd}  {tset(2,4)} {vdd} {tset(2,4)+tedge} 0
+ {tset(2,5)} 0 {tset(2,5)+tedge} {vdd}  {tset(2,7)} {vdd} {tset(2,7)+tedge} 0
+ {tset(2,8)} 0 {tset(2,8)+tedge} {vdd}  {tset(2,9)} {vdd} {tset(2,9)+tedge} 0
+ {tset(3,1)} 0 {tset(3,1)+tedge} {vdd}  {tset(3,2)} {vdd} {tset(3,2)+tedge} 0
+ {tset(3,3)} 0 {tset(3,3)+tedge} {vdd}  {tset(3,4)} {vdd} {tset(3,4)+tedge} 0
+ {tset(3,5)} 0 {tset(3,5)+tedge} {vdd}  {tset(3,6)} {vdd} {tset(3,6)+tedge} 0
+ {tset(3,7)} 0 {tset(3,7)+tedge} {vdd}  {tset(3,8)} {vdd} {tset(3,8)+tedge} 0
+ {tset(3,9)} 0 {tset(3,9)+tedge} {vdd}  {tsetb(0,0)} {vdd} {tsetb(0,0)+tedge} 0
+ {tsetb(0,9)} 0 {tsetb(0,9)+tedge} {vdd}  {tsetb(2,0)} {vdd} {tsetb(2,0)+tedge} 0
+ {tsetb(2,7)} 0 {tsetb(2,7)+tedge} {vdd}  {tsetb(2,8)} {vdd} {tsetb(2,8)+tedge} 0
+ {tsetb(2,9)} 0 {tsetb(2,9)+tedge} {vdd}  {tsetb(3,1)} {vdd} {tsetb(3,1)+tedge} 0
+ {tsetb(3,6)} 0 {tsetb(3,6)+tedge} {vdd})
Vcmpn cmpn_s 0 PWL(0 0
+ {tset(0,1)} 0 {tset(0,1)+tedge} {vdd}  {tset(0,2)} {vdd} {tset(0,2)+tedge} 0
+ {tset(0,3)} 0 {tset(0,3)+tedge} {vdd}  {tset(0,4)} {vdd} {tset(0,4)+tedge} 0
+ {tset(0,5)} 0 {tset(0,5)+tedge} {vdd}  {tset(0,7)} {vdd} {tset(0,7)+tedge} 0
+ {tset(0,8)} 0 {tset(0,8)+tedge} {vdd}  {tset(0,9)} {vdd} {tset(0,9)+tedge} 0
+ {tset(1,1)} 0 {tset(1,1)+tedge} {vdd}  {tset(1,2)} {vdd} {tset(1,2)+tedge} 0
+ {tset(1,3)} 0 {tset(1,3)+tedge} {vdd}  {tset(1,4)} {vdd} {tset(1,4)+tedge} 0
+ {tset(1,5)} 0 {tset(1,5)+tedge} {vdd}  {tset(1,8)} {vdd} {tset(1,8)+tedge} 0
+ {tset(1,9)} 0 {tset(1,9)+tedge} {vdd}  {tset(2,1)} {vdd} {tset(2,1)+tedge} 0
+ {tset(2,2)} 0 {tset(2,2)+tedge} {vdd}  {tset(2,3)} {vdd} {tset(2,3)+tedge} 0
+ {tset(2,4)} 0 {tset(2,4)+tedge} {vdd}  {tset(2,5)} {vdd} {tset(2,5)+tedge} 0
+ {tset(2,7)} 0 {tset(2,7)+tedge} {vdd}  {tset(2,8)} {vdd} {tset(2,8)+tedge} 0
+ {tset(2,9)} 0 {tset(2,9)+tedge} {vdd}  {tset(3,0)} {vdd} {tset(3,0)+tedge} 0
+ {tset(3,1)} 0 {tset(3,1)+tedge} {vdd}  {tset(3,2)} {vdd} {tset(3,2)+tedge} 0
+ {tset(3,3)} 0 {tset(3,3)+tedge} {vdd}  {tset(3,4)} {vdd} {tset(3,4)+tedge} 0
+ {tset(3,5)} 0 {tset(3,5)+tedge} {vdd}  {tset(3,6)} {vdd} {tset(3,6)+tedge} 0
+ {tset(3,7)} 0 {tset(3,7)+tedge} {vdd}  {tset(3,8)} {vdd} {tset(3,8)+tedge} 0
+ {tset(3,9)} 0 {tset(3,9)+tedge} {vdd}  {tset(4,0)} {vdd} {tset(4,0)+tedge} 0
+ {tsetb(0,0)} 0 {tsetb(0,0)+tedge} {vdd}  {tsetb(0,9)} {vdd} {tsetb(0,9)+tedge} 0
+ {tsetb(2,0)} 0 {tsetb(2,0)+tedge} {vdd}  {tsetb(2,7)} {vdd} {tsetb(2,7)+tedge} 0
+ {tsetb(2,8)} 0 {tsetb(2,8)+tedge} {vdd}  {tsetb(2,9)} {vdd} {tsetb(2,9)+tedge} 0
+ {tsetb(3,1)} 0 {tsetb(3,1)+tedge} {vdd}  {tsetb(3,6)} {vdd} {tsetb(3,6)+tedge} 0)
Rclk  clk_s  clk_r  1k
Rrst  rstn_s rstn_r 1k
Rcmpp cmpp_s cmpp_r 1k
Rcmpn cmpn_s cmpn_r 1k
Xbclk  clk   clk_r  vdd vss sg13g2_buf_1
Xbrst  rstn  rstn_r vdd vss sg13g2_buf_1
Xbcmpp cmpp  cmpp_r vdd vss sg13g2_buf_1
Xbcmpn cmpn  cmpn_r vdd vss sg13g2_buf_1

*---- LOGIC IN D_COSIM -----------------------------------------------------------------------------
* bridges in sar_cosim's vector order (rtl/sar_cosim.sv)
* in[3:0] = {cmp_n, cmp_p, rst_n, clk}
Ain [cmpn cmpp rstn clk] [q_cmpn q_cmpp q_rstn q_clk] to_logic
* out[31:0] = {eq, eoc, dout[9:0], dn[8:0], dp[8:0], cmp_clk, trk}
Alogic [q_cmpn q_cmpp q_rstn q_clk]
+ [q_eq q_eoc q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+  q_dn8 q_dn7 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1 q_dn0
+  q_dp8 q_dp7 q_dp6 q_dp5 q_dp4 q_dp3 q_dp2 q_dp1 q_dp0 q_cmpclk q_trk] sar
Aout [q_eq q_eoc q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+  q_dn8 q_dn7 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1 q_dn0
+  q_dp8 q_dp7 q_dp6 q_dp5 q_dp4 q_dp3 q_dp2 q_dp1 q_dp0 q_cmpclk q_trk]
+ [eqo eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp_clk trk] to_analog
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

*---- LOADS ----------------------------------------------------------------------------------------
* each output drives a kit inverter, as the buffers in sar10 and sar10_afe
Xleq   eq_l   eqo     vdd vss sg13g2_inv_1
Xleoc  eoc_l  eoc     vdd vss sg13g2_inv_1
Xltrk  trk_l  trk     vdd vss sg13g2_inv_1
Xlcclk cclk_l cmp_clk vdd vss sg13g2_inv_1
Xldp0 dp0_l dp0 vdd vss sg13g2_inv_1
Xldp1 dp1_l dp1 vdd vss sg13g2_inv_1
Xldp2 dp2_l dp2 vdd vss sg13g2_inv_1
Xldp3 dp3_l dp3 vdd vss sg13g2_inv_1
Xldp4 dp4_l dp4 vdd vss sg13g2_inv_1
Xldp5 dp5_l dp5 vdd vss sg13g2_inv_1
Xldp6 dp6_l dp6 vdd vss sg13g2_inv_1
Xldp7 dp7_l dp7 vdd vss sg13g2_inv_1
Xldp8 dp8_l dp8 vdd vss sg13g2_inv_1
Xldn0 dn0_l dn0 vdd vss sg13g2_inv_1
Xldn1 dn1_l dn1 vdd vss sg13g2_inv_1
Xldn2 dn2_l dn2 vdd vss sg13g2_inv_1
Xldn3 dn3_l dn3 vdd vss sg13g2_inv_1
Xldn4 dn4_l dn4 vdd vss sg13g2_inv_1
Xldn5 dn5_l dn5 vdd vss sg13g2_inv_1
Xldn6 dn6_l dn6 vdd vss sg13g2_inv_1
Xldn7 dn7_l dn7 vdd vss sg13g2_inv_1
Xldn8 dn8_l dn8 vdd vss sg13g2_inv_1
Xld0 d0_l d0 vdd vss sg13g2_inv_1
Xld1 d1_l d1 vdd vss sg13g2_inv_1
Xld2 d2_l d2 vdd vss sg13g2_inv_1
Xld3 d3_l d3 vdd vss sg13g2_inv_1
Xld4 d4_l d4 vdd vss sg13g2_inv_1
Xld5 d5_l d5 vdd vss sg13g2_inv_1
Xld6 d6_l d6 vdd vss sg13g2_inv_1
Xld7 d7_l d7 vdd vss sg13g2_inv_1
Xld8 d8_l d8 vdd vss sg13g2_inv_1
Xld9 d9_l d9 vdd vss sg13g2_inv_1

*---- RUN AND CHECKS -------------------------------------------------------------------------------
.control
save clk trk eqo cmp_clk eoc dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
tran 1n $&tstop 0 20n
* sampling (DR11): trk falls at the falling clk edge of c1, cmp_clk rises half a period later
* (through two bridges and d_cosim's 1 ns); the synchroniser is not visible through d_cosim
meas tran t_trk_fall when v(trk)=vth fall=1
let t_from = t_trk_fall - 0.25*tper
meas tran t_clk_fall when v(clk)=vth fall=1 td=$&t_from
meas tran t_cmp_rise when v(cmp_clk)=vth rise=1
let fall_ns = (t_trk_fall - t_clk_fall)*1e9
let cmp_ns = (t_cmp_rise - t_trk_fall)*1e9
echo "trk_fall_ns = $&fall_ns"
echo "cmp_first_ns = $&cmp_ns"
linearize
* outputs as words: ctl = trk + 2 cmp_clk + 4 eoc + 8 eq; dp, dn and dout bit k at weight 2^k
let ctl = (v(trk) gt vth) + 2*(v(cmp_clk) gt vth) + 4*(v(eoc) gt vth) + 8*(v(eqo) gt vth)
let wdp = (v(dp0) gt vth) + 2*(v(dp1) gt vth) + 4*(v(dp2) gt vth) + 8*(v(dp3) gt vth)
+ + 16*(v(dp4) gt vth) + 32*(v(dp5) gt vth) + 64*(v(dp6) gt vth) + 128*(v(dp7) gt vth)
+ + 256*(v(dp8) gt vth)
let wdn = (v(dn0) gt vth) + 2*(v(dn1) gt vth) + 4*(v(dn2) gt vth) + 8*(v(dn3) gt vth)
+ + 16*(v(dn4) gt vth) + 32*(v(dn5) gt vth) + 64*(v(dn6) gt vth) + 128*(v(dn7) gt vth)
+ + 256*(v(dn8) gt vth)
let wd = (v(d0) gt vth) + 2*(v(d1) gt vth) + 4*(v(d2) gt vth) + 8*(v(d3) gt vth)
+ + 16*(v(d4) gt vth) + 32*(v(d5) gt vth) + 64*(v(d6) gt vth) + 128*(v(d7) gt vth)
+ + 256*(v(d8) gt vth) + 512*(v(d9) gt vth)
let tstep = time[1] - time[0]
* Conversions, in order: first c0 edge, kind (0 CAL_A, 1 CAL_B, 2 RUN), the ten decisions, the
* code that the plates stand for after c11's falling edge, and dout from c11's falling edge on
* (R6-2). The second reset comes in c3 of conversion 4.
*   0 CAL_A 0x2A5 (677)             plates 677; dout 677 (no offset yet)
*   1 CAL_B 0x2A2 (674)             ofs = 674 - 677 = -3; dout = 674 + 3 = 677
*   2 RUN   0x15A (346)             dout 349
*   3 RUN   ties, read as 1: 1023   dout 1026, clipped to 1023
*   4 RUN   1, 1, then reset
*   5 CAL_A 0x001, bits 9..5 all 0  bit 4's plates swap at c11's falling edge (R6-1): plates and
*                                   dout 0x021 (33)
*   6 CAL_B 0x3FF                   ofs = 1023 - 33 = 990, held at 15; dout 1008
*   7 RUN   0x005                   dout 5 - 15, clipped to 0
*   8 RUN   0x20F (527)             dout 512
*   9 RUN   its c0 only
let cstart = vector(10)
let ckind = vector(10)
let ccode = vector(10)
let cpat = vector(10)
let cdout = vector(10)
let cstart[0] = nc0
let cstart[1] = nc0 + 13
let cstart[2] = nc0 + 26
let cstart[3] = nc0 + 39
let cstart[4] = nc0 + 52
let cstart[5] = nc0b
let cstart[6] = nc0b + 13
let cstart[7] = nc0b + 26
let cstart[8] = nc0b + 39
let cstart[9] = nc0b + 52
let ckind[0] = 0
let ckind[1] = 1
let ckind[2] = 2
let ckind[3] = 2
let ckind[4] = 2
let ckind[5] = 0
let ckind[6] = 1
let ckind[7] = 2
let ckind[8] = 2
let ckind[9] = 2
let ccode[0] = 677
let ccode[1] = 674
let ccode[2] = 346
let ccode[3] = 1023
let ccode[4] = 1023
let ccode[5] = 1
let ccode[6] = 1023
let ccode[7] = 5
let ccode[8] = 527
let ccode[9] = 0
let cpat = ccode
let cpat[5] = 33
let cdout[0] = 677
let cdout[1] = 677
let cdout[2] = 349
let cdout[3] = 1023
let cdout[4] = 0
let cdout[5] = 33
let cdout[6] = 1008
let cdout[7] = 0
let cdout[8] = 512
let cdout[9] = 0
let matches = 0
let checks = 0
* rising edge n at (n + 0.5) T; checks from edge nfirst to nlast, the c0 after conversion 8
let n = nfirst
while n <= nlast
  let h = 0
  while h < 2
    let t = (n + 0.9 + 0.5*h) * tper
    let i = floor(t/tstep + 0.5)
    let ectl = 0
    let edout = 0
    let edp = 0
    let edn = 0
    * conversion in progress, and whether the second reset holds everything at 0
    let c = -1
    let q = 0
    while q < 10
      if n >= cstart[q]
        let c = q
      end
      let q = q + 1
    end
    let held = 0
    if n > nrst2
      if n < nc0b
        let held = 1
      end
    end
    if n = nrst2
      if h = 1
        let held = 1
      end
    end
    if c >= 0
      if held = 0
        let j = n - cstart[c]
        let kind = ckind[c]
        * trk: c0 and the high half of c1, not in CAL_B
        if kind ne 1
          if j = 0
            let ectl = ectl + 1
          end
          if j = 1
            if h = 0
              let ectl = ectl + 1
            end
          end
        end
        * cmp_clk: the high halves of c2..c11
        if j >= 2
          if j <= 11
            if h = 0
              let ectl = ectl + 2
            end
          end
        end
        * eoc in c12 of RUN; eq in CAL_A from c11's falling edge to the end of c12
        if j = 12
          if kind = 2
            let ectl = ectl + 4
          end
          if kind = 0
            let ectl = ectl + 8
          end
        end
        if j = 11
          if h = 1
            if kind = 0
              let ectl = ectl + 8
            end
          end
        end
        * dout: this conversion's from c11's falling edge, the one before in the same sequence
        * before it
        let late = 0
        if j = 12
          let late = 1
        end
        if j = 11
          if h = 1
            let late = 1
          end
        end
        if late = 1
          let edout = cdout[c]
        else
          if c ne 0
            if c ne 5
              let edout = cdout[c - 1]
            end
          end
        end
        * plates: bit k (dp[k] is code bit k+1) set at the falling edge of c(10-k), then as the
        * pattern's code from c11's falling edge (CAL_A's swap); in the high half of CAL_B's c0
        * the plates still hold CAL_A's pattern (no trk to clear them)
        let code = ccode[c]
        if late = 1
          let code = cpat[c]
        end
        let k = 0
        while k < 9
          let sk = 0
          if j > 10 - k
            let sk = 1
          end
          if j = 10 - k
            if h = 1
              let sk = 1
            end
          end
          let b = floor(code/2^(k+1)) - 2*floor(code/2^(k+2))
          if j = 0
            if h = 0
              if kind = 1
                let sk = 1
                let b = floor(cpat[c - 1]/2^(k+1)) - 2*floor(cpat[c - 1]/2^(k+2))
              end
            end
          end
          let edp = edp + sk*b*2^k
          let edn = edn + sk*(1-b)*2^k
          let k = k + 1
        end
      end
    end
    * compare bit by bit: 4 control bits, 9 dp, 9 dn, 10 dout. A comparison that fails to
    * evaluate adds no match, and every check not matched counts as an error.
    let bit = 0
    while bit < 4
      let checks = checks + 1
      let matches = matches + ((floor(ectl/2^bit) - 2*floor(ectl/2^(bit+1))) eq (floor(ctl[i]/2^bit) - 2*floor(ctl[i]/2^(bit+1))))
      if (floor(ectl/2^bit) - 2*floor(ectl/2^(bit+1))) ne (floor(ctl[i]/2^bit) - 2*floor(ctl[i]/2^(bit+1)))
        echo "mismatch: control bit $&bit (0 trk, 1 cmp_clk, 2 eoc, 3 eq) after edge $&n, half $&h"
      end
      let bit = bit + 1
    end
    let bit = 0
    while bit < 9
      let checks = checks + 2
      let matches = matches + ((floor(edp/2^bit) - 2*floor(edp/2^(bit+1))) eq (floor(wdp[i]/2^bit) - 2*floor(wdp[i]/2^(bit+1))))
      let matches = matches + ((floor(edn/2^bit) - 2*floor(edn/2^(bit+1))) eq (floor(wdn[i]/2^bit) - 2*floor(wdn[i]/2^(bit+1))))
      if (floor(edp/2^bit) - 2*floor(edp/2^(bit+1))) ne (floor(wdp[i]/2^bit) - 2*floor(wdp[i]/2^(bit+1)))
        echo "mismatch: dp$&bit after edge $&n, half $&h"
      end
      if (floor(edn/2^bit) - 2*floor(edn/2^(bit+1))) ne (floor(wdn[i]/2^bit) - 2*floor(wdn[i]/2^(bit+1)))
        echo "mismatch: dn$&bit after edge $&n, half $&h"
      end
      let bit = bit + 1
    end
    let bit = 0
    while bit < 10
      let checks = checks + 1
      let matches = matches + ((floor(edout/2^bit) - 2*floor(edout/2^(bit+1))) eq (floor(wd[i]/2^bit) - 2*floor(wd[i]/2^(bit+1))))
      if (floor(edout/2^bit) - 2*floor(edout/2^(bit+1))) ne (floor(wd[i]/2^bit) - 2*floor(wd[i]/2^(bit+1)))
        echo "mismatch: d$&bit after edge $&n, half $&h"
      end
      let bit = bit + 1
    end
    let h = h + 1
  end
  let n = n + 1
end
* 32 outputs at two times a cycle; a check that did not run is an error
let planned = 64*(nlast - nfirst + 1)
let errors = planned - matches
if checks ne planned
  echo "cosim_check: $&checks checks ran, $&planned planned"
end
echo "cosim_checks = $&checks"
echo "cosim_errors = $&errors"
.endc

.end
