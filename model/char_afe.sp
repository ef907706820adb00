char_afe: the model's front-end figures: DAC steps on the top plates, settling residue, sampler gain and injection, droop, equaliser

*---- INCLUDES -------------------------------------------------------------------------------------
* model/characterise.py puts the run's header and cell netlist here
.include HEADER
.include NETLIST
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk  = {1/1.3e6}        $ clock period, 1.3 MHz
.param tedge = 1n               $ edges of the bench's drives, into the macro's kit buffers
.param tlog  = 20n              $ a driver step follows its decision (CMPCLK falling) by this
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param va    = {447.5*lsb}      $ conversions A and B: +-447.5 LSB, codes 959 and 64, complementary bits
.param vc    = {149.5*lsb}      $ samples C and D: +-149.5 LSB, for the sampler's odd fit
* phases, each from TRK's rise: A and B whole conversions (13 cycles), the equaliser closed for the cycle
* after B (as in the calibration's c12, B's bottom plates still set down), C and D a sample (2.5 cycles)
.param ta = {3*tclk}            $ supplies up at 1 us, bootstrap caps charged (DR7)
.param tb = {ta + 13*tclk}
.param tc = {tb + 14.5*tclk}   $ after B's c12 and the equaliser's cycle
.param td = {tc + 2.5*tclk}
.param teq = {tb + 13*tclk}     $ EQ high for a cycle after B, the plates near 0 V as in the calibration
.param tend = {td + 2.5*tclk}
* TRK falls 1.5 cycles after it rises; decision j at the next rising edge plus j cycles; the driver step
* after decision j (bit 8 - j) at the falling edge after it
.func tf(t0) {t0 + 1.5*tclk}
.func te(t0, j) {t0 + (2.5 + j)*tclk + tlog}
.csparam tclk = {tclk}
.csparam tlog = {tlog}
.csparam ta = {ta}
.csparam tb = {tb}
.csparam tc = {tc}
.csparam td = {td}
.csparam teq = {teq}
.csparam tend = {tend}
.csparam va = {va}
.csparam vc = {vc}
.csparam lsbv = {lsb}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
VVDD vdd 0 PWL(0 0 1u {vdd})
VVSS vss 0 0
VREF vref_s 0 PWL(0 0 1u {vref})
RREF vref_s vref 10

*---- INPUT ----------------------------------------------------------------------------------------
* each phase's level is set 20 ns after the previous phase's TRK fall, through 1 kohm with 2 pF
VIP vip_s 0 PWL(0 0 1u {vcm + va/2}
+ {tf(ta)+20n} {vcm + va/2} {tf(ta)+22n} {vcm - va/2}
+ {tf(tb)+20n} {vcm - va/2} {tf(tb)+22n} {vcm + vc/2}
+ {tf(tc)+20n} {vcm + vc/2} {tf(tc)+22n} {vcm - vc/2})
VIN vin_s 0 PWL(0 0 1u {vcm - va/2}
+ {tf(ta)+20n} {vcm - va/2} {tf(ta)+22n} {vcm + va/2}
+ {tf(tb)+20n} {vcm + va/2} {tf(tb)+22n} {vcm - vc/2}
+ {tf(tc)+20n} {vcm - vc/2} {tf(tc)+22n} {vcm + vc/2})
RIP vip_s vip 1k
CIP vip 0 2p
RIN vin_s vin 1k
CIN vin 0 2p

