power: sar10 with its logic synthesised onto the kit's cells, all transistors, supply power at 100 kS/s

* The whole macro (spice/sar10.spice: sar10_afe + sar_logic from `make logic` + pin buffers) from a
* supply ramp and reset: one conversion to settle, then three measured conversions of different
* inputs. Power is the average over the three of VDD's and VREF's sources (the reference's
* charge included). The bench's own loads on D0..D9 and EOC sit on a separate supply, not counted.
* Prints total_uw, vdd_uw, vref_uw.

*---- includes -----------------------------------------------------------------------------------
.include $ROOT/spice/sar10.spice
.include $ROOT/spice/sar10_afe.spice
.include $ROOT/build/logic/sar_logic.spice

*---- options ------------------------------------------------------------------------------------
* The synthesised logic (about 1900 PSP devices) stops with 'timestep too small' at clock edges
* under the project's gear and reltol 1e-4 alone; a truncation-error tolerance of 1 keeps the step at
* each edge short enough (doc/notes/sar_logic-tran-convergence.md, doc/notes/sar10-power-convergence.md).
.option trtol=1

*---- parameters ---------------------------------------------------------------------------------
.param tclk  = {1/1.3e6}        $ clock period: 1.3 MHz, 13 cycles a conversion, 100 kS/s
.param tedge = 2n               $ edges of the bench's clock and reset
.param trst  = 3u               $ RST_N released between rising edges 3 and 4
.param tc0   = {7.5*tclk}       $ first c0 (TRK's first rise)
.param tconv = {13*tclk}        $ one conversion
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
* the settling conversion, then three measured ones (in LSB): codes with many ones and zeros
.param la = 300.5 lb = -191.5 lc = 447.5 ld = -63.5
.func tlev(m) {tc0 + m*tconv - 0.5*tclk}
.csparam t1 = {tc0 + tconv}
.csparam t2 = {tc0 + 4*tconv}
.csparam vddv = {vdd}
.csparam vrefv = {vref}

*---- supplies and reference, ramped from 0 -------------------------------------------------------
Vvdd  vdd  0 PWL(0 0 1u {vdd})
Vvss  vss  0 0
Vref  vref_s 0 PWL(0 0 1u {vref})
Rref  vref_s vref 10
Vload vddl 0 PWL(0 0 1u {vdd})

*---- input through 1 kohm with 2 pF, ramped from 0 with the supplies ---------------------------
Vip vip_s 0 PWL(0 0 1u {vcm + la*lsb/2}
+ {tlev(1)} {vcm + la*lsb/2} {tlev(1)+tedge} {vcm + lb*lsb/2}
+ {tlev(2)} {vcm + lb*lsb/2} {tlev(2)+tedge} {vcm + lc*lsb/2}
+ {tlev(3)} {vcm + lc*lsb/2} {tlev(3)+tedge} {vcm + ld*lsb/2})
Vin vin_s 0 PWL(0 0 1u {vcm - la*lsb/2}
+ {tlev(1)} {vcm - la*lsb/2} {tlev(1)+tedge} {vcm - lb*lsb/2}
+ {tlev(2)} {vcm - lb*lsb/2} {tlev(2)+tedge} {vcm - lc*lsb/2}
+ {tlev(3)} {vcm - lc*lsb/2} {tlev(3)+tedge} {vcm - ld*lsb/2})
Rip vip_s vip 1k
Cip vip 0 2p
Rin vin_s vin 1k
Cin vin 0 2p

*---- clock and reset through 1 kohm, real edges ---------------------------------------------------
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})
Rclk  clk_s  clk  1k
Rrst  rstn_s rstn 1k

*---- the macro -------------------------------------------------------------------------------------
Xadc vdd vss vref vip vin clk rstn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc sar10

*---- loads on the outputs: a kit inverter each, on the bench's own supply -----------------------
Xl0 l0 d0 vddl vss sg13g2_inv_1
Xl1 l1 d1 vddl vss sg13g2_inv_1
Xl2 l2 d2 vddl vss sg13g2_inv_1
Xl3 l3 d3 vddl vss sg13g2_inv_1
Xl4 l4 d4 vddl vss sg13g2_inv_1
Xl5 l5 d5 vddl vss sg13g2_inv_1
Xl6 l6 d6 vddl vss sg13g2_inv_1
Xl7 l7 d7 vddl vss sg13g2_inv_1
Xl8 l8 d8 vddl vss sg13g2_inv_1
Xl9 l9 d9 vddl vss sg13g2_inv_1
Xle le eoc vddl vss sg13g2_inv_1

*---- run and measures -----------------------------------------------------------------------------
.control
save i(vvdd) i(vref) eoc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
tran 5n $&t2 0 20n
meas tran ivdd avg i(vvdd) from=$&t1 to=$&t2
meas tran iref avg i(vref) from=$&t1 to=$&t2
* figures only from a run that reached its end
let tend = time[length(time) - 1]
if tend >= t2 - 1n
  let vdd_uw  = -ivdd*vddv*1e6
  let vref_uw = -iref*vrefv*1e6
  let total_uw = vdd_uw + vref_uw
  print vdd_uw vref_uw total_uw
else
  echo "power: the transient stopped early, no figure"
end
.endc
.end
