vddd_levels: VDDD apart from VDD, the logic's outputs into the front end's kit buffers and back

* VDDD feeds the logic, VDD the front end; their kit buffers take each other's levels with no level
* shifter. A logic output high is VDDD at a buffer on VDD: below VDD its input PMOS conducts (crowbar),
* above it the buffer's NMOS gate sees VDDD. The same holds for the decision going back.
* Three paths as spice/sar10.spice and spice/sar10_afe.spice build them:
*   A  DP8: flop (a buf_1 here) and nor2_1 on VDDD -> XBP8 buf_1 on VDD -> bit 8's driver, cdac9
*   B  CMPCLK: CLK's buf_1 and nor2b_1 on VDDD -> XBCLK buf_2 on VDD -> cmp_core's clock
*   C  CMPP, CMPN: SR latch and buf_1 on VDD -> the logic's nor2b_1 on VDDD
* Each buffer of the crossing has a supply of its own, on the same ramp, so its current is read alone.

*---- PARAMETERS -----------------------------------------------------------------------------------
.param dvd   = 0               $ VDDD - VDD, set by the sweep
.param vddd  = {vdd + dvd}     $ the logic's supply
.param tramp = 1u              $ supplies, reference and inputs ramp from 0
.param tper  = {1/1.3e6}       $ clock period, 1.3 MHz
.param tck   = 2u              $ first rising edge of CLK; four periods follow
.param ta1   = {tck + 4.25*tper}   $ DP8 rises, in a low half of CLK, after the last decision
.param ta2   = {ta1 + tper}        $ DP8 falls
.param tedge = 1n              $ edges of the bench's sources (the kit cells shape them further)
.param vcm   = 0.5             $ comparator input common mode
.param vid   = 10m             $ comparator input, its sign alternating each period
.param tstop = {ta2 + 0.75*tper}   $ end of the run, in a low half of CLK
.csparam tper = {tper}
.csparam tck = {tck}
.csparam ta1 = {ta1}
.csparam ta2 = {ta2}
.csparam vddv = {vdd}
.csparam vdddv = {vddd}
.csparam tstop = {tstop}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
VVDD  vdd  0 PWL(0 0 {tramp} {vdd})
VVDDD vddd 0 PWL(0 0 {tramp} {vddd})
VVDA  vdda 0 PWL(0 0 {tramp} {vdd})     $ XBP8 alone (path A)
VVDB  vddb 0 PWL(0 0 {tramp} {vdd})     $ XBCLK alone (path B)
VVDC  vdddc 0 PWL(0 0 {tramp} {vddd})   $ the logic's nor2b_1 on CMPP, CMPN alone (path C)
VREF  vref_s 0 PWL(0 0 {tramp} {vref})
RREF  vref_s vref 10

*---- INPUTS ---------------------------------------------------------------------------------------
* comparator inputs through 1 kohm with 2 pF; the sign of vid turns at each falling edge of CLK, so
* that the decisions and the latch alternate: + in the 1st and 3rd periods, - in the 2nd and 4th
VIP vip_s 0 PWL(0 0 {tramp} {vcm + vid/2}
+ {tck + 0.5*tper} {vcm + vid/2} {tck + 0.5*tper + tedge} {vcm - vid/2}
+ {tck + 1.5*tper} {vcm - vid/2} {tck + 1.5*tper + tedge} {vcm + vid/2}
+ {tck + 2.5*tper} {vcm + vid/2} {tck + 2.5*tper + tedge} {vcm - vid/2})
VIN vin_s 0 PWL(0 0 {tramp} {vcm - vid/2}
+ {tck + 0.5*tper} {vcm - vid/2} {tck + 0.5*tper + tedge} {vcm + vid/2}
+ {tck + 1.5*tper} {vcm + vid/2} {tck + 1.5*tper + tedge} {vcm - vid/2}
+ {tck + 2.5*tper} {vcm - vid/2} {tck + 2.5*tper + tedge} {vcm + vid/2})
RIP vip_s vip 1k
CIP vip 0 2p
RIN vin_s vin 1k
CIN vin 0 2p
* CLK pin at VDDD's levels through 1 kohm, four periods
VCK ck_s 0 PULSE(0 {vddd} {tck} {tedge} {tedge} {tper/2 - tedge} {tper} 4)
RCK ck_s ck 1k
* DP8's flop: high (dp8 low) from the ramp, low (dp8 high) from ta1 to ta2
VDQ dq_s 0 PWL(0 0 {tramp} {vddd} {ta1} {vddd} {ta1 + tedge} 0 {ta2} 0 {ta2 + tedge} {vddd})
RDQ dq_s dq 1k
RLO lo 0 10k                   $ the logic's other inputs of these gates, held low

