logic_tran: synthesised sar_logic as kit cells (transistors), fixed decisions, dp dn dout checked bit by bit, power

* DR13: the netlist that `make logic` synthesises from rtl/sar_logic.sv onto sg13g2_stdcell
* (build/logic/sar_logic.spice), simulated as the kit's transistors from a supply ramp and a
* reset. The decision pattern, the checks and their times are those of cosim_check:
*   conversion 0   0x2A5 (10 1010 0101)
*   conversion 1   0x15A, its complement
* (the third conversion of cosim_check, the undecided comparator, is left to that bench: each
* clock cycle costs about a minute here)
* Every output is checked 0.4 and 0.9 of a period after each rising clk edge, from reset to
* the c0 after the last conversion.
* Prints logic_tran_errors (row: 0), logic_tran_checks, and
*   logic_uw          the logic's average supply power, with its clock buffer, over the
*                     conversions, in uW (printed, no row)
*   trk_wait_cycles   clock periods from the synchroniser's release to the first trk rise
*                     (DR7: at least one whole cycle)
*   trk_fall_ns       first trk fall after the falling clk edge of c1 (DR11: at that edge)
*   cmp_first_ns      first cmp_clk rise after the first trk fall (DR11: half a cycle, 385 ns)
* A check that does not run counts as an error; a failed measure voids the run.

*---- parameters -------------------------------------------------------------------------
.param tclk   = {1/1.3e6}         $ clock period, 1.3 MHz, 13 cycles a conversion
.param tedge  = 2n                $ edge of every drive
.param tramp  = 1u                $ supplies ramp from 0
.param trst   = 1.5u              $ rst_n released at the pin (rising clk edge n at (n+0.5) T)
.param n0     = {ceil(trst/tclk - 0.5) + 3}  $ edge of the first c0: the fourth after the release
.param nconv  = 2                 $ conversions checked: 0x2A5 and 0x15A (the ties are in cosim_check)
.param tc0    = {(n0 + 0.5)*tclk} $ first c0
.param tconv  = {13*tclk}         $ one conversion
* the latch output of decision j (0..9) of conversion m settles 0.25 T into c(j+2)'s high half
.func tset(m, j) {tc0 + m*tconv + (j + 2.25)*tclk}
* checks from the second rising edge after the ramp to the c0 after the last conversion
.csparam vth    = {vdd/2}         $ logic threshold of the checks
.csparam tper   = {tclk}
.csparam tfirst = {tc0}                 $ power: from the first c0
.csparam tlast  = {tc0 + nconv*tconv}   $ to the end of the last conversion
.csparam vsup   = {vdd}
.csparam nc0    = {n0}
.csparam nfirst = {ceil(tramp/tclk - 0.5) + 1}
.csparam nlast  = {n0 + 13*nconv}
.csparam tstop  = {(n0 + 13*nconv + 1.6)*tclk}

*---- supplies, ramped from 0 --------------------------------------------------------------
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})     $ drives and loads
Vlogic vddl 0 PWL(0 0 {tramp} {vdd})  $ the logic and its clock buffer, measured
Vvss vss 0 0

