cmp_kickback: differential kickback of cmp_core onto the two DAC top plates during one decision

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vcm = 0.5          $ input common mode at the decision, V
.param vid = 1m           $ differential input, V
.param tramp = 20n        $ supply ramp from 0
.param thold = 2u         $ TRK falls: the top plates float from here (1 us left 0.2 mV unsettled at ss)
.param tclk = 2.385u      $ CMPCLK rises 385 ns after sampling, as in the macro
.param thigh = 384.5n     $ CMPCLK high half of the 769 ns cycle
.param tper = 769n        $ clock period (1.3 MHz)
.param tedge = 1n         $ edges of the bench pulses (the kit cells shape them further)

*---- SOURCES --------------------------------------------------------------------------------------
* supplies ramped from 0, reference through 10 ohm
VDDS vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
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
* measured one 385 ns after sampling (so the tail node starts from a reset, as in a conversion)
VCK ck_s 0 pulse(0 {vdd} {tclk-tper} {tedge} {tedge} {thigh} {tper})
RCK ck_s ck_i 1k
XCKB clk ck_i vdd 0 sg13g2_buf_2
* driver inputs held low through a resistor: every bottom plate at VREF
RDLO dlo 0 10k

*---- CIRCUIT --------------------------------------------------------------------------------------
* sampling switches: kit lv transmission gates (junction areas from the kit wrapper). Wide: at slow_cold
* a 1u/2u gate left the plates 0.44 mV off after 1 us, still settling from the VREF ramp's push.
XSWPN topp trk vip 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWPP topp trkb vip vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSWNN topn trk vin 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWNP topn trkb vin vdd sg13_lv_pmos w=16u l=0.13u ng=8
* DACs (TOP B0..B8 BD; the dummy unit's plate on VREF) and their bottom-plate drivers
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref cdac9
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref cdac9
XDRVP vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp_drv
XDRVN vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bp_drv
* the comparator and its load, the SR latch of the level above
XCMP vdd 0 topp topn clk outp outn cmp_core
XSRP cmpp outn cmpn vdd 0 sg13g2_nand2_1
XSRN cmpn outp cmpp vdd 0 sg13g2_nand2_1

*---- MEASURES -------------------------------------------------------------------------------------
.csparam tclk = {tclk}
.csparam thigh = {thigh}
.csparam vdd = {vdd}
.option noinit

.control
save v(topp) v(topn) v(clk) v(outp) v(outn)
tran 1n 2.8u
let vd = v(topp) - v(topn)
let vh = vdd / 2
let t0 = tclk - 5e-9
let t1 = tclk + thigh
meas tran vdiff0 find vd at=t0
meas tran vdmax max vd from=tclk to=t1
meas tran vdmin min vd from=tclk to=t1
meas tran tck when v(clk)=vh rise=2
meas tran tdec when v(outn)=vh fall=2
let kick_mv = max(abs(vdmax - vdiff0), abs(vdmin - vdiff0)) * 1000
let decision_ns = (tdec - tck) * 1e9
let vdiff0_mv = vdiff0 * 1000
echo "vdiff0_mv = $&vdiff0_mv"
echo "decision_ns = $&decision_ns"
echo "kick_mv = $&kick_mv"
.endc
.end
