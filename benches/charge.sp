charge: the charge that VIP and VIN deliver and the energy that VREF delivers over one conversion

* The bench plays the logic, one bit a cycle through the input's own code (as hold_droop), twice on
* the same steady input: the first conversion starts from power-up, the second from the first's end,
* as every later conversion does. Its window is the power bench's: from a quarter period before the
* second c0 to the same phase 13 periods later.

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10_afe.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vid   = 0                $ differential input, set by signoff from --at
.param tclk  = {1/1.3e6}        $ clock period, 1.3 MHz
.param tconv = {13*tclk}        $ one conversion, 10 us: 100 kS/s
.param tedge = 1n               $ edges of the bench's drives, into the macro's kit buffers
.param tc0   = {3*tclk}         $ first c0: TRK rises; supplies up at 1 us, bootstrap caps charged (DR7)
.param tc1   = {tc0 + tconv}    $ second c0: TRK rises, DP and DN fall (dp = dp_q & ~trk)
.param ttrk  = {1.5*tclk}       $ tracking until the falling edge of c1
.param tlog  = 20n              $ a driver step follows its decision (CMPCLK falling) by this
.param tw1   = {tc1 - tclk/4}   $ window: a quarter period before the second c0
.param tw2   = {tw1 + tconv}    $ to the same phase one conversion later
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param code  = {floor(vid/lsb) + 512}     $ the ideal code
* its bits, b9 = MSB
.func bit(n) {floor(code/pow(2,n)) - 2*floor(code/pow(2,n+1))}
.param b9 = {bit(9)} b8 = {bit(8)} b7 = {bit(7)} b6 = {bit(6)} b5 = {bit(5)}
.param b4 = {bit(4)} b3 = {bit(3)} b2 = {bit(2)} b1 = {bit(1)}
* driver step j (bit 8 - j) after decision j, at the falling edge of c(2 + j) of the first conversion
.func te(j) {tc0 + (2.5 + j)*tclk + tlog}
.csparam tw1 = {tw1}
.csparam tw2 = {tw2}
.csparam tconv = {tconv}
.csparam code = {code}
.csparam tc1 = {tc1}
.csparam tlast = {te(8) + tconv}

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
* TRK high from each c0 to the falling edge of its c1
VTRK trk_s 0 PWL(0 0 {tc0} 0 {tc0+tedge} {vdd} {tc0+ttrk} {vdd} {tc0+ttrk+tedge} 0
+ {tc1} 0 {tc1+tedge} {vdd} {tc1+ttrk} {vdd} {tc1+ttrk+tedge} 0)
RTRK trk_s trk 1k
* the equaliser stays open: EQ low through 1 kohm
VEQ eq_s 0 0
REQ eq_s eq 1k
* CMPCLK high in the high half of c2..c11 of each conversion: two pulse trains in series
VCK0 ck1 0 PULSE(0 {vdd} {tc0+2*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 10)
VCK1 ck0 ck1 PULSE(0 {vdd} {tc1+2*tclk} {tedge} {tedge} {tclk/2-tedge} {tclk} 10)
RCK ck0 cmpclk 1k
* drivers: after decision j the bit 8 - j of the higher side is set down (DP for a 1, DN for a 0);
* all return with TRK at the second c0
VDP8 dp8_s 0 PWL(0 0 {te(0)} 0 {te(0)+tedge} {vdd*b9} {tc1} {vdd*b9} {tc1+tedge} 0
+ {te(0)+tconv} 0 {te(0)+tconv+tedge} {vdd*b9})
VDN8 dn8_s 0 PWL(0 0 {te(0)} 0 {te(0)+tedge} {vdd*(1-b9)} {tc1} {vdd*(1-b9)} {tc1+tedge} 0
+ {te(0)+tconv} 0 {te(0)+tconv+tedge} {vdd*(1-b9)})
RDP8 dp8_s dp8 1k
RDN8 dn8_s dn8 1k
VDP7 dp7_s 0 PWL(0 0 {te(1)} 0 {te(1)+tedge} {vdd*b8} {tc1} {vdd*b8} {tc1+tedge} 0
+ {te(1)+tconv} 0 {te(1)+tconv+tedge} {vdd*b8})
VDN7 dn7_s 0 PWL(0 0 {te(1)} 0 {te(1)+tedge} {vdd*(1-b8)} {tc1} {vdd*(1-b8)} {tc1+tedge} 0
+ {te(1)+tconv} 0 {te(1)+tconv+tedge} {vdd*(1-b8)})
RDP7 dp7_s dp7 1k
RDN7 dn7_s dn7 1k
VDP6 dp6_s 0 PWL(0 0 {te(2)} 0 {te(2)+tedge} {vdd*b7} {tc1} {vdd*b7} {tc1+tedge} 0
+ {te(2)+tconv} 0 {te(2)+tconv+tedge} {vdd*b7})
VDN6 dn6_s 0 PWL(0 0 {te(2)} 0 {te(2)+tedge} {vdd*(1-b7)} {tc1} {vdd*(1-b7)} {tc1+tedge} 0
+ {te(2)+tconv} 0 {te(2)+tconv+tedge} {vdd*(1-b7)})
RDP6 dp6_s dp6 1k
RDN6 dn6_s dn6 1k
VDP5 dp5_s 0 PWL(0 0 {te(3)} 0 {te(3)+tedge} {vdd*b6} {tc1} {vdd*b6} {tc1+tedge} 0
+ {te(3)+tconv} 0 {te(3)+tconv+tedge} {vdd*b6})
VDN5 dn5_s 0 PWL(0 0 {te(3)} 0 {te(3)+tedge} {vdd*(1-b6)} {tc1} {vdd*(1-b6)} {tc1+tedge} 0
+ {te(3)+tconv} 0 {te(3)+tconv+tedge} {vdd*(1-b6)})
RDP5 dp5_s dp5 1k
RDN5 dn5_s dn5 1k
VDP4 dp4_s 0 PWL(0 0 {te(4)} 0 {te(4)+tedge} {vdd*b5} {tc1} {vdd*b5} {tc1+tedge} 0
+ {te(4)+tconv} 0 {te(4)+tconv+tedge} {vdd*b5})
VDN4 dn4_s 0 PWL(0 0 {te(4)} 0 {te(4)+tedge} {vdd*(1-b5)} {tc1} {vdd*(1-b5)} {tc1+tedge} 0
+ {te(4)+tconv} 0 {te(4)+tconv+tedge} {vdd*(1-b5)})
RDP4 dp4_s dp4 1k
RDN4 dn4_s dn4 1k
VDP3 dp3_s 0 PWL(0 0 {te(5)} 0 {te(5)+tedge} {vdd*b4} {tc1} {vdd*b4} {tc1+tedge} 0
+ {te(5)+tconv} 0 {te(5)+tconv+tedge} {vdd*b4})
VDN3 dn3_s 0 PWL(0 0 {te(5)} 0 {te(5)+tedge} {vdd*(1-b4)} {tc1} {vdd*(1-b4)} {tc1+tedge} 0
+ {te(5)+tconv} 0 {te(5)+tconv+tedge} {vdd*(1-b4)})
RDP3 dp3_s dp3 1k
RDN3 dn3_s dn3 1k
VDP2 dp2_s 0 PWL(0 0 {te(6)} 0 {te(6)+tedge} {vdd*b3} {tc1} {vdd*b3} {tc1+tedge} 0
+ {te(6)+tconv} 0 {te(6)+tconv+tedge} {vdd*b3})
VDN2 dn2_s 0 PWL(0 0 {te(6)} 0 {te(6)+tedge} {vdd*(1-b3)} {tc1} {vdd*(1-b3)} {tc1+tedge} 0
+ {te(6)+tconv} 0 {te(6)+tconv+tedge} {vdd*(1-b3)})
RDP2 dp2_s dp2 1k
RDN2 dn2_s dn2 1k
VDP1 dp1_s 0 PWL(0 0 {te(7)} 0 {te(7)+tedge} {vdd*b2} {tc1} {vdd*b2} {tc1+tedge} 0
+ {te(7)+tconv} 0 {te(7)+tconv+tedge} {vdd*b2})
VDN1 dn1_s 0 PWL(0 0 {te(7)} 0 {te(7)+tedge} {vdd*(1-b2)} {tc1} {vdd*(1-b2)} {tc1+tedge} 0
+ {te(7)+tconv} 0 {te(7)+tconv+tedge} {vdd*(1-b2)})
RDP1 dp1_s dp1 1k
RDN1 dn1_s dn1 1k
VDP0 dp0_s 0 PWL(0 0 {te(8)} 0 {te(8)+tedge} {vdd*b1} {tc1} {vdd*b1} {tc1+tedge} 0
+ {te(8)+tconv} 0 {te(8)+tconv+tedge} {vdd*b1})
VDN0 dn0_s 0 PWL(0 0 {te(8)} 0 {te(8)+tedge} {vdd*(1-b1)} {tc1} {vdd*(1-b1)} {tc1+tedge} 0
+ {te(8)+tconv} 0 {te(8)+tconv+tedge} {vdd*(1-b1)})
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
* Over the window: q_vip_pc, q_vin_pc, the charge each input source delivers (positive out of the
* source into its pin, through 1 kohm and 2 pF); i_in_ua, the larger of the two over one conversion
* time, the average input current at 100 kS/s; e_vref_pj, the energy the VREF source delivers, its
* 10 ohm included, and e_ret_pj the part of it up to 100 ns after c0, where the set-down plates
* return to VREF; i_vref_na, the reference's current from 200 ns after the last driver step to the
* window's end, where nothing switches on VREF: its leakage. Each source's current is i(V), positive
* into its + node from the circuit.
save vip#branch vin#branch vref#branch vref_s
* largest step 0.5 ns: at 2 ns e_vref_pj read 0.5 % low (code 512: 8.310 pJ, against 8.354 and 8.358
* pJ at 0.5 and 0.2 ns)
let tstop = tw2 + 10n
tran 0.1n $&tstop 0 0.5n
let pvref = -v(vref_s) * vref#branch
meas tran qp integ vip#branch from=$&tw1 to=$&tw2
meas tran qn integ vin#branch from=$&tw1 to=$&tw2
meas tran er integ pvref from=$&tw1 to=$&tw2
let tr = tc1 + 100n
meas tran eret integ pvref from=$&tw1 to=$&tr
let tq = tlast + 200n
meas tran ilk avg vref#branch from=$&tq to=$&tw2
let q_vip_pc = -qp * 1e12
let q_vin_pc = -qn * 1e12
let i_in_ua = (abs(qp) + abs(qn) + abs(abs(qp) - abs(qn))) / 2 / tconv * 1e6
let e_vref_pj = er * 1e12
let e_ret_pj = eret * 1e12
let i_vref_na = -ilk * 1e9
print code
print q_vip_pc q_vin_pc i_in_ua e_vref_pj e_ret_pj i_vref_na
.endc
.end