*---- VDDD: THE LOGIC'S SIDE -----------------------------------------------------------------------
* CLK's input buffer (XBCK), and cmp_clk = clk & cmp_en as the logic's nor2b_1 (B_N = clk, A = ~cmp_en)
XBCK  clk_i ck vddd 0 sg13g2_buf_1
XLCK  cmpclk lo clk_i vddd 0 sg13g2_nor2b_1
XWCC  cmpclk 0 cparasitic C=10f       $ logic to front end, 100 um
* DP8 = nor2(_027_, trk) with trk low in hold; the flop's output stage stands as a buf_1
XLDQ  dqb dq vddd 0 sg13g2_buf_1
XLDP  dp8 dqb lo vddd 0 sg13g2_nor2_1
* the decision's receiver: dec = cmp_p | ~cmp_n, the logic's only gate on CMPP and CMPN
XLDEC dec cmpp cmpn vdddc 0 sg13g2_nor2b_1

*---- VDD: THE FRONT END ---------------------------------------------------------------------------
* path A: bit 8's driver input, its buffer, wire, driver (on VREF) and DAC; the top plate is the
* comparator's INP, so that the driver's step lands on a real plate
XBP8  dpi8 dp8 vdda 0 sg13g2_buf_1
XWP8  dpi8 0 cparasitic C=15f       $ as sar10_afe's XWP8: 150 um to bit 8's driver
XDRV  vref 0 lo lo lo lo lo lo lo lo dpi8 b0 b1 b2 b3 b4 b5 b6 b7 b8 bp_drv
XDAC  vip b0 b1 b2 b3 b4 b5 b6 b7 b8 vref cdac9
* the same DAC and drivers on INN, every bit at VREF, so that both inputs take the same kickback
XDRVN vref 0 lo lo lo lo lo lo lo lo lo c0 c1 c2 c3 c4 c5 c6 c7 c8 bp_drv
XDACN vin c0 c1 c2 c3 c4 c5 c6 c7 c8 vref cdac9
* path B: CMPCLK's buffer, its wire and the comparator
XBCLK clk_fe cmpclk vddb 0 sg13g2_buf_2
XWCLK clk_fe 0 cparasitic C=15f      $ as sar10_afe's XWCLK: 150 um to cmp_core
XCMP  vdd 0 vip vin clk_fe outp outn cmp_core
XWOP  outp 0 cparasitic C=0.5f      $ as sar10_afe's: the core's outputs to the latch
XWON  outn 0 cparasitic C=0.5f
* path C: the SR latch and its buffers on VDD, the wires back to the logic
XSR1  srp outn srn vdd 0 sg13g2_nand2_1
XSR2  srn outp srp vdd 0 sg13g2_nand2_1
XBOP  cmpp srp vdd 0 sg13g2_buf_1
XBON  cmpn srn vdd 0 sg13g2_buf_1
XWCP  cmpp 0 cparasitic C=10f        $ as sar10's XWCP: 100 um back to the logic
XWCN  cmpn 0 cparasitic C=10f

*---- MEASURES -------------------------------------------------------------------------------------
* Static currents: each supply of its own, averaged over the last 100 ns before an edge, where every
* node has settled (in nA, positive into the cell). i_a_*: XBP8 with dp8 high (VDDD) and low;
* i_b_*: XBCLK with CMPCLK high (VDDD) and low; i_c_*: the logic's nor2b_1 with CMPP high (VDD, the
* 3rd decision) and with CMPN high (the 4th). Delays: each front-end buffer's input at VDDD/2 to its
* output at VDD/2 (ps), path A's one edge each way, path B's 2nd pulse.
.option noinit

