samp_gain: the sampler's two gain terms at +-447.5 LSB, on sar10_afe (DR9, R3-2)

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk = 769n          $ clock period, 1.3 MHz
.param tconv = {13*tclk}    $ one conversion, 13 cycles
.param tstart = {3*tclk}    $ first track edge: supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk = {1.5*tclk}    $ tracking lasts 1.5 cycles (TRK falls at the falling edge of c1)
.param tedge = 1n           $ edges of the bench's drives
.param lsb = {2.0/1024}     $ 1.953 mV
.param vx = {447.5*lsb}     $ the code rows' largest level, 0.874 V differential
.param vcm = 0.5            $ input common mode
.param tmsb = {2.5*tclk}    $ DAC pattern set at the falling edge of c2, as the first decision
.param tin = {6*tclk}       $ the sources move to the next level this long after a track edge
.param tdr = 200n           $ window on each side of a step over which the plates' drift is read
.csparam tstart = {tstart}
.csparam tconv = {tconv}
.csparam ttrk = {ttrk}
.csparam tmsb = {tmsb}
.csparam tdr = {tdr}
.csparam lsb = {lsb}
.csparam vx = {vx}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
VVSS vss 0 0
VVDD vdd 0 PWL(0 0 1u {vdd})
VREF vref0 0 PWL(0 0 1u {vref})
RREF vref0 vref 10

*---- INPUTS ---------------------------------------------------------------------------------------
* +X, 0, -X at 0.5 V common mode; source, 1 kohm, 2 pF at the pin
VIP ip0 0 PWL(0 0 1u {vcm+vx/2}
+ {tstart+tin} {vcm+vx/2} {tstart+tin+10n} {vcm}
+ {tstart+tconv+tin} {vcm} {tstart+tconv+tin+10n} {vcm-vx/2})
VIN in0 0 PWL(0 0 1u {vcm-vx/2}
+ {tstart+tin} {vcm-vx/2} {tstart+tin+10n} {vcm}
+ {tstart+tconv+tin} {vcm} {tstart+tconv+tin+10n} {vcm+vx/2})
RIP ip0 ip 1k
CIP ip 0 2p
RIN in0 in 1k
CIN in 0 2p

*---- THE LOGIC'S DRIVES ---------------------------------------------------------------------------
* bench sources, 1 kohm into the macro's kit buffers
VTRK trk0 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {ttrk-tedge} {tconv})
RTRK trk0 trk 1k
* The DAC pattern of the ideal code, set at the falling edge of c2 and held to the next track edge.
* +447.5 LSB, code 959: the P side's bits 8, 7, 6, 4..0 and the N side's bit 5 go down (VA);
* -447.5 LSB, code 64: the mirror (VB). Either leaves 447 LSB of the sample against 447.5.
VA va0 0 PWL(0 0 {tstart+tmsb} 0 {tstart+tmsb+tedge} {vdd}
+ {tstart+tconv} {vdd} {tstart+tconv+tedge} 0)
VB vb0 0 PWL(0 0 {tstart+2*tconv+tmsb} 0 {tstart+2*tconv+tmsb+tedge} {vdd}
+ {tstart+3*tconv} {vdd} {tstart+3*tconv+tedge} 0)
RDP8 va0 dp8 1k
RDP7 va0 dp7 1k
RDP6 va0 dp6 1k
RDP5 vb0 dp5 1k
RDP4 va0 dp4 1k
RDP3 va0 dp3 1k
RDP2 va0 dp2 1k
RDP1 va0 dp1 1k
RDP0 va0 dp0 1k
RDN8 vb0 dn8 1k
RDN7 vb0 dn7 1k
RDN6 vb0 dn6 1k
RDN5 va0 dn5 1k
RDN4 vb0 dn4 1k
RDN3 vb0 dn3 1k
RDN2 vb0 dn2 1k
RDN1 vb0 dn1 1k
RDN0 vb0 dn0 1k
* the equaliser open, the comparator in reset
VLO lo0 0 0
REQ lo0 eq 1k
RCK lo0 cmpclk 1k

*---- THE ANALOG FRONT END, TRANSISTORS ------------------------------------------------------------
* every load on the top plates in place
XAFE vdd vss vref ip in trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ cmpp cmpn sar10_afe
XLP cmpp_b cmpp vdd vss sg13g2_inv_1
XLN cmpn_b cmpn vdd vss sg13g2_inv_1

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
save xafe.topp xafe.topn xafe.bp8 xafe.bn8
tran 0.5n 33u 0 2n
let vd = v(xafe.topp) - v(xafe.topn)
* injection: held Vdiff 300 ns after each track phase, against Vid; its input-dependent part
let t0 = tstart + ttrk + 300n
let t1 = t0 + tconv
let t2 = t0 + 2*tconv
meas tran vh0 find vd at=$&t0
meas tran vh1 find vd at=$&t1
meas tran vh2 find vd at=$&t2
let e0_lsb = (vh0 - vx)/lsb
let e1_lsb = vh1/lsb
let e2_lsb = (vh2 + vx)/lsb
let inj_lsb = max(abs(e0_lsb - e1_lsb), abs(e2_lsb - e1_lsb))
* Cp: the ideal code's DAC pattern against the held sample, read on the plates' differential
* 5 ns before and 200 ns after the edge, each reading's leakage drift (read over tdr on its side)
* carried to the edge. The DAC moves Vdiff by 447 VREF/512 x 512 Cu / (Ctot + Cp), so the gain
* in % is 100 (1 - 512 dVdiff / (447 dVb)), dVb the bit-8 bottom plate's swing. The plates walk
* their conversion's own path, so a Cp that varies with voltage is averaged as a conversion sees it.
let te = tstart + tmsb
let ta0 = te - 5n - tdr
let ta = te - 5n
let tb = te + 200n
let tb1 = te + 200n + tdr
meas tran vpa0 find vd at=$&ta0
meas tran vpa find vd at=$&ta
meas tran vpb find vd at=$&tb
meas tran vpb1 find vd at=$&tb1
meas tran bpa find v(xafe.bp8) at=$&ta
meas tran bpb find v(xafe.bp8) at=$&tb
let dvp = (vpa + (vpa - vpa0)*5n/tdr) - (vpb - (vpb1 - vpb)*200n/tdr)
let drift_p_uv = 1e6*(vpa - vpa0)
let te = te + 2*tconv
let ta0 = te - 5n - tdr
let ta = te - 5n
let tb = te + 200n
let tb1 = te + 200n + tdr
meas tran vna0 find vd at=$&ta0
meas tran vna find vd at=$&ta
meas tran vnb find vd at=$&tb
meas tran vnb1 find vd at=$&tb1
meas tran bna find v(xafe.bn8) at=$&ta
meas tran bnb find v(xafe.bn8) at=$&tb
let dvn = (vnb - (vnb1 - vnb)*200n/tdr) - (vna + (vna - vna0)*5n/tdr)
let drift_n_uv = 1e6*(vna - vna0)
let gp_pct = 100*(1 - 512*dvp/(447*(bpa - bpb)))
let gn_pct = 100*(1 - 512*dvn/(447*(bna - bnb)))
* signed: the side with the larger magnitude; positive reads the end codes outward
let pick_p = abs(gp_pct) ge abs(gn_pct)
let cp_gain_pct = pick_p*gp_pct + (1 - pick_p)*gn_pct
let cp_gain_lsb = 447.5*cp_gain_pct/100
print e0_lsb e1_lsb e2_lsb inj_lsb drift_p_uv drift_n_uv gp_pct gn_pct cp_gain_pct cp_gain_lsb
.endc
.end
