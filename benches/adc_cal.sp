adc_cal: offset calibration after reset with the input at full scale, at the other end and over range, then codes (R3-1, R6-1)

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
* Three calibrations, each after a release of RST_N with the input held through CAL_A and CAL_B:
* 1: +512 LSB (full scale) from power-up, then +447.5, -447.5 and +0.5 LSB
* 2: -512 LSB, then +0.5 LSB
* 3: over range, VIP 1.1 V and VIN 0 V (+563 LSB at 0.55 V common mode), then +0.5 LSB
* A release at (n + 0.95) periods starts CAL_A's c0 at (n + 4.5): the synchroniser and two idle cycles.
.param tclk  = {1/1.3e6}        $ clock period: 1.3 MHz, 13 cycles a conversion, 100 kS/s
.param tedge = 2n               $ edges of the bench's clock, reset and the logic's bridges
.param trst  = {1.95*tclk}      $ RST_N released at the pin, between rising edges 2 and 3
.param tcal  = {5.5*tclk}       $ c0 of calibration 1's CAL_A, rising edge 6
.param tc0   = {tcal + 26*tclk} $ c0 of its first converting cycle, after CAL_A and CAL_B
.param tconv = {13*tclk}        $ one conversion
.param trs2  = {tc0 + 2*tconv + 12.7*tclk}  $ RST_N low again, once the third code is read
.param trl2  = {trs2 + 1.75*tclk}           $ and released, at (n + 0.95) periods
.param tcal2 = {trl2 + 3.55*tclk}           $ c0 of calibration 2's CAL_A
.param trs3  = {tcal2 + 38.7*tclk}          $ RST_N low again, once calibration 2's code is read
.param trl3  = {trs3 + 1.75*tclk}           $ and released
.param tcal3 = {trl3 + 3.55*tclk}           $ c0 of calibration 3's CAL_A
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param lcal1 = 512              $ through calibration 1, in LSB: full scale
.param lcal2 = -512             $ through calibration 2: the other end
.param vip3  = 1.1              $ through calibration 3: VIP, over range (the input range is 0 to 1.1 V)
.param vin3  = 0                $ and VIN
.param l0 = 447.5               $ calibration 1's first conversion
.param l1 = -447.5              $ its second
.param l2 = 0.5                 $ its third, and the one after calibrations 2 and 3: mid-code of 512
.param tmax  = 20n              $ largest time step (make converge: 5n)
* the input moves to a conversion's level half a cycle before its c0 (after the last decision before)
.func tlev(m) {tc0 + m*tconv - 0.5*tclk}
.csparam tper   = {tclk}
.csparam tcal   = {tcal}
.csparam tfirst = {tc0}
.csparam tcal2  = {tcal2}
.csparam tcal3  = {tcal3}
.csparam tstop  = {tcal3 + 26*tclk + 12.75*tclk}
.csparam vth    = {vdd/2}
.csparam lsbv   = {lsb}
.csparam tmaxs  = {tmax}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
Vvdd  vdd  0 PWL(0 0 1u {vdd})
Vvss  vss  0 0
Vref  vref_s 0 PWL(0 0 1u {vref})
Rref  vref_s vref 10