.control
save vvda#branch vvdb#branch vvdc#branch v(dp8) v(dpi8) v(cmpclk) v(clk_fe) v(cmpp) v(cmpn)
tran 0.1n $&tstop 0 2n
let failed = 0
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "Error: the transient stopped at $&tend s"
  let failed = 1
end
let w1 = ta1 - 100n
let w2 = ta1 - 1n
meas tran ia_lo avg vvda#branch from=$&w1 to=$&w2
let w1 = ta2 - 100n
let w2 = ta2 - 1n
meas tran ia_hi avg vvda#branch from=$&w1 to=$&w2
let w1 = tck + 2.5*tper - 100n
let w2 = tck + 2.5*tper - 1n
meas tran ib_hi avg vvdb#branch from=$&w1 to=$&w2
let w1 = tck + 3*tper - 100n
let w2 = tck + 3*tper - 1n
meas tran ib_lo avg vvdb#branch from=$&w1 to=$&w2
meas tran cp3 find v(cmpp) at=$&w2
meas tran cn3 find v(cmpn) at=$&w2
meas tran ic_3 avg vvdc#branch from=$&w1 to=$&w2
let w1 = tck + 4*tper - 100n
let w2 = tck + 4*tper - 1n
meas tran cp4 find v(cmpp) at=$&w2
meas tran cn4 find v(cmpn) at=$&w2
meas tran ic_4 avg vvdc#branch from=$&w1 to=$&w2
let hd = vdddv / 2
let hv = vddv / 2
let t1 = ta1 - 10n
let t2 = ta2 - 10n
let t3 = tck + tper - 10n
meas tran ta_r trig v(dp8) val=$&hd td=$&t1 rise=1 targ v(dpi8) val=$&hv td=$&t1 rise=1
meas tran ta_f trig v(dp8) val=$&hd td=$&t2 fall=1 targ v(dpi8) val=$&hv td=$&t2 fall=1
meas tran tb_r trig v(cmpclk) val=$&hd td=$&t3 rise=1 targ v(clk_fe) val=$&hv td=$&t3 rise=1
meas tran tb_f trig v(cmpclk) val=$&hd td=$&t3 fall=1 targ v(clk_fe) val=$&hv td=$&t3 fall=1
* the latch must have taken the 3rd decision (+: CMPP high) and the 4th (-: CMPN high)
if failed eq 0
  if (cp3 lt 0.9*vddv) or (cn3 gt 0.1*vddv) or (cn4 lt 0.9*vddv) or (cp4 gt 0.1*vddv)
    echo "Error: the decisions did not alternate: CMPP, CMPN $&cp3 $&cn3 then $&cp4 $&cn4 V"
    let failed = 1
  end
end
if failed eq 0
  let vddd_v = vdddv
  let i_a_hi_na = -ia_hi * 1e9
  let i_a_lo_na = -ia_lo * 1e9
  let i_b_hi_na = -ib_hi * 1e9
  let i_b_lo_na = -ib_lo * 1e9
  let i_c_p_na = -ic_3 * 1e9
  let i_c_n_na = -ic_4 * 1e9
  let t_a_rise_ps = ta_r * 1e12
  let t_a_fall_ps = ta_f * 1e12
  let t_b_rise_ps = tb_r * 1e12
  let t_b_fall_ps = tb_f * 1e12
  echo "vddd_v = $&vddd_v"
  echo "i_a_hi_na = $&i_a_hi_na"
  echo "i_a_lo_na = $&i_a_lo_na"
  echo "i_b_hi_na = $&i_b_hi_na"
  echo "i_b_lo_na = $&i_b_lo_na"
  echo "i_c_p_na = $&i_c_p_na"
  echo "i_c_n_na = $&i_c_n_na"
  echo "t_a_rise_ps = $&t_a_rise_ps"
  echo "t_a_fall_ps = $&t_a_fall_ps"
  echo "t_b_rise_ps = $&t_b_rise_ps"
  echo "t_b_fall_ps = $&t_b_fall_ps"
end
.endc
.end
