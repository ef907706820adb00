cmp_noise: input-referred noise of cmp_core at common mode {vcm}, an estimate from .noise

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vid = 1m           $ differential input of the transient, V (A1 is linear here)
.param tramp = 20n        $ supply ramp from 0
.param tclk = 1u          $ CMPCLK rises for the measured decision; a first decision one period earlier
.param tper = 769n        $ clock period (1.3 MHz)
.param tedge = 1n         $ edges of the bench pulses (the kit cells shape them further)
.param flo = 10           $ lowest noise frequency, Hz: about one 4096-point record at 100 kS/s
.param fhi = 20g          $ highest noise frequency, Hz

*---- SOURCES --------------------------------------------------------------------------------------
* supply ramped from 0 (DC value for the .noise operating points)
VDDS vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* inputs through 1 kohm and 2 pF
VIPS vip_s 0 dc {vcm+vid/2} ac 1
RIP vip_s vip 1k
CIP vip 0 2p
VINS vin_s 0 dc {vcm-vid/2}
RIN vin_s vin 1k
CIN vin 0 2p
* comparator clock through 1 kohm into a kit buffer; held high (DC) for the .noise operating points
VCK ck_s 0 dc {vdd} pulse(0 {vdd} {tclk-tper} {tedge} {tedge} 384.5n {tper})
RCK ck_s ck_i 1k
XCKB clk ck_i vdd 0 sg13g2_buf_2

*---- CIRCUIT --------------------------------------------------------------------------------------
XCMP vdd 0 vip vin clk outp outn cmp_core
XSRP cmpp outn cmpn vdd 0 sg13g2_nand2_1
XSRN cmpn outp cmpp vdd 0 sg13g2_nand2_1
* small-signal fixtures (1 Tohm, noiseless, during the transient)
RFP xcmp.dp vbp 1e12 noisy=0
RFN xcmp.dn vbn 1e12 noisy=0
VBP vbp 0 dc 0
VBN vbn 0 dc 0
RXP xcmp.xp vxb 1e12 noisy=0
RXN xcmp.xn vxb 1e12 noisy=0
VXB vxb 0 dc 0

.csparam tclk = {tclk}
.csparam vddv = {vdd}
.csparam vidv = {vid}
.csparam flo = {flo}
.csparam fhi = {fhi}
.option noinit

*---- MEASURES -------------------------------------------------------------------------------------
* in .control
.control
* results live in the constants plot, where every later plot can read them
let a1 = 0
let tint = 0
let t2 = 0
let tdecv = 0
let dmid = 0
let dhand = 0
let xmid = 0
let x9 = 0.9 * vddv
let x5 = 0.5 * vddv
let vh = vddv / 2
let tk = 0
let kb = 1.380649e-23
let cin_mid_ff = 0
let cdrain = 0
let s1 = 0
let s2 = 0
let fr = 0
let sin1 = 0
let sin2 = 0
let hin = 0

*---- 1. TRANSIENT ---------------------------------------------------------------------------------
save v(clk) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn) v(outp) v(outn)
tran 0.1n 1.3u
let xs = (v(xcmp.xp) + v(xcmp.xn)) / 2
let dcm = (v(xcmp.dp) + v(xcmp.dn)) / 2
meas tran t0 when v(clk)=vh rise=2
meas tran th when xs=x9 fall=1 from=tclk
meas tran tx5 when xs=x5 fall=1 from=tclk
meas tran tdec when v(outn)=vh fall=1 from=tclk
let tint = th - t0
let tm = t0 + tint / 2
meas tran dm find dcm at=tm
meas tran xm find xs at=tm
meas tran dh find dcm at=th
meas tran dpn find v(xcmp.dn) at=th
meas tran dpp find v(xcmp.dp) at=th
let dmid = dm
let xmid = xm
let dhand = dh
let a1 = (dpn - dpp) / vidv
let t2 = tx5 - th
let tdecv = tdec - t0
let tk = @rfp[temp] + 273.15

*---- 2. STAGE 1 -----------------------------------------------------------------------------------
save all
alter rfp = 1k
alter rfn = 1k
alter vbp dc = $&dmid
alter vbn dc = $&dmid
* stage 2's nodes held where they are at mid-integration: left free, the operating point can settle
* in the latch's decided state, whose tail shut-off turns stage 1 off (doc/notes/cmp_noise-stage2-op.md)
alter rxp = 1k
alter rxn = 1k
alter vxb dc = $&xmid
noise v(xcmp.dp, xcmp.dn) vips dec 20 $&flo $&fhi
setplot previous
let sin1 = inoise_spectrum
let fr = frequency
ac dec 20 $&flo $&fhi
let hin = mag(v(vip))
* input capacitance at mid-integration: the current through RIP over V(INP), less the bench's 2 pF
ac lin 1 1meg 1meg
let cin_mid_ff = (imag((v(vip_s) - v(vip)) / 1000 / v(vip)) / (2*pi*1e6) - 2e-12) * 1e15
* drain capacitance C_D: AC on the held drain alone, through its 1 kohm fixture
alter vips acmag = 0
alter vbp acmag = 1
ac lin 1 1meg 1meg
let cdrain = imag(-i(vbp) / v(xcmp.dp)) / (2*pi*1e6)
alter vbp acmag = 0
* sinc^2-weighted integral of the density referred to INP (trapezoid on the log grid)
let f = fr
let n = length(f)
let w = (sin(pi*f*tint) / (pi*f*tint))^2
let y = sin1^2 * hin^2 * w
let df = f[1,n-1] - f[0,n-2]
let ya = (y[1,n-1] + y[0,n-2]) / 2
let s1 = mean(df * ya) * (n - 1)

*---- 3. STAGE 2 -----------------------------------------------------------------------------------
alter rfp = 1m
alter rfn = 1m
alter vbp dc = $&dhand
alter vbn dc = $&dhand
alter rxp = 1k
alter rxn = 1k
alter vxb dc = $&x9
noise v(xcmp.xn, xcmp.xp) vbp dec 20 $&flo $&fhi
setplot previous
let sin2 = inoise_spectrum
let f = frequency
let n = length(f)
let w = (sin(pi*f*t2) / (pi*f*t2))^2
let y = sin2^2 * w
let df = f[1,n-1] - f[0,n-2]
let ya = (y[1,n-1] + y[0,n-2]) / 2
let s2 = mean(df * ya) * (n - 1)

*---- 4. RESULTS -----------------------------------------------------------------------------------
let noise1_mv = sqrt(s1) * 1000
let noise2_mv = sqrt(s2) / abs(a1) * 1000
let noise_reset_mv = sqrt(2 * kb * tk / cdrain) / abs(a1) * 1000
let noise_mv = sqrt(noise1_mv^2 + noise2_mv^2 + noise_reset_mv^2)
let tint_ns = tint * 1e9
let t2_ns = t2 * 1e9
let cd_ff = cdrain * 1e15
let decision_ns = tdecv * 1e9
echo "noise: an estimate from .noise at the transient's operating points (no periodic noise analysis)"
echo "tint_ns = $&tint_ns"
echo "t2_ns = $&t2_ns"
echo "decision_ns = $&decision_ns"
echo "a1 = $&a1"
echo "cd_ff = $&cd_ff"
echo "cin_mid_ff = $&cin_mid_ff"
echo "noise1_mv = $&noise1_mv"
echo "noise2_mv = $&noise2_mv"
echo "noise_reset_mv = $&noise_reset_mv"
echo "noise_mv = $&noise_mv"
.endc
.end