*---- INPUT ----------------------------------------------------------------------------------------
* through 1 kohm with 2 pF at each pin; ramped from 0 with the supplies to +512 LSB, and live through
* each reset and calibration; each calibration's input set during the reset before it
Vip vip_s 0 PWL(0 0 1u {vcm + lcal1*lsb/2}
+ {tlev(0)} {vcm + lcal1*lsb/2}  {tlev(0)+tedge} {vcm + l0*lsb/2}
+ {tlev(1)} {vcm + l0*lsb/2}  {tlev(1)+tedge} {vcm + l1*lsb/2}
+ {tlev(2)} {vcm + l1*lsb/2}  {tlev(2)+tedge} {vcm + l2*lsb/2}
+ {trs2} {vcm + l2*lsb/2}  {trs2+tedge} {vcm + lcal2*lsb/2}
+ {tcal2 + 25.5*tclk} {vcm + lcal2*lsb/2}  {tcal2 + 25.5*tclk + tedge} {vcm + l2*lsb/2}
+ {trs3} {vcm + l2*lsb/2}  {trs3 + tedge} {vip3}
+ {tcal3 + 25.5*tclk} {vip3}  {tcal3 + 25.5*tclk + tedge} {vcm + l2*lsb/2})
Vin vin_s 0 PWL(0 0 1u {vcm - lcal1*lsb/2}
+ {tlev(0)} {vcm - lcal1*lsb/2}  {tlev(0)+tedge} {vcm - l0*lsb/2}
+ {tlev(1)} {vcm - l0*lsb/2}  {tlev(1)+tedge} {vcm - l1*lsb/2}
+ {tlev(2)} {vcm - l1*lsb/2}  {tlev(2)+tedge} {vcm - l2*lsb/2}
+ {trs2} {vcm - l2*lsb/2}  {trs2+tedge} {vcm - lcal2*lsb/2}
+ {tcal2 + 25.5*tclk} {vcm - lcal2*lsb/2}  {tcal2 + 25.5*tclk + tedge} {vcm - l2*lsb/2}
+ {trs3} {vcm - l2*lsb/2}  {trs3 + tedge} {vin3}
+ {tcal3 + 25.5*tclk} {vin3}  {tcal3 + 25.5*tclk + tedge} {vcm - l2*lsb/2})
Rip vip_s vip 1k
Cip vip 0 2p
Rin vin_s vin 1k
Cin vin 0 2p

*---- CLOCK AND RESET ------------------------------------------------------------------------------
* real edges through 1 kohm into the macro's input buffers (kit cells)
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd} {trs2} {vdd} {trs2 + tedge} 0 {trl2} 0
+ {trl2 + tedge} {vdd} {trs3} {vdd} {trs3 + tedge} 0 {trl3} 0 {trl3 + tedge} {vdd})
Rclk  clk_s  clk_r  1k
Rrst  rstn_s rstn_r 1k
* clock input buffer as in spice/sar10.spice, reset buffer buf_1
Xbclk clk  clk_r  vdd vss sg13g2_buf_4
Xbrst rstn rstn_r vdd vss sg13g2_buf_1

