power: sar10 whole macro, logic as kit cells in transistors; supply power over one conversion after the calibration, every logic output checked

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10.spice
.include $ROOT/spice/sar10_afe.spice
.include $ROOT/build/logic/sar_logic.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk  = {1/1.3e6}        $ clock period: 1.3 MHz, 13 cycles a conversion, 100 kS/s
.param tedge = 2n               $ edges of the bench's clock, reset and input steps
.param tramp = 1u               $ supplies, reference and input ramp from 0
.param trst  = 1.5u             $ RST_N released between rising edges 1 and 2 (edge n at (n+0.5) T)
.param n0    = {ceil(trst/tclk - 0.5) + 3}  $ edge of CAL_A's c0, the fourth after the release
.param nrun  = {n0 + 26}        $ edge of the measured conversion's c0, after CAL_A and CAL_B
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param lcal  = 300.5            $ input through the calibration, in LSB: live, as in use
.param lrun  = -191.5           $ input of the measured conversion, from a quarter cycle before its c0
.csparam tper   = {tclk}
.csparam vth    = {vdd/2}
.csparam nc0    = {n0}
.csparam nfirst = {ceil(tramp/tclk - 0.5) + 1}  $ first checked edge, the second after the ramp
.csparam nlast  = {nrun + 12}                   $ last checked edge, the measured conversion's c12
.csparam tw1    = {(nrun + 0.25)*tclk}          $ window: a quarter period before its c0
.csparam tw2    = {(nrun + 13.25)*tclk}         $ to the same phase one conversion later
.csparam tstop  = {(nrun + 13.5)*tclk}
.csparam vddv   = {vdd}
.csparam vrefv  = {vref}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
Vvdd  vdd  0 PWL(0 0 {tramp} {vdd})
Vvddd vddd 0 PWL(0 0 {tramp} {vdd})   $ the logic's supply, on the same ramp
Vvss  vss  0 0
Vref  vref_s 0 PWL(0 0 {tramp} {vref})
Rref  vref_s vref 10
Vload vddl 0 PWL(0 0 {tramp} {vdd})    $ the bench's drivers and loads, not counted

*---- INPUT ----------------------------------------------------------------------------------------
* through 1 kohm with 2 pF at each pin
Vip vip_s 0 PWL(0 0 {tramp} {vcm + lcal*lsb/2}
+ {(nrun + 0.25)*tclk} {vcm + lcal*lsb/2} {(nrun + 0.25)*tclk + tedge} {vcm + lrun*lsb/2})
Vin vin_s 0 PWL(0 0 {tramp} {vcm - lcal*lsb/2}
+ {(nrun + 0.25)*tclk} {vcm - lcal*lsb/2} {(nrun + 0.25)*tclk + tedge} {vcm - lrun*lsb/2})
Rip vip_s vip 1k
Cip vip 0 2p
Rin vin_s vin 1k
Cin vin 0 2p

*---- CLOCK AND RESET ------------------------------------------------------------------------------
* kit buffers on the bench's supply drive the pins, as a clock tree would
* An ideal source through a resistor straight onto a kit cell's gate stopped every attempt with a
* NaN at that gate (doc/notes/sar10-power-convergence.md).
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})
Xdclk clk  clk_s  vddl vss sg13g2_buf_2
Xdrst rstn rstn_s vddl vss sg13g2_buf_2

*---- THE MACRO ------------------------------------------------------------------------------------
Xadc vdd vddd vss vref vip vin clk rstn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc sar10

*---- LOADS ON THE OUTPUTS -------------------------------------------------------------------------
* a kit inverter each, on the bench's own supply
Xl0 l0 d0 vddl vss sg13g2_inv_1
Xl1 l1 d1 vddl vss sg13g2_inv_1
Xl2 l2 d2 vddl vss sg13g2_inv_1
Xl3 l3 d3 vddl vss sg13g2_inv_1
Xl4 l4 d4 vddl vss sg13g2_inv_1
Xl5 l5 d5 vddl vss sg13g2_inv_1
Xl6 l6 d6 vddl vss sg13g2_inv_1
Xl7 l7 d7 vddl vss sg13g2_inv_1
Xl8 l8 d8 vddl vss sg13g2_inv_1
Xl9 l9 d9 vddl vss sg13g2_inv_1
Xle le eoc vddl vss sg13g2_inv_1

