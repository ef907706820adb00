cmp_margin: decision time, tail and pair Vds margins of cmp_core at 0.5 V and 0 V common mode, energy

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vcm = 0.5          $ input common mode, set by alterparam
.param vid = 0.48828125m  $ 0.25 LSB, V
.param tramp = 20n        $ supply ramp from 0
.param thold = 2u         $ TRK falls: the top plates float from here (1 us left 0.2 mV unsettled at ss)
.param tclk = 2.385u      $ CMPCLK rises 385 ns after sampling, as in the macro
.param thigh = 384.5n     $ CMPCLK high half of the 769 ns cycle
.param tper = 769n        $ clock period (1.3 MHz)
.param tedge = 1n         $ edges of the bench pulses (the kit cells shape them further)

*---- SOURCES --------------------------------------------------------------------------------------
* supplies ramped from 0, reference through 10 ohm
VDDS vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* the cell's own supply, so that its charge is measured alone; the same ramp
VDDC vddc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* the clock buffer's own supply
VDDK vddk 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VREFS vref_s 0 dc {vref} pwl(0 0 {tramp} {vref})
RREF vref_s vref 10
* inputs through 1 kohm and 2 pF
VIPS vip_s 0 {vcm+vid/2}
RIP vip_s vip 1k
CIP vip 0 2p
VINS vin_s 0 {vcm-vid/2}
RIN vin_s vin 1k
CIN vin 0 2p
* track pulse through 1 kohm into kit cells that drive the transmission gates
VTRK trk_s 0 pulse(0 {vdd} {tramp} {tedge} {tedge} {thold-tramp} 100u)
RTRK trk_s trk_i 1k
XTRKB trk trk_i vdd 0 sg13g2_buf_1
XTRKI trkb trk vdd 0 sg13g2_inv_1
* comparator clock through 1 kohm into a kit buffer: a first decision while the plates track, then the
* measured one 385 ns after sampling
VCK ck_s 0 pulse(0 {vdd} {tclk-tper} {tedge} {tedge} {thigh} {tper})
RCK ck_s ck_i 1k
XCKB clk ck_i vddk 0 sg13g2_buf_2
* driver inputs held low through a resistor: every bottom plate at VREF
RDLO dlo 0 10k

*---- CIRCUIT --------------------------------------------------------------------------------------
* sampling switches: kit lv transmission gates, wide enough to settle at slow_cold within 1 us
XSWPN topp trk vip 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWPP topp trkb vip vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSWNN topn trk vin 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWNP topn trkb vin vdd sg13_lv_pmos w=16u l=0.13u ng=8
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref cdac9
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref cdac9
XDRVP vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp_drv
XDRVN vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bp_drv
XCMP vddc 0 topp topn clk outp outn cmp_core
XSRP cmpp outn cmpn vdd 0 sg13g2_nand2_1
XSRN cmpn outp cmpp vdd 0 sg13g2_nand2_1
* monitors (bench elements, no load on the core): MT (D SRC, G CLKB, S TAILS, B VDD), M1 (D DP, G INP, S SRC,
* B VDD), M2 (D DN, G INN, S SRC, B VDD)
EMS mon_vdd 0 vddc 0 1
EMTD mon_tails 0 xcmp.tails 0 1
EMTG mon_clkb 0 xcmp.clkb 0 1
EM1D mon_dp 0 xcmp.dp 0 1
EM2D mon_dn 0 xcmp.dn 0 1
EMSRC mon_src 0 xcmp.src 0 1
EM1G mon_inp 0 topp 0 1
EM2G mon_inn 0 topn 0 1
XMONT mon_src mon_clkb mon_tails mon_vdd sg13_lv_pmos w=0.15u l=3u ng=1 m=1
XMON1 mon_dp mon_inp mon_src mon_vdd sg13_lv_pmos w=2.8u l=0.35u ng=2 m=1
XMON2 mon_dn mon_inn mon_src mon_vdd sg13_lv_pmos w=2.8u l=0.35u ng=2 m=1

