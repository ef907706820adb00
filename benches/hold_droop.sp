hold_droop: differential hold droop over one conversion, the drivers stepping through the input's own bits (DR5)

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vid   = 0                $ differential input, set by signoff from the row's at
.param tclk  = 769n             $ clock period, 1.3 MHz
.param tedge = 1n               $ edges of the bench's drives, into the macro's kit buffers
.param tc0   = {3*tclk}         $ c0: TRK rises; supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk  = {1.5*tclk}       $ tracking until the falling edge of c1
.param tlog  = 20n              $ a driver step follows its decision (CMPCLK falling) by this
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param code  = {floor(vid/lsb) + 512}     $ the ideal code
* its bits, b9 = MSB
.func bit(n) {floor(code/pow(2,n)) - 2*floor(code/pow(2,n+1))}
.param b9 = {bit(9)} b8 = {bit(8)} b7 = {bit(7)} b6 = {bit(6)} b5 = {bit(5)}
.param b4 = {bit(4)} b3 = {bit(3)} b2 = {bit(2)} b1 = {bit(1)}
* driver step j (bit 8 - j) after decision j, at the falling edge of c(2 + j)
.func te(j) {tc0 + (2.5 + j)*tclk + tlog}
.csparam tc0 = {tc0}
.csparam tclk = {tclk}
.csparam ttrk = {ttrk}
.csparam tlog = {tlog}
.csparam code = {code}

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
VVDD vdd 0 PWL(0 0 1u {vdd})
VVSS vss 0 0
VREF vref_s 0 PWL(0 0 1u {vref})
RREF vref_s vref 10

*---- INPUT ----------------------------------------------------------------------------------------
* {vid} at 0.5 V common mode, through 1 kohm with 2 pF at each pin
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
* the equaliser stays open: EQ low through 1 kohm
VEQ eq_s 0 0
REQ eq_s eq 1k
* CMPCLK high in the high half of c2..c11
VCK ck0 0 PWL(0 0
+ {tc0+2*tclk} 0 {tc0+2*tclk+tedge} {vdd} {tc0+2.5*tclk} {vdd} {tc0+2.5*tclk+tedge} 0
+ {tc0+3*tclk} 0 {tc0+3*tclk+tedge} {vdd} {tc0+3.5*tclk} {vdd} {tc0+3.5*tclk+tedge} 0
+ {tc0+4*tclk} 0 {tc0+4*tclk+tedge} {vdd} {tc0+4.5*tclk} {vdd} {tc0+4.5*tclk+tedge} 0
+ {tc0+5*tclk} 0 {tc0+5*tclk+tedge} {vdd} {tc0+5.5*tclk} {vdd} {tc0+5.5*tclk+tedge} 0
+ {tc0+6*tclk} 0 {tc0+6*tclk+tedge} {vdd} {tc0+6.5*tclk} {vdd} {tc0+6.5*tclk+tedge} 0
+ {tc0+7*tclk} 0 {tc0+7*tclk+tedge} {vdd} {tc0+7.5*tclk} {vdd} {tc0+7.5*tclk+tedge} 0
+ {tc0+8*tclk} 0 {tc0+8*tclk+tedge} {vdd} {tc0+8.5*tclk} {vdd} {tc0+8.5*tclk+tedge} 0
+ {tc0+9*tclk} 0 {tc0+9*tclk+tedge} {vdd} {tc0+9.5*tclk} {vdd} {tc0+9.5*tclk+tedge} 0
+ {tc0+10*tclk} 0 {tc0+10*tclk+tedge} {vdd} {tc0+10.5*tclk} {vdd} {tc0+10.5*tclk+tedge} 0
+ {tc0+11*tclk} 0 {tc0+11*tclk+tedge} {vdd} {tc0+11.5*tclk} {vdd} {tc0+11.5*tclk+tedge} 0)
RCK ck0 cmpclk 1k
* drivers: after decision j the bit 8 - j of the higher side is set down (DP for a 1, DN for a 0)
VDP8 dp8_s 0 PWL(0 0 {te(0)} 0 {te(0)+tedge} {vdd*b9})
VDN8 dn8_s 0 PWL(0 0 {te(0)} 0 {te(0)+tedge} {vdd*(1-b9)})
RDP8 dp8_s dp8 1k
RDN8 dn8_s dn8 1k
VDP7 dp7_s 0 PWL(0 0 {te(1)} 0 {te(1)+tedge} {vdd*b8})
VDN7 dn7_s 0 PWL(0 0 {te(1)} 0 {te(1)+tedge} {vdd*(1-b8)})
RDP7 dp7_s dp7 1k
RDN7 dn7_s dn7 1k
VDP6 dp6_s 0 PWL(0 0 {te(2)} 0 {te(2)+tedge} {vdd*b7})
VDN6 dn6_s 0 PWL(0 0 {te(2)} 0 {te(2)+tedge} {vdd*(1-b7)})
RDP6 dp6_s dp6 1k
RDN6 dn6_s dn6 1k
VDP5 dp5_s 0 PWL(0 0 {te(3)} 0 {te(3)+tedge} {vdd*b6})
VDN5 dn5_s 0 PWL(0 0 {te(3)} 0 {te(3)+tedge} {vdd*(1-b6)})
RDP5 dp5_s dp5 1k
RDN5 dn5_s dn5 1k
VDP4 dp4_s 0 PWL(0 0 {te(4)} 0 {te(4)+tedge} {vdd*b5})
VDN4 dn4_s 0 PWL(0 0 {te(4)} 0 {te(4)+tedge} {vdd*(1-b5)})
RDP4 dp4_s dp4 1k
RDN4 dn4_s dn4 1k
VDP3 dp3_s 0 PWL(0 0 {te(5)} 0 {te(5)+tedge} {vdd*b4})
VDN3 dn3_s 0 PWL(0 0 {te(5)} 0 {te(5)+tedge} {vdd*(1-b4)})
RDP3 dp3_s dp3 1k
RDN3 dn3_s dn3 1k
VDP2 dp2_s 0 PWL(0 0 {te(6)} 0 {te(6)+tedge} {vdd*b3})
VDN2 dn2_s 0 PWL(0 0 {te(6)} 0 {te(6)+tedge} {vdd*(1-b3)})
RDP2 dp2_s dp2 1k
RDN2 dn2_s dn2 1k
VDP1 dp1_s 0 PWL(0 0 {te(7)} 0 {te(7)+tedge} {vdd*b2})
VDN1 dn1_s 0 PWL(0 0 {te(7)} 0 {te(7)+tedge} {vdd*(1-b2)})
RDP1 dp1_s dp1 1k
RDN1 dn1_s dn1 1k
VDP0 dp0_s 0 PWL(0 0 {te(8)} 0 {te(8)+tedge} {vdd*b1})
VDN0 dn0_s 0 PWL(0 0 {te(8)} 0 {te(8)+tedge} {vdd*(1-b1)})
RDP0 dp0_s dp0 1k
RDN0 dn0_s dn0 1k