*---- RUN ------------------------------------------------------------------------------------------
* power, and the logic's outputs against the decisions of this run
.control
save i(vvdd) i(vvddd) i(vref) xadc.clk_i xadc.xlogic.rst_sync xadc.cmpp xadc.cmpn
+ xadc.trk xadc.xafe.eq_i xadc.cmpclk xadc.eocq
+ xadc.dp0 xadc.dp1 xadc.dp2 xadc.dp3 xadc.dp4 xadc.dp5 xadc.dp6 xadc.dp7 xadc.dp8
+ xadc.dn0 xadc.dn1 xadc.dn2 xadc.dn3 xadc.dn4 xadc.dn5 xadc.dn6 xadc.dn7 xadc.dn8
+ xadc.dq0 xadc.dq1 xadc.dq2 xadc.dq3 xadc.dq4 xadc.dq5 xadc.dq6 xadc.dq7 xadc.dq8 xadc.dq9
tran 5n $&tstop 0 20n
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "power: the transient stopped early, no figure"
else
*---- POWER OVER THE WINDOW, BOTH SUPPLIES ---------------------------------------------------------
* VDD (comparator, samplers, the front end's buffers), VDDD (logic, its clock,
* reset and output buffers) and VREF (drivers and DAC charge)
meas tran ivdd avg i(vvdd) from=$&tw1 to=$&tw2
meas tran ivddd avg i(vvddd) from=$&tw1 to=$&tw2
meas tran iref avg i(vref) from=$&tw1 to=$&tw2
let vdd_uw   = -ivdd*vddv*1e6
let logic_uw = -ivddd*vddv*1e6
let vref_uw  = -iref*vrefv*1e6
let total_uw = vdd_uw + logic_uw + vref_uw
echo "vdd_uw = $&vdd_uw"
echo "logic_uw = $&logic_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total_uw"
*---- TIMING OF RESET AND SAMPLING (DR7, DR11) -----------------------------------------------------
* on the logic's own nets
meas tran t_sync when v(xadc.xlogic.rst_sync)=vth rise=1
meas tran t_trk_rise when v(xadc.trk)=vth rise=1
meas tran t_trk_fall when v(xadc.trk)=vth fall=1
let t_from = t_trk_fall - 0.25*tper
meas tran t_clk_fall when v(xadc.clk_i)=vth fall=1 td=$&t_from
meas tran t_cmp_rise when v(xadc.cmpclk)=vth rise=1
let wait_cycles = (t_trk_rise - t_sync)/tper
let fall_ns = (t_trk_fall - t_clk_fall)*1e9
let cmp_ns = (t_cmp_rise - t_trk_fall)*1e9
echo "trk_wait_cycles = $&wait_cycles"
echo "trk_fall_ns = $&fall_ns"
echo "cmp_first_ns = $&cmp_ns"
*---- EDGES ----------------------------------------------------------------------------------------
* every threshold crossing of the controls in the checked span, on the simulator's
* own time points, so that a glitch between two checks is counted too
let tcheck0 = (nfirst + 0.5)*tper
let tcheck1 = (nlast + 1.45)*tper
let nt = length(time)
let k0 = floor(mean(time lt tcheck0)*nt + 0.5)
let k1 = floor(mean(time lt tcheck1)*nt + 0.5) - 1
let w = v(xadc.trk)
let up_trk = w[k0,k1] gt vth
let w = v(xadc.xafe.eq_i)
let up_eq = w[k0,k1] gt vth
let w = v(xadc.cmpclk)
let up_cc = w[k0,k1] gt vth
let w = v(xadc.eocq)
let up_eoc = w[k0,k1] gt vth
let w = v(xadc.dp0)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn0)
let up_dn = w[k0,k1] gt vth
let nup = length(up_trk)
let rise_trk = floor(mean(up_trk[1,nup-1] * (1 - up_trk[0,nup-2]))*(nup-1) + 0.5)
let rise_eq  = floor(mean(up_eq[1,nup-1] * (1 - up_eq[0,nup-2]))*(nup-1) + 0.5)
let rise_cc  = floor(mean(up_cc[1,nup-1] * (1 - up_cc[0,nup-2]))*(nup-1) + 0.5)
let rise_eoc = floor(mean(up_eoc[1,nup-1] * (1 - up_eoc[0,nup-2]))*(nup-1) + 0.5)
let rise_dp = vector(9)
let rise_dn = vector(9)
let rise_dp[0] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[0] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp1)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn1)
let up_dn = w[k0,k1] gt vth
let rise_dp[1] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[1] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp2)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn2)
let up_dn = w[k0,k1] gt vth
let rise_dp[2] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[2] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp3)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn3)
let up_dn = w[k0,k1] gt vth
let rise_dp[3] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[3] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp4)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn4)
let up_dn = w[k0,k1] gt vth
let rise_dp[4] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[4] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp5)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn5)
let up_dn = w[k0,k1] gt vth
let rise_dp[5] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[5] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp6)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn6)
let up_dn = w[k0,k1] gt vth
let rise_dp[6] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[6] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp7)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn7)
let up_dn = w[k0,k1] gt vth
let rise_dp[7] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[7] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
let w = v(xadc.dp8)
let up_dp = w[k0,k1] gt vth
let w = v(xadc.dn8)
let up_dn = w[k0,k1] gt vth
let rise_dp[8] = floor(mean(up_dp[1,nup-1] * (1 - up_dp[0,nup-2]))*(nup-1) + 0.5)
let rise_dn[8] = floor(mean(up_dn[1,nup-1] * (1 - up_dn[0,nup-2]))*(nup-1) + 0.5)
* outputs as words, on the simulator's time points: ctl = trk + 2 cmp_clk + 4 eoc + 8 eq; dp, dn and dout bit k at weight 2^k
let dec = ((v(xadc.cmpp) gt vth) + (v(xadc.cmpn) lt vth)) gt 0
let ctl = (v(xadc.trk) gt vth) + 2*(v(xadc.cmpclk) gt vth) + 4*(v(xadc.eocq) gt vth)
+ + 8*(v(xadc.xafe.eq_i) gt vth)
let wdp = (v(xadc.dp0) gt vth) + 2*(v(xadc.dp1) gt vth) + 4*(v(xadc.dp2) gt vth)
+ + 8*(v(xadc.dp3) gt vth) + 16*(v(xadc.dp4) gt vth) + 32*(v(xadc.dp5) gt vth)
+ + 64*(v(xadc.dp6) gt vth) + 128*(v(xadc.dp7) gt vth) + 256*(v(xadc.dp8) gt vth)
let wdn = (v(xadc.dn0) gt vth) + 2*(v(xadc.dn1) gt vth) + 4*(v(xadc.dn2) gt vth)
+ + 8*(v(xadc.dn3) gt vth) + 16*(v(xadc.dn4) gt vth) + 32*(v(xadc.dn5) gt vth)
+ + 64*(v(xadc.dn6) gt vth) + 128*(v(xadc.dn7) gt vth) + 256*(v(xadc.dn8) gt vth)
let wd = (v(xadc.dq0) gt vth) + 2*(v(xadc.dq1) gt vth) + 4*(v(xadc.dq2) gt vth)
+ + 8*(v(xadc.dq3) gt vth) + 16*(v(xadc.dq4) gt vth) + 32*(v(xadc.dq5) gt vth)
+ + 64*(v(xadc.dq6) gt vth) + 128*(v(xadc.dq7) gt vth) + 256*(v(xadc.dq8) gt vth)
+ + 512*(v(xadc.dq9) gt vth)
*---- THE DECISIONS OF THIS RUN --------------------------------------------------------------------
* decision j of conversion m, as the latch holds it in the low
* half of c(j+2) (a tie reads as 1, as in the logic); conversions CAL_A, CAL_B, RUN
let code = vector(3)
let m = 0
while m < 3
  let c = 0
  let j = 0
  while j < 10
    let t = (nc0 + 13*m + j + 2 + 0.9)*tper
    let i = floor(mean(time lt t)*nt + 0.5) - 1
    let c = 2*c + dec[i]
    let j = j + 1
  end
  let code[m] = c
  let m = m + 1
