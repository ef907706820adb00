adc_dc: sar10_afe on transistors with sar_logic in d_cosim, offset calibration, eight DC levels

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk  = {1/1.3e6}        $ clock period: 1.3 MHz, 13 cycles a conversion, 100 kS/s
.param tedge = 2n               $ edges of the bench's clock, reset and the logic's bridges
.param duty  = 0.5              $ CLK's high share of a period (the datasheet's range is run at its ends)
.param trst  = 3u               $ RST_N released at the pin, between rising edges 3 and 4
.param tcal  = {7.5*tclk}       $ c0 of the calibration's first conversion (fourth edge after release)
.param tc0   = {tcal + 26*tclk} $ c0 of the first converting cycle, after the two calibration conversions
.param tconv = {13*tclk}        $ one conversion
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param lf    = 447.5            $ the first conversion after reset, in LSB
.param l0 = -447.5 l1 = -319.5 l2 = -191.5 l3 = -63.5
.param l4 =   63.5 l5 =  191.5 l6 =  319.5 l7 = 447.5
* the input moves to conversion m's level half a cycle before its c0 (after m-1's last decision)
.func tlev(m) {tc0 + m*tconv - 0.5*tclk}
.csparam tper  = {tclk}
.csparam tfirst = {tc0}
.csparam tstop  = {tc0 + 9*tconv}
.csparam vth    = {vdd/2}
.csparam lsbv   = {lsb}
.csparam vddv   = {vdd}
.csparam vrefv  = {vref}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
Vvdd  vdd  0 PWL(0 0 1u {vdd})
Vvss  vss  0 0
Vref  vref_s 0 PWL(0 0 1u {vref})
Rref  vref_s vref 10

*---- INPUT ----------------------------------------------------------------------------------------
* differential levels at 0.5 V common mode, through 1 kohm with 2 pF at each pin
* ramped from 0 with the supplies, so that the operating point at t = 0 is all zero
Vip vip_s 0 PWL(0 0 1u {vcm + lf*lsb/2}
+ {tlev(1)} {vcm + lf*lsb/2}  {tlev(1)+tedge} {vcm + l0*lsb/2}
+ {tlev(2)} {vcm + l0*lsb/2}  {tlev(2)+tedge} {vcm + l1*lsb/2}
+ {tlev(3)} {vcm + l1*lsb/2}  {tlev(3)+tedge} {vcm + l2*lsb/2}
+ {tlev(4)} {vcm + l2*lsb/2}  {tlev(4)+tedge} {vcm + l3*lsb/2}
+ {tlev(5)} {vcm + l3*lsb/2}  {tlev(5)+tedge} {vcm + l4*lsb/2}
+ {tlev(6)} {vcm + l4*lsb/2}  {tlev(6)+tedge} {vcm + l5*lsb/2}
+ {tlev(7)} {vcm + l5*lsb/2}  {tlev(7)+tedge} {vcm + l6*lsb/2}
+ {tlev(8)} {vcm + l6*lsb/2}  {tlev(8)+tedge} {vcm + l7*lsb/2})
Vin vin_s 0 PWL(0 0 1u {vcm - lf*lsb/2}
+ {tlev(1)} {vcm - lf*lsb/2}  {tlev(1)+tedge} {vcm - l0*lsb/2}
+ {tlev(2)} {vcm - l0*lsb/2}  {tlev(2)+tedge} {vcm - l1*lsb/2}
+ {tlev(3)} {vcm - l1*lsb/2}  {tlev(3)+tedge} {vcm - l2*lsb/2}
+ {tlev(4)} {vcm - l2*lsb/2}  {tlev(4)+tedge} {vcm - l3*lsb/2}
+ {tlev(5)} {vcm - l3*lsb/2}  {tlev(5)+tedge} {vcm - l4*lsb/2}
+ {tlev(6)} {vcm - l4*lsb/2}  {tlev(6)+tedge} {vcm - l5*lsb/2}
+ {tlev(7)} {vcm - l5*lsb/2}  {tlev(7)+tedge} {vcm - l6*lsb/2}
+ {tlev(8)} {vcm - l6*lsb/2}  {tlev(8)+tedge} {vcm - l7*lsb/2})
Rip vip_s vip 1k
Cip vip 0 2p
Rin vin_s vin 1k
Cin vin 0 2p