*---- drives: real edges through 1 kohm into kit buffers ------------------------------------
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})
* comparator latch outputs: conversion 0 = 0x2A5, 1 = 0x15A, 2 = ties (both low, both high, ...)
Vcmpp cmpp_s 0 PWL(0 0
+ {tset(0,0)} 0 {tset(0,0)+tedge} {vdd}  {tset(0,1)} {vdd} {tset(0,1)+tedge} 0
+ {tset(0,2)} 0 {tset(0,2)+tedge} {vdd}  {tset(0,3)} {vdd} {tset(0,3)+tedge} 0
+ {tset(0,4)} 0 {tset(0,4)+tedge} {vdd}  {tset(0,5)} {vdd} {tset(0,5)+tedge} 0
+ {tset(0,7)} 0 {tset(0,7)+tedge} {vdd}  {tset(0,8)} {vdd} {tset(0,8)+tedge} 0
+ {tset(0,9)} 0 {tset(0,9)+tedge} {vdd}  {tset(1,0)} {vdd} {tset(1,0)+tedge} 0
+ {tset(1,1)} 0 {tset(1,1)+tedge} {vdd}  {tset(1,2)} {vdd} {tset(1,2)+tedge} 0
+ {tset(1,3)} 0 {tset(1,3)+tedge} {vdd}  {tset(1,4)} {vdd} {tset(1,4)+tedge} 0
+ {tset(1,5)} 0 {tset(1,5)+tedge} {vdd}  {tset(1,7)} {vdd} {tset(1,7)+tedge} 0
+ {tset(1,8)} 0 {tset(1,8)+tedge} {vdd}  {tset(1,9)} {vdd} {tset(1,9)+tedge} 0
+ {tset(2,1)} 0 {tset(2,1)+tedge} {vdd}  {tset(2,2)} {vdd} {tset(2,2)+tedge} 0
+ {tset(2,3)} 0 {tset(2,3)+tedge} {vdd}  {tset(2,4)} {vdd} {tset(2,4)+tedge} 0
+ {tset(2,5)} 0 {tset(2,5)+tedge} {vdd}  {tset(2,6)} {vdd} {tset(2,6)+tedge} 0
+ {tset(2,7)} 0 {tset(2,7)+tedge} {vdd}  {tset(2,8)} {vdd} {tset(2,8)+tedge} 0
+ {tset(2,9)} 0 {tset(2,9)+tedge} {vdd})
Vcmpn cmpn_s 0 PWL(0 0
+ {tset(0,1)} 0 {tset(0,1)+tedge} {vdd}  {tset(0,2)} {vdd} {tset(0,2)+tedge} 0
+ {tset(0,3)} 0 {tset(0,3)+tedge} {vdd}  {tset(0,4)} {vdd} {tset(0,4)+tedge} 0
+ {tset(0,5)} 0 {tset(0,5)+tedge} {vdd}  {tset(0,7)} {vdd} {tset(0,7)+tedge} 0
+ {tset(0,8)} 0 {tset(0,8)+tedge} {vdd}  {tset(0,9)} {vdd} {tset(0,9)+tedge} 0
+ {tset(1,0)} 0 {tset(1,0)+tedge} {vdd}  {tset(1,1)} {vdd} {tset(1,1)+tedge} 0
+ {tset(1,2)} 0 {tset(1,2)+tedge} {vdd}  {tset(1,3)} {vdd} {tset(1,3)+tedge} 0
+ {tset(1,4)} 0 {tset(1,4)+tedge} {vdd}  {tset(1,5)} {vdd} {tset(1,5)+tedge} 0
+ {tset(1,7)} 0 {tset(1,7)+tedge} {vdd}  {tset(1,8)} {vdd} {tset(1,8)+tedge} 0
+ {tset(1,9)} 0 {tset(1,9)+tedge} {vdd}  {tset(2,0)} {vdd} {tset(2,0)+tedge} 0
+ {tset(2,1)} 0 {tset(2,1)+tedge} {vdd}  {tset(2,2)} {vdd} {tset(2,2)+tedge} 0
+ {tset(2,3)} 0 {tset(2,3)+tedge} {vdd}  {tset(2,4)} {vdd} {tset(2,4)+tedge} 0
+ {tset(2,5)} 0 {tset(2,5)+tedge} {vdd}  {tset(2,6)} {vdd} {tset(2,6)+tedge} 0
+ {tset(2,7)} 0 {tset(2,7)+tedge} {vdd}  {tset(2,8)} {vdd} {tset(2,8)+tedge} 0
+ {tset(2,9)} 0 {tset(2,9)+tedge} {vdd})
Rclk  clk_s  clk_r  1k
Rrst  rstn_s rstn_r 1k
Rcmpp cmpp_s cmpp_r 1k
Rcmpn cmpn_s cmpn_r 1k
Xbclk  clk   clk_r  vddl vss sg13g2_buf_4   $ clock buffer for 39 flops: counted with the logic
Xbrst  rstn  rstn_r vdd vss sg13g2_buf_1
Xbcmpp cmpp  cmpp_r vdd vss sg13g2_buf_1
Xbcmpn cmpn  cmpn_r vdd vss sg13g2_buf_1

*---- the logic: synthesised netlist of kit cells ----------------------------------------
.include $ROOT/build/logic/sar_logic.spice
Xlogic vddl vss clk rstn cmpp cmpn trk cmp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc sar_logic

*---- loads: each output drives a kit inverter, as the output buffers in sar10 ------------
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

*---- integration -------------------------------------------------------------------------
* With the project's gear/reltol alone a Newton failure at a clock edge never recovered (the
* step fell to 1e-20 s); a tighter truncation-error tolerance keeps the edge steps short
* enough (doc/notes/sar_logic-tran-convergence.md).
.option trtol=1