*---- THE ANALOG FRONT END, TRANSISTORS ------------------------------------------------------------
XAFE vdd vss vref vip vin trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ cmpp cmpn sar10_afe
* the latch's outputs into the logic's inputs, here kit inverters
XLP cmpp_b cmpp vdd vss sg13g2_inv_1
XLN cmpn_b cmpn vdd vss sg13g2_inv_1

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
* Drift: between two switching events the plates' difference should not move. Ten intervals cover
* the hold: TRK's fall to the first driver step, step to step, the last step to the end of c12.
* Each is read from 50 ns after its opening event (the step settled, the comparator in reset) to
* 2 ns before its closing event, and scaled to the whole interval.
* droop_mv = the sum of the magnitudes of the ten scaled drifts, in mV; droop_net_mv their sum.
save xafe.topp xafe.topn
let tstop = tc0 + 13*tclk
tran 0.5n $&tstop 0 2n
let vd = v(xafe.topp) - v(xafe.topn)
* interval j: opening event at ta[j], closing event at tb[j]; read from ta + 50 ns to tb - 2 ns
let ta = vector(10)
let tb = vector(10)
let ta[0] = tc0 + ttrk
let j = 0
while j < 9
  let tb[j] = tc0 + (2.5 + j)*tclk + tlog
  let ta[j+1] = tb[j]
  let j = j + 1
end
let tb[9] = tc0 + 13*tclk
let dr = vector(10)
let j = 0
while j < 10
  let t1 = ta[j] + 50n
  let t2 = tb[j] - 2n
  meas tran v1 find vd at=$&t1
  meas tran v2 find vd at=$&t2
  let dr[j] = (v2 - v1)*(tb[j] - ta[j])/(t2 - t1)
  let j = j + 1
end
let droop_mv = 1000*mean(abs(dr))*length(dr)
let droop_net_mv = 1000*mean(dr)*length(dr)
let dr_mv = 1000*dr
print code
print dr_mv
print droop_net_mv droop_mv
* Driver settling (architecture: every bit settles to 0.1 LSB within 100 ns): the differential
* top-plate voltage 100 ns after each driver step, against its value at the end of that step's
* interval (2 ns before the next event). settle_lsb is the worst of the nine steps, in LSB.
let st = vector(9)
let j = 0
while j < 9
  let t1 = tb[j] + 100n
  let t2 = tb[j+1] - 2n
  meas tran s1 find vd at=$&t1
  meas tran s2 find vd at=$&t2
  let st[j] = abs(s1 - s2)
  let j = j + 1
end
let settle_lsb = vecmax(st)/(2.0/1024)
print settle_lsb
.endc
.end