*---- THE ANALOG FRONT END, TRANSISTORS ------------------------------------------------------------
Xafe vdd vss vref vip vin trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ cmpp cmpn sar10_afe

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
+ [leq eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ldn8 ldn7 ldn6 ldn5 ldn4 ldn3 ldn2 ldn1 ldn0
+  ldp8 ldp7 ldp6 ldp5 ldp4 ldp3 ldp2 ldp1 ldp0 lcmpclk ltrk] to_analog
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=1n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}
* the logic's controls reach the front end's buffers through 1 kohm (a kit cell's output impedance)
Rtrk  ltrk trk 1k
Req   leq eq 1k
Rcclk lcmpclk cmpclk 1k
Rdp0 ldp0 dp0 1k
Rdp1 ldp1 dp1 1k
Rdp2 ldp2 dp2 1k
Rdp3 ldp3 dp3 1k
Rdp4 ldp4 dp4 1k
Rdp5 ldp5 dp5 1k
Rdp6 ldp6 dp6 1k
Rdp7 ldp7 dp7 1k
Rdp8 ldp8 dp8 1k
Rdn0 ldn0 dn0 1k
Rdn1 ldn1 dn1 1k
Rdn2 ldn2 dn2 1k
Rdn3 ldn3 dn3 1k
Rdn4 ldn4 dn4 1k
Rdn5 ldn5 dn5 1k
Rdn6 ldn6 dn6 1k
Rdn7 ldn7 dn7 1k
Rdn8 ldn8 dn8 1k

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
save eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 xafe.topp xafe.topn xafe.eq_i
tran 5n $&tstop 0 $&tmaxs
* Equaliser, at its buffered gate, in each calibration: the plates' difference when it closes
* (CAL_A's residue, with bit 4's swap near an end), just before it opens (what is left), and 200 ns
* after it opens, before CAL_B returns the bottom plates (what its opening injected). In LSB; the
* figures are the largest magnitudes of the three calibrations.
let vd = v(xafe.topp) - v(xafe.topn)
let eq_start = vector(3)
let eq_res = vector(3)
let eq_inj = vector(3)
let k = 0
while k < 3
  let kk = k + 1
  meas tran t_eq_on when v(xafe.eq_i)=$&vth rise=$&kk
  meas tran t_eq_off when v(xafe.eq_i)=$&vth fall=$&kk
  let t1 = t_eq_on - 2n
  let t2 = t_eq_off - 5n
  let t3 = t_eq_off + 200n
  meas tran vd_on find vd at=$&t1
  meas tran vd_off find vd at=$&t2
  meas tran vd_inj find vd at=$&t3
  let eq_start[k] = vd_on/lsbv
  let eq_res[k] = abs(vd_off)/lsbv
  let eq_inj[k] = abs(vd_inj - vd_off)/lsbv
  let k = k + 1
end
let eq_start1_lsb = eq_start[0]
let eq_start2_lsb = eq_start[1]
let eq_start3_lsb = eq_start[2]
let eq_res1_lsb = eq_res[0]
let eq_res2_lsb = eq_res[1]
let eq_res3_lsb = eq_res[2]
let eq_res_lsb = max(eq_res[0], max(eq_res[1], eq_res[2]))
let eq_inj_lsb = max(eq_inj[0], max(eq_inj[1], eq_inj[2]))
print eq_start1_lsb eq_start2_lsb eq_start3_lsb eq_res1_lsb eq_res2_lsb eq_res3_lsb eq_res_lsb eq_inj_lsb
* codes on a uniform time grid (a new plot); the run must have reached its end, or no figure
linearize eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
let tend = time[length(time) - 1]
let tgrid = time[1] - time[0]
* read mid c12: each calibration's CAL_A code (offset zero, no EOC; with bit 5 flipped where the
* calibration swapped bit 4), then the conversions that follow it; ideal = floor(level) + 512
let nr = 8
let tread = vector(nr)
let lev = 0*vector(nr)
let wanteoc = 0*vector(nr)
let tread[0] = tcal + 12.5*tper
let tread[1] = tfirst + 12.5*tper
let tread[2] = tfirst + 25.5*tper
let tread[3] = tfirst + 38.5*tper
let tread[4] = tcal2 + 12.5*tper
let tread[5] = tcal2 + 38.5*tper
let tread[6] = tcal3 + 12.5*tper
let tread[7] = tcal3 + 38.5*tper
let lev[1] = 447.5
let lev[2] = -447.5
let lev[3] = 0.5
let lev[5] = 0.5
let lev[7] = 0.5
let wanteoc[1] = 1
let wanteoc[2] = 1
let wanteoc[3] = 1
let wanteoc[5] = 1
let wanteoc[7] = 1
let code = vector(nr)
let err = vector(nr)
let eocok = 1
let m = 0
while m < nr
  let i = floor(tread[m]/tgrid + 0.5)
  let code[m] = (d0[i] gt vth) + 2*(d1[i] gt vth) + 4*(d2[i] gt vth)
  + + 8*(d3[i] gt vth) + 16*(d4[i] gt vth) + 32*(d5[i] gt vth) + 64*(d6[i] gt vth)
  + + 128*(d7[i] gt vth) + 256*(d8[i] gt vth) + 512*(d9[i] gt vth)
  let err[m] = code[m] - (floor(lev[m]) + 512)
  if (eoc[i] gt vth) ne wanteoc[m]
    let eocok = 0
  end
  let m = m + 1
end
let code_cal_a = code[0]
let code_pos = code[1]
let code_neg = code[2]
let code_mid = code[3]
let code_cal_a2 = code[4]
let code_mid2 = code[5]
let code_cal_a3 = code[6]
let code_mid3 = code[7]
print code_cal_a code_pos code_neg code_mid code_cal_a2 code_mid2 code_cal_a3 code_mid3
* EOC low in each CAL_A's c12 and high in each conversion's: else the codes are not the conversions'
if eocok = 1 & tend >= tstop - 1n
  * codes within 2 LSB at +447.5, -447.5 and +0.5 LSB after calibration 1
  let code_err_lsb = max(abs(err[1]), max(abs(err[2]), abs(err[3])))
  * offset left after calibration 1: the code error at +0.5 LSB (the floor leaves 0 to 1 LSB)
  let ofs_err_lsb = abs(err[3])
  * the same after each calibration with the input at an end or over range (R6-1)
  let ends_err_lsb = max(abs(err[3]), max(abs(err[5]), abs(err[7])))
  print code_err_lsb ofs_err_lsb ends_err_lsb
else
  echo "adc_cal: EOC not as expected at a read, or the run ended early: no code figure"
end
.endc
.end
