cmp_kickback: differential kickback of cmp_core onto the two DAC top plates during the first decision of a conversion

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vcm   = 0.5            $ input common mode: the first decision's, every bottom plate on VREF
.param vid   = 1m             $ differential input, V; the rows' at sets it over the full-scale range
.param tclk  = 769n           $ clock period, 1.3 MHz
.param tedge = 1n             $ edges of the bench's drives, into the macro's kit buffers
.param tc0   = {3*tclk}       $ c0: TRK rises; supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk  = {1.5*tclk}     $ tracking until the falling edge of c1
.param tck   = {tc0 + 2*tclk} $ c2: CMPCLK rises for the measured decision, 385 ns after sampling
.param thigh = {tclk/2}       $ CMPCLK's high half
.csparam tck = {tck}
.csparam thigh = {thigh}
.csparam vdd = {vdd}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
VVDD vdd 0 PWL(0 0 1u {vdd})
VVSS vss 0 0
VREF vref_s 0 PWL(0 0 1u {vref})
RREF vref_s vref 10

*---- INPUT ----------------------------------------------------------------------------------------
* {vid} at {vcm}, through 1 kohm with 2 pF at each pin
VIP vip_s 0 PWL(0 0 1u {vcm + vid/2})
VIN vin_s 0 PWL(0 0 1u {vcm - vid/2})
RIP vip_s vip 1k
CIP vip 0 2p
RIN vin_s vin 1k
CIN vin 0 2p

*---- THE LOGIC'S DRIVES ---------------------------------------------------------------------------
* bench sources, 1 kohm into the macro's kit buffers
* TRK high from c0 to the falling edge of c1
VTRK trk_s 0 PWL(0 0 {tc0} 0 {tc0+tedge} {vdd} {tc0+ttrk} {vdd} {tc0+ttrk+tedge} 0)
RTRK trk_s trk 1k
* the equaliser stays open
VEQ eq_s 0 0
REQ eq_s eq 1k
* CMPCLK: a decision in c0 while the plates track (the previous conversion's c11, so the tail and
* the first stage start from a reset, as in a conversion), then the measured one in c2
VCK ck0 0 PWL(0 0
+ {tc0} 0 {tc0+tedge} {vdd} {tc0+thigh} {vdd} {tc0+thigh+tedge} 0
+ {tck} 0 {tck+tedge} {vdd} {tck+thigh} {vdd} {tck+thigh+tedge} 0)
RCK ck0 cmpclk 1k
* every driver input low: every bottom plate on VREF
VDLO dlo_s 0 0
RDLO dlo_s dlo 1k

*---- THE ANALOG FRONT END, TRANSISTORS ------------------------------------------------------------
* the samplers, the equaliser, both cdac9 with their drivers, cmp_core and its SR latch, as sar10 has them
XAFE vdd vss vref vip vin trk eq cmpclk
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ cmpp cmpn sar10_afe
* the latch's outputs into the logic's inputs, here kit inverters
XLP cmpp_b cmpp vdd vss sg13g2_inv_1
XLN cmpn_b cmpn vdd vss sg13g2_inv_1

*---- TIME STEP ------------------------------------------------------------------------------------
* The plates see spikes of about 0.2 ns as CMPCLK rises and as the core decides; a largest step of
* 0.2 ns reads them 10 % low. Breakpoints 10 ps apart hold the step there (bench sources into 1 kohm):
* VBK1 for 5 ns from 1 ns before CMPCLK's rise; VBK2 for 8 ns about the decision, which the first of
* two runs finds (until then one pulse, parked at the window's end).
.param tfine = 10p            $ breakpoint spacing in the fine windows
VBK1 bk1 0 PULSE(0 1m {tck-1n} {tfine} {tfine} {tfine} {4*tfine} {5n/(4*tfine)})
RBK1 bk1 0 1k
VBK2 bk2 0 PULSE(0 1m {tck+thigh} {tfine} {tfine} {tfine} {4*tfine} 1)
RBK2 bk2 0 1k

*---- MEASURES -------------------------------------------------------------------------------------
* kick_mv: the peak of |Vdiff - Vdiff before| on the top plates from CMPCLK's rise to its fall, the
* value before read 5 ns ahead of the rise. decision_ns: CMPCLK's rise at the core to the losing
* output's fall through VDD/2, either side.
.csparam tfine = {tfine}
.control
save xafe.topp xafe.topn xafe.clk_i xafe.outp xafe.outn
let tstop = tck + thigh + 20n
let vh = vdd / 2
let t0 = tck - 5n
let t1 = tck + thigh
* run 1: where the decision falls
tran 0.5n $&tstop 0 2n
let olow = (v(xafe.outp) + v(xafe.outn) - abs(v(xafe.outp) - v(xafe.outn))) / 2
meas tran tdec1 when olow=vh fall=1 from=tck
let tb2 = tdec1 - 4n
let nb2 = floor(8n / (4*tfine))
alter @vbk2[pulse] = [ 0 1m $&tb2 $&tfine $&tfine $&tfine 40p $&nb2 ]
* run 2: the same, with the fine window about that decision; the figures are this run's
tran 0.5n $&tstop 0 2n
let vd = v(xafe.topp) - v(xafe.topn)
* the lower of the two outputs: the one that falls
let olow = (v(xafe.outp) + v(xafe.outn) - abs(v(xafe.outp) - v(xafe.outn))) / 2
meas tran vdiff0 find vd at=t0
meas tran vdmax max vd from=tck to=t1
meas tran vdmin min vd from=tck to=t1
meas tran tckc when v(xafe.clk_i)=vh rise=1 from=t0
meas tran tdec when olow=vh fall=1 from=tck
meas tran outp_end find v(xafe.outp) at=t1
let kick_mv = max(abs(vdmax - vdiff0), abs(vdmin - vdiff0)) * 1000
let decision_ns = (tdec - tckc) * 1e9
let vdiff0_mv = vdiff0 * 1000
let bit = outp_end gt vh
echo "vdiff0_mv = $&vdiff0_mv"
echo "decision_ns = $&decision_ns"
echo "bit = $&bit"
echo "kick_mv = $&kick_mv"
.endc
.end