end
* offset: CAL_B's code less CAL_A's with its LSB set, held to -16..15; dout from each c12 on
let ofs = code[1] - code[0] - 1 + (code[0] - 2*floor(code[0]/2))
if ofs > 15
  let ofs = 15
end
if ofs < -16
  let ofs = -16
end
let cdout = vector(3)
let m = 0
while m < 3
  let cdout[m] = code[m] - ofs
  if m = 0
    let cdout[m] = code[m]
  end
  if cdout[m] < 0
    let cdout[m] = 0
  end
  if cdout[m] > 1023
    let cdout[m] = 1023
  end
  let m = m + 1
end
let code_cal_a = code[0]
let code_cal_b = code[1]
let code_run = code[2]
echo "code_cal_a = $&code_cal_a"
echo "code_cal_b = $&code_cal_b"
echo "ofs_lsb = $&ofs"
echo "code_run = $&code_run"
*---- OUTPUT BITS ----------------------------------------------------------------------------------
* every output bit, 0.4 and 0.9 of a period after each rising clk edge, from the second edge
* after the ramp to the measured conversion's c12; each intended rising edge counted as well
let matches = 0
let checks = 0
let want_trk = 0
let want_eq = 0
let want_cc = 0
let want_eoc = 0
let want_dp = 0*vector(9)
let want_dn = 0*vector(9)
let last_ctl = 0
let last_dp = 0
let last_dn = 0
let n = nfirst
while n <= nlast
  let h = 0
  while h < 2
    let t = (n + 0.9 + 0.5*h) * tper
    let i = floor(mean(time lt t)*nt + 0.5) - 1
    let ectl = 0
    let edout = 0
    let edp = 0
    let edn = 0
    let m = floor((n - nc0)/13)
    let j = n - nc0 - 13*m
    if n >= nc0
      * trk: c0 and the high half of c1, not in CAL_B (m = 1)
      if m ne 1
        if j = 0
          let ectl = ectl + 1
        end
        if j = 1
          if h = 0
            let ectl = ectl + 1
          end
        end
      end
      if j >= 2
        if j <= 11
          if h = 0
            let ectl = ectl + 2
          end
        end
      end
      if j = 12
        if m = 2
          let ectl = ectl + 4
        end
        if m = 0
          let ectl = ectl + 8
        end
      end
      if j = 12
        let edout = cdout[m]
      else
        if m > 0
          let edout = cdout[m - 1]
        end
      end
      let c = code[m]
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
        let b = floor(c/2^(k+1)) - 2*floor(c/2^(k+2))
        if j = 0
          if h = 0
            if m = 1
              let sk = 1
              let b = floor(code[0]/2^(k+1)) - 2*floor(code[0]/2^(k+2))
            end
          end
        end
        let edp = edp + sk*b*2^k
        let edn = edn + sk*(1-b)*2^k
        let k = k + 1
      end
    end
    * intended rising edges since the last check
    let want_trk = want_trk + ((ectl - 2*floor(ectl/2)) gt (last_ctl - 2*floor(last_ctl/2)))
    let want_cc = want_cc + ((floor(ectl/2) - 2*floor(ectl/4)) gt (floor(last_ctl/2) - 2*floor(last_ctl/4)))
    let want_eoc = want_eoc + ((floor(ectl/4) - 2*floor(ectl/8)) gt (floor(last_ctl/4) - 2*floor(last_ctl/8)))
    let want_eq = want_eq + (floor(ectl/8) gt floor(last_ctl/8))
    let k = 0
    while k < 9
      let want_dp[k] = want_dp[k] + ((floor(edp/2^k) - 2*floor(edp/2^(k+1))) gt (floor(last_dp/2^k) - 2*floor(last_dp/2^(k+1))))
      let want_dn[k] = want_dn[k] + ((floor(edn/2^k) - 2*floor(edn/2^(k+1))) gt (floor(last_dn/2^k) - 2*floor(last_dn/2^(k+1))))
      let k = k + 1
    end
    let last_ctl = ectl
    let last_dp = edp
    let last_dn = edn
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
* edges: each rising crossing more or fewer than intended is an error (22 control outputs)
let edge_err = abs(rise_trk - want_trk) + abs(rise_eq - want_eq) + abs(rise_cc - want_cc)
+ + abs(rise_eoc - want_eoc)
let k = 0
while k < 9
  let edge_err = edge_err + abs(rise_dp[k] - want_dp[k]) + abs(rise_dn[k] - want_dn[k])
  let k = k + 1
end
if edge_err > 0
  echo "edges: trk $&rise_trk of $&want_trk, eq $&rise_eq of $&want_eq, cmp_clk $&rise_cc of $&want_cc, eoc $&rise_eoc of $&want_eoc"
  echo "edges: dp $&rise_dp"
  echo "edges: of $&want_dp"
  echo "edges: dn $&rise_dn"
  echo "edges: of $&want_dn"
end
* 32 outputs at two times a cycle; a check that did not run is an error
let planned = 64*(nlast - nfirst + 1)
if checks ne planned
  echo "power: $&checks checks ran, $&planned planned"
end
let logic_errors = planned - matches + edge_err
echo "logic_checks = $&checks"
echo "logic_edge_errors = $&edge_err"
echo "logic_errors = $&logic_errors"
end
.endc
.end
