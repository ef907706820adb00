char_cmp: the model's comparator figures at five common modes: linearised trip estimate, noise (cmp_noise's method), decision time

*---- INCLUDES -------------------------------------------------------------------------------------
* model/characterise.py puts the run's header and cell netlist here
.include HEADER
.include NETLIST

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vcm = 0.5          $ input common mode, stepped by the .control loop
.param vid = 2m           $ differential input of the transient, V: +-2 mV around the trip estimate
.param tramp = 20n        $ supply ramp from 0
.param tclk = 1u          $ CMPCLK rises for the measured decision; a first decision one period earlier
.param tper = 769n        $ clock period (1.3 MHz)
.param tedge = 1n         $ edges of the bench pulses (the kit cells shape them further)
.param flo = 10           $ lowest noise frequency, Hz: about one 4096-point record at 100 kS/s
.param fhi = 20g          $ highest noise frequency, Hz (10 points a decade: within 0.5 % of 20)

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
.csparam flo = {flo}
.csparam fhi = {fhi}
.option noinit

*---- MEASURES -------------------------------------------------------------------------------------
* For each common mode q: two transients at +-2 mV, whose first-stage drain difference at the handover
* (DN - DP when (XP + XN)/2 falls to 0.9 VDD) is linear in the input: its zero is the trip estimate
* (trip_q, V) and its slope A1. Then cmp_noise's three terms at the +2 mV transient's operating points:
* stage 1 by .noise with sinc^2 over t_int, stage 2 over A1, the drains' sampled reset noise over A1.
* Transients at most 0.4 ns a step: against 0.1 ns (cmp_noise's), the trip moved 0.2 uV and the noise 0.3 %
* at typ, for a quarter of the CPU.
.control
let kb = 1.380649e-23
let x9 = 0.9 * vddv
let x5 = 0.5 * vddv
let vh = vddv / 2
let cms = vector(5)
let cms[0] = 0.5
let cms[1] = 0.25
let cms[2] = 0.1
let cms[3] = 0.03
let cms[4] = 0.003
let dd = vector(2)
let vids = vector(2)
let vids[0] = 2m
let vids[1] = -2m
let tint = 0
let t2 = 0
let dmid = 0
let dhand = 0
let xmid = 0
let tdecv = 0
let a1 = 0
let cdrain = 0
let s1 = 0
let s2 = 0
let trip = 0
let sig = 0
let tk = 0
let cm = 0
let vr = 0
let sin1 = 0
let fr = 0
let hin = 0
let q = 0
while q < 5
  let cm = cms[q]
  alterparam vcm = $&cm
  let r = 0
  while r < 2
    let vr = vids[r]
    alterparam vid = $&vr
    reset
    alter rfp = 1e12
    alter rfn = 1e12
    alter rxp = 1e12
    alter rxn = 1e12
    alter vbp dc = 0
    alter vbn dc = 0
    alter vxb dc = 0
    alter vips acmag = 1
    alter vbp acmag = 0
    save v(clk) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn) v(outp) v(outn)
    tran 0.1n 1.3u 0 0.4n
    let xs = (v(xcmp.xp) + v(xcmp.xn)) / 2
    let dcm = (v(xcmp.dp) + v(xcmp.dn)) / 2
    meas tran t0 when v(clk)=vh rise=2
    meas tran th when xs=x9 fall=1 from=tclk
    meas tran dpn find v(xcmp.dn) at=th
    meas tran dpp find v(xcmp.dp) at=th
    let dd[r] = dpn - dpp
    if r eq 0
      meas tran tx5 when xs=x5 fall=1 from=tclk
      * the losing output falls: either one, as the sample's offset may outweigh the input
      let omin = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
      meas tran tdec when omin=vh fall=1 from=tclk
      let tint = th - t0
      let tm = t0 + tint / 2
      meas tran dm find dcm at=tm
      meas tran xm find xs at=tm
      meas tran dh find dcm at=th
      let dmid = dm
      let xmid = xm
      let dhand = dh
      let t2 = tx5 - th
      let tdecv = tdec - t0
    end
    let r = r + 1
  end
  let a1 = (dd[0] - dd[1]) / (vids[0] - vids[1])
  let trip = vids[0] - dd[0] / a1
  let tk = @rfp[temp] + 273.15
  * stage 1
  save all
  alter rfp = 1k
  alter rfn = 1k
  alter vbp dc = $&dmid
  alter vbn dc = $&dmid
  * stage 2's nodes held where they are at mid-integration: left free, the operating point can
  * settle in the latch's decided state, whose tail shut-off turns stage 1 off (doc/notes/cmp_noise-stage2-op.md)
  alter rxp = 1k
  alter rxn = 1k
  alter vxb dc = $&xmid
  noise v(xcmp.dp, xcmp.dn) vips dec 10 $&flo $&fhi
  setplot previous
  let sin1 = inoise_spectrum
  let fr = frequency
  ac dec 10 $&flo $&fhi
  let hin = mag(v(vip))
  alter vips acmag = 0
  alter vbp acmag = 1
  ac lin 1 1meg 1meg
  let cdrain = imag(-i(vbp) / v(xcmp.dp)) / (2*pi*1e6)
  alter vbp acmag = 0
  alter vips acmag = 1
  let f = fr
  let n = length(f)
  let w = (sin(pi*f*tint) / (pi*f*tint))^2
  let y = sin1^2 * hin^2 * w
  let df = f[1,n-1] - f[0,n-2]
  let ya = (y[1,n-1] + y[0,n-2]) / 2
  let s1 = mean(df * ya) * (n - 1)
  * stage 2
  alter rfp = 1m
  alter rfn = 1m
  alter vbp dc = $&dhand
  alter vbn dc = $&dhand
  alter rxp = 1k
  alter rxn = 1k
  alter vxb dc = $&x9
  noise v(xcmp.xn, xcmp.xp) vbp dec 10 $&flo $&fhi
  setplot previous
  let sin2 = inoise_spectrum
  let f = frequency
  let n = length(f)
  let w = (sin(pi*f*t2) / (pi*f*t2))^2
  let y = sin2^2 * w
  let df = f[1,n-1] - f[0,n-2]
  let ya = (y[1,n-1] + y[0,n-2]) / 2
  let s2 = mean(df * ya) * (n - 1)
  let sig = sqrt(s1 + s2 / a1^2 + 2 * kb * tk / cdrain / a1^2)
  echo "cmp_vcm_$&q = $&cm"
  echo "cmp_trip_$&q = $&trip"
  echo "cmp_a1_$&q = $&a1"
  echo "cmp_sig_$&q = $&sig"
  echo "cmp_tdec_$&q = $&tdecv"
  let q = q + 1
end
.endc
.end