*---- run and checks ---------------------------------------------------------------------
.control
save clk xlogic.rst_sync i(Vlogic) trk cmp_clk eoc dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
tran 1n $&tstop 0 20n
* timing of reset and sampling (DR7, DR11), and the logic's power
meas tran t_sync when v(xlogic.rst_sync)=vth rise=1
meas tran t_trk_rise when v(trk)=vth rise=1
meas tran t_trk_fall when v(trk)=vth fall=1
let t_from = t_trk_fall - 0.25*tper
meas tran t_clk_fall when v(clk)=vth fall=1 td=$&t_from
meas tran t_cmp_rise when v(cmp_clk)=vth rise=1
meas tran i_logic avg i(Vlogic) from=$&tfirst to=$&tlast
let wait_cycles = (t_trk_rise - t_sync)/tper
let fall_ns = (t_trk_fall - t_clk_fall)*1e9
let cmp_ns = (t_cmp_rise - t_trk_fall)*1e9
let p_uw = -i_logic*vsup*1e6
echo "logic_uw = $&p_uw"
echo "trk_wait_cycles = $&wait_cycles"
echo "trk_fall_ns = $&fall_ns"
echo "cmp_first_ns = $&cmp_ns"
linearize clk trk cmp_clk eoc dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
* outputs as words: ctl = trk + 2 cmp_clk + 4 eoc; dp, dn and dout bit k at weight 2^k
let ctl = (v(trk) gt vth) + 2*(v(cmp_clk) gt vth) + 4*(v(eoc) gt vth)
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
let codes = vector(3)
let codes[0] = 677
let codes[1] = 346
let codes[2] = 1023
let matches = 0
let checks = 0
* rising edge n at (n + 0.5) T; edge nc0 starts the first c0, edges before it are in and
* just after reset, edge nlast starts the c0 after the last conversion
let n = nfirst
while n <= nlast
  let h = 0
  while h < 2
    let t = (n + 0.9 + 0.5*h) * tper
    let i = floor(t/tstep + 0.5)
    let conv = floor((n - nc0)/13)
    let j = n - nc0 - 13*conv
    * expected control outputs
    let etrk = 0
    let eclk = 0
    let eeoc = 0
    let edout = 0
    let edp = 0
    let edn = 0
    if n >= nc0
      if j = 0
        let etrk = 1
      end
      if j = 1
        if h = 0
          let etrk = 1
        end
      end
      if j >= 2
        if j <= 11
          if h = 0
            let eclk = 1
          end
        end
      end
      if j = 12
        let eeoc = 1
      end
      * dout: this conversion's code from c12, the previous one's before
      let cdone = conv
      if j < 12
        let cdone = conv - 1
      end
      if cdone >= 0
        let edout = codes[cdone]
      end
      * plates: bit k (dp[k] is code bit k+1) set at the falling edge of c(10-k)
      if conv < 3
        let c = codes[conv]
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
          let edp = edp + sk*b*2^k
          let edn = edn + sk*(1-b)*2^k
          let k = k + 1
        end
      end
    end
    let ectl = etrk + 2*eclk + 4*eeoc
    * compare bit by bit: 3 control bits, 9 dp, 9 dn, 10 dout. A comparison that fails to
    * evaluate adds no match, and every check not matched counts as an error.
    let bit = 0
    while bit < 3
      let checks = checks + 1
      let matches = matches + ((floor(ectl/2^bit) - 2*floor(ectl/2^(bit+1))) eq (floor(ctl[i]/2^bit) - 2*floor(ctl[i]/2^(bit+1))))
      if (floor(ectl/2^bit) - 2*floor(ectl/2^(bit+1))) ne (floor(ctl[i]/2^bit) - 2*floor(ctl[i]/2^(bit+1)))
        echo "mismatch: control bit $&bit (0 trk, 1 cmp_clk, 2 eoc) after edge $&n, half $&h"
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
* 31 outputs at two times a cycle; a check that did not run is an error
let planned = 62*(nlast - nfirst + 1)
let errors = planned - matches
if checks ne planned
  echo "logic_tran: $&checks checks ran, $&planned planned"
end
echo "logic_tran_checks = $&checks"
echo "logic_tran_errors = $&errors"
.endc

.end