*---- THE LOGIC'S DRIVES ---------------------------------------------------------------------------
* bench sources, 1 kohm into the macro's kit buffers
VTRK trk_s 0 PWL(0 0
+ {ta} 0 {ta+tedge} {vdd} {tf(ta)} {vdd} {tf(ta)+tedge} 0
+ {tb} 0 {tb+tedge} {vdd} {tf(tb)} {vdd} {tf(tb)+tedge} 0
+ {tc} 0 {tc+tedge} {vdd} {tf(tc)} {vdd} {tf(tc)+tedge} 0
+ {td} 0 {td+tedge} {vdd} {tf(td)} {vdd} {tf(td)+tedge} 0)
RTRK trk_s trk 1k
VEQ eq_s 0 PWL(0 0 {teq} 0 {teq+tedge} {vdd} {teq+tclk} {vdd} {teq+tclk+tedge} 0)
REQ eq_s eq 1k
* the comparator stays in reset (its input capacitance as in reset)
VCK ck_s 0 0
RCK ck_s cmpclk 1k
* drivers: conversion A (959 = 1110111111) sets down P for bits 8, 7, 6, 4..0 and N for bit 5;
* conversion B (64) the other side of each; both sides return up at B's and C's TRK rise
VDP8 dp8_s 0 PWL(0 0 {te(ta,0)} 0 {te(ta,0)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN8 dn8_s 0 PWL(0 0 {te(tb,0)} 0 {te(tb,0)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP7 dp7_s 0 PWL(0 0 {te(ta,1)} 0 {te(ta,1)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN7 dn7_s 0 PWL(0 0 {te(tb,1)} 0 {te(tb,1)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP6 dp6_s 0 PWL(0 0 {te(ta,2)} 0 {te(ta,2)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN6 dn6_s 0 PWL(0 0 {te(tb,2)} 0 {te(tb,2)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDN5 dn5_s 0 PWL(0 0 {te(ta,3)} 0 {te(ta,3)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDP5 dp5_s 0 PWL(0 0 {te(tb,3)} 0 {te(tb,3)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP4 dp4_s 0 PWL(0 0 {te(ta,4)} 0 {te(ta,4)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN4 dn4_s 0 PWL(0 0 {te(tb,4)} 0 {te(tb,4)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP3 dp3_s 0 PWL(0 0 {te(ta,5)} 0 {te(ta,5)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN3 dn3_s 0 PWL(0 0 {te(tb,5)} 0 {te(tb,5)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP2 dp2_s 0 PWL(0 0 {te(ta,6)} 0 {te(ta,6)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN2 dn2_s 0 PWL(0 0 {te(tb,6)} 0 {te(tb,6)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP1 dp1_s 0 PWL(0 0 {te(ta,7)} 0 {te(ta,7)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN1 dn1_s 0 PWL(0 0 {te(tb,7)} 0 {te(tb,7)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
VDP0 dp0_s 0 PWL(0 0 {te(ta,8)} 0 {te(ta,8)+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
VDN0 dn0_s 0 PWL(0 0 {te(tb,8)} 0 {te(tb,8)+tedge} {vdd} {tc} {vdd} {tc+tedge} 0)
RDP0 dp0_s dp0 1k
RDP1 dp1_s dp1 1k
RDP2 dp2_s dp2 1k
RDP3 dp3_s dp3 1k
RDP4 dp4_s dp4 1k
RDP5 dp5_s dp5 1k
RDP6 dp6_s dp6 1k
RDP7 dp7_s dp7 1k
RDP8 dp8_s dp8 1k
RDN0 dn0_s dn0 1k
RDN1 dn1_s dn1 1k
RDN2 dn2_s dn2 1k
RDN3 dn3_s dn3 1k
RDN4 dn4_s dn4 1k
RDN5 dn5_s dn5 1k
RDN6 dn6_s dn6 1k
RDN7 dn7_s dn7 1k
RDN8 dn8_s dn8 1k

*---- THE ANALOG FRONT END, TRANSISTORS ------------------------------------------------------------
XAFE vdd vss vref vip vin trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ cmpp cmpn sar10_afe
XLP cmpp_b cmpp vdd vss sg13g2_inv_1
XLN cmpn_b cmpn vdd vss sg13g2_inv_1

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
save xafe.topp xafe.topn
* at most 10 ns a step between events (the edges set their own): against 2 ns, the steps moved by
* 1e-8 V and the run took a third of the CPU (typ)
tran 0.5n $&tend 0 10n
let vp = v(xafe.topp)
let vn = v(xafe.topn)
let vd = vp - vn
* held samples: the first decision's instant, half a cycle after TRK falls
let t0 = ta + 2*tclk - 1n
meas tran ha find vd at=$&t0
meas tran cm_a find vp at=$&t0
meas tran cmn_a find vn at=$&t0
let t0 = tb + 2*tclk - 1n
meas tran hb find vd at=$&t0
meas tran cm_b find vp at=$&t0
meas tran cmn_b find vn at=$&t0
let t0 = tc + 2*tclk - 1n
meas tran hc find vd at=$&t0
let t0 = td + 2*tclk - 1n
meas tran hd find vd at=$&t0
echo "hold_a = $&ha"
echo "hold_b = $&hb"
echo "hold_c = $&hc"
echo "hold_d = $&hd"
let samp_cm = (cm_a + cmn_a + cm_b + cmn_b)/4
echo "samp_cm_v = $&samp_cm"
* steps: plate j of each side just before driver step j and j+1 (settled over a cycle), and at the
* decision half a cycle after step j (the residue the comparator sees); step 9 is the end of c12
* The two conversions are phases q = 0 (A) and 1 (B); figures are named by bit k, then q.
* Step j (bit 8 - j) at te: each plate from 2 ns before it to 1 ns before the next decision (te +
* 364 ns), as the comparator sees it; the lag, its change over the next 100 ns less the change over
* the 100 ns after that (the plates' drift cancels, what the driver still settles does not).
* Drift of the plates' difference: from 200 ns after each decision to 2 ns before the next step (the
* end of c12 after the last), and from 50 ns after TRK falls to the first step; each scaled to its
* whole interval and summed: the conversion's net droop, with no step in it.
let tq = vector(2)
let tq[0] = ta
let tq[1] = tb
let q = 0
while q < 2
  let t00 = tq[q]
  let tfq = t00 + 1.5*tclk
  let te0 = t00 + 2.5*tclk + tlog
  let t1 = tfq + 50n
  let t2 = te0 - 2n
  meas tran d1 find vd at=$&t1
  meas tran d2 find vd at=$&t2
  let drift = (d2 - d1)*(te0 - tfq)/(t2 - t1)
  let j = 0
  while j < 9
    let te = t00 + (2.5 + j)*tclk + tlog
    let tn = te + tclk
    if j eq 8
      let tn = t00 + 13*tclk
    end
    let tdec = t00 + (3 + j)*tclk
    let t1 = te - 2n
    let t2 = tdec - 1n
    let t3 = t2 + 100n
    let t4 = t2 + 200n
    meas tran p1 find vp at=$&t1
    meas tran p2 find vp at=$&t2
    meas tran p3 find vp at=$&t3
    meas tran p4 find vp at=$&t4
    meas tran n1 find vn at=$&t1
    meas tran n2 find vn at=$&t2
    meas tran n3 find vn at=$&t3
    meas tran n4 find vn at=$&t4
    let k = 8 - j
    let sp = p1 - p2
    let sn = n1 - n2
    let rp = (p2 - p3) - (p3 - p4)
    let rn = (n2 - n3) - (n3 - n4)
    echo "step_p_$&k$&q = $&sp"
    echo "step_n_$&k$&q = $&sn"
    echo "lag_p_$&k$&q = $&rp"
    echo "lag_n_$&k$&q = $&rn"
    let t5 = tn - 2n
    meas tran d1 find vd at=$&t4
    meas tran d2 find vd at=$&t5
    let drift = drift + (d2 - d1)*(tn - te)/(t5 - t4)
    let j = j + 1
  end
  echo "droop_$&q = $&drift"
  let q = q + 1
end
* equaliser: the plates' difference 200 ns after EQ falls (its residue and its injection together)
let t1 = teq + tclk + 200n - 1n
meas tran eqv find vd at=$&t1
echo "eq_v = $&eqv"
.endc
.end