*---- MEASURES -------------------------------------------------------------------------------------
* in .control
.csparam tclk = {tclk}
.csparam tper = {tper}
.csparam vddv = {vdd}
.option noinit

.control
let dec = vector(2)
let tmarg = vector(2)
let pmarg = vector(2)
let tvds = vector(2)
let energy = vector(2)
let eclk = vector(2)
let failed = 0
let k = 0
let vh = vddv / 2
let x9 = 0.9 * vddv
let t1 = tclk - tper / 2              $ energy window: the reset half before, and the decision
let t2 = tclk + tper / 2
foreach cm 0.5 0
  alterparam vcm = $cm
  reset
  save v(clk) v(outp) v(outn) v(xcmp.xp) v(xcmp.xn) v(xcmp.src) v(vddc) i(vddc) i(vddk)
  save @n.xmont.nsg13_lv_pmos[vds] @n.xmont.nsg13_lv_pmos[vdss]
  save @n.xmon1.nsg13_lv_pmos[vds] @n.xmon1.nsg13_lv_pmos[vdss]
  save @n.xmon2.nsg13_lv_pmos[vds] @n.xmon2.nsg13_lv_pmos[vdss]
  tran 0.1n 2.8u
  let xs = (v(xcmp.xp) + v(xcmp.xn)) / 2
  let mt = abs(@n.xmont.nsg13_lv_pmos[vds]) - abs(@n.xmont.nsg13_lv_pmos[vdss])
  let m1 = abs(@n.xmon1.nsg13_lv_pmos[vds]) - abs(@n.xmon1.nsg13_lv_pmos[vdss])
  let m2 = abs(@n.xmon2.nsg13_lv_pmos[vds]) - abs(@n.xmon2.nsg13_lv_pmos[vdss])
  meas tran t0 when v(clk)=vh rise=2
  meas tran th when xs=x9 fall=1 from=tclk
  meas tran tn when v(outn)=vh fall=1 from=tclk
  meas tran op find v(outp) at=t2
  let tm = (t0 + th) / 2
  meas tran mtm find mt at=tm
  meas tran m1m find m1 at=tm
  meas tran m2m find m2 at=tm
  let vt = v(vddc) - v(xcmp.src)
  meas tran tvm find vt at=tm
  let ic = -i(vddc)
  let ik = -i(vddk)
  meas tran qc integ ic from=t1 to=t2
  meas tran qk integ ik from=t1 to=t2
  if op lt vh
    echo "Error: at vcm = $cm the decision went the wrong way or did not come (OUTP $&op V)"
    let failed = 1
  end
  let dec[k] = tn - t0
  let tmarg[k] = mtm
  let pmarg[k] = min(m1m, m2m)
  let tvds[k] = tvm
  let energy[k] = qc * vddv
  let eclk[k] = qk * vddv
  let k = k + 1
end
if failed eq 0
  let decision_high_ns = dec[0] * 1e9
  let decision_low_ns = dec[1] * 1e9
  let tail_margin_high_mv = tmarg[0] * 1000
  let tail_margin_low_mv = tmarg[1] * 1000
  let tail_vds_high_mv = tvds[0] * 1000
  let tail_vds_low_mv = tvds[1] * 1000
  let pair_margin_high_mv = pmarg[0] * 1000
  let pair_margin_low_mv = pmarg[1] * 1000
  let energy_fj = vecmax(energy) * 1e15
  let clk_energy_fj = vecmax(eclk) * 1e15
  echo "decision_high_ns = $&decision_high_ns"
  echo "decision_low_ns = $&decision_low_ns"
  echo "tail_margin_high_mv = $&tail_margin_high_mv"
  echo "tail_margin_low_mv = $&tail_margin_low_mv"
  echo "tail_vds_high_mv = $&tail_vds_high_mv"
  echo "tail_vds_low_mv = $&tail_vds_low_mv"
  echo "pair_margin_high_mv = $&pair_margin_high_mv"
  echo "pair_margin_low_mv = $&pair_margin_low_mv"
  echo "energy_fj = $&energy_fj"
  echo "clk_energy_fj = $&clk_energy_fj"
end
.endc
.end