*---- CLOCK AND RESET ------------------------------------------------------------------------------
* real edges through 1 kohm into the macro's input buffers (kit cells)
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {duty*tclk - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})
Rclk  clk_s  clk_r  1k
Rrst  rstn_s rstn_r 1k
* clock input buffer as in spice/sar10.spice (buf_4 for about 40 flops), reset buffer buf_1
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
save i(vvdd) i(vref) eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 trk cmpclk cmpp cmpn xafe.topp xafe.topn xafe.trk_i xafe.clk_i
tran 5n $&tstop 0 20n
* DR11: the first decision of each conversion comes half a cycle after sampling ends. TRK's fall
* and CMPCLK's first rise after it, at the front end's own buffered nets, in the first conversion.
meas tran t_trk_fall when v(xafe.trk_i)=$&vth fall=1
meas tran t_clk_rise when v(xafe.clk_i)=$&vth rise=1
let trk_to_cmpclk_ns = (t_clk_rise - t_trk_fall)*1e9
print trk_to_cmpclk_ns
* Supply power of the front end with its glue (the logic runs in d_cosim and draws nothing), over
* the eight levels' conversions: afe_vdd_uw from VDD, afe_vref_uw from the reference. Printed only.
let ta = tfirst + 13*tper
meas tran iafe avg i(vvdd) from=$&ta to=$&tstop
meas tran iref avg i(vref) from=$&ta to=$&tstop
let afe_vdd_uw = -iafe*vddv*1e6
let afe_vref_uw = -iref*vrefv*1e6
print afe_vdd_uw afe_vref_uw
* read on a uniform time grid (a new plot), so that no measure is printed per bit; the run must
* have reached its end, or no figure is printed
linearize eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
let tend = time[length(time) - 1]
let tgrid = time[1] - time[0]
* levels in LSB: the first conversion after reset, then code0..code7
let lev = vector(9)
let lev[0] = 447.5
let lev[1] = -447.5
let lev[2] = -319.5
let lev[3] = -191.5
let lev[4] = -63.5
let lev[5] = 63.5
let lev[6] = 191.5
let lev[7] = 319.5
let lev[8] = 447.5
let code = vector(9)
let err = vector(9)
let valid = 0
let m = 0
while m < 9
  * mid c12 of conversion m: EOC high, dout holds the code
  let i = floor((tfirst + (13*m + 12.5)*tper)/tgrid + 0.5)
  let code[m] = (d0[i] gt vth) + 2*(d1[i] gt vth) + 4*(d2[i] gt vth)
  + + 8*(d3[i] gt vth) + 16*(d4[i] gt vth) + 32*(d5[i] gt vth) + 64*(d6[i] gt vth)
  + + 128*(d7[i] gt vth) + 256*(d8[i] gt vth) + 512*(d9[i] gt vth)
  let err[m] = abs(code[m] - (floor(lev[m]) + 512))
  let valid = valid + (eoc[i] gt vth)
  let m = m + 1
end
let code_first = code[0]
let code0 = code[1]
let code1 = code[2]
let code2 = code[3]
let code3 = code[4]
let code4 = code[5]
let code5 = code[6]
let code6 = code[7]
let code7 = code[8]
print code_first code0 code1 code2 code3 code4 code5 code6 code7
echo "eoc_seen = $&valid of 9"
* a conversion whose EOC was not high when read has no code: then no error figure is printed
if valid = 9 & tend >= tstop - 1n
  let code_err_lsb = vecmax(err)
  print code_err_lsb
else
  echo "adc_dc: EOC missing at a read, no code_err_lsb"
end
.endc
.end
