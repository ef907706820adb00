power: sar10 whole macro, logic as kit cells in transistors, from a supply ramp through reset and the calibration to one measured conversion

* A deck template: benches/power.py runs it in segments. For each segment it sets tseg, adds the
* node voltages at tseg as .ic, the saved vectors and the transient to the segment's end; every
* source's time is written less tseg, so each segment sees the sources as the whole run does.

*---- INCLUDES -------------------------------------------------------------------------------------
.include $ROOT/spice/sar10.spice
.include $ROOT/spice/sar10_afe.spice
.include $ROOT/build/logic/sar_logic.spice

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tseg  = 0                $ start of this segment on the whole run's time axis (power.py sets it)
.param tclk  = {1/1.3e6}        $ clock period: 1.3 MHz, 13 cycles a conversion, 100 kS/s
.param tedge = 2n               $ edges of the bench's clock, reset and input steps
.param tramp = 1u               $ supplies, reference and input ramp from 0
.param trst  = 1.1u             $ RST_N released after the ramp, between rising edges 0 and 1 (edge n at (n+0.5) T)
.param n0    = {ceil(trst/tclk - 0.5) + 3}  $ edge of CAL_A's c0, the fourth after the release
.param nrun  = {n0 + 26}        $ edge of the measured conversion's c0, after CAL_A and CAL_B
.param vcm   = 0.5              $ input common mode
.param lsb   = {2.0/1024}       $ 2.0 Vpp differential full scale
.param lcal  = 500.5            $ input through the calibration, LSB: CAL_A 1012, within 32 of the top, swapped (980)
.param lrun  = -191.5           $ input of the measured conversion, from a quarter cycle before its c0
.param nfirst = {ceil(tramp/tclk - 0.5) + 1}  $ first checked edge, the second after the ramp
.param nlast  = {nrun + 12}     $ last checked edge, the measured conversion's c12
.param tw1   = {(nrun + 0.25)*tclk}   $ power window: a quarter period before the measured c0
.param tw2   = {(nrun + 13.25)*tclk}  $ to the same phase one conversion later
.param tstop = {(nrun + 13.5)*tclk}   $ end of the run

*---- SUPPLIES AND REFERENCE, RAMPED FROM 0 --------------------------------------------------------
Vvdd  vdd  0 PWL({0 - tseg} 0 {tramp - tseg} {vdd})
Vvddd vddd 0 PWL({0 - tseg} 0 {tramp - tseg} {vdd})   $ the logic's supply, on the same ramp
Vvss  vss  0 0
Vref  vref_s 0 PWL({0 - tseg} 0 {tramp - tseg} {vref})
Rref  vref_s vref 10
Vload vddl 0 PWL({0 - tseg} 0 {tramp - tseg} {vdd})    $ the bench's drivers and loads, not counted

*---- INPUT ----------------------------------------------------------------------------------------
* through 1 kohm with 2 pF at each pin
Vip vip_s 0 PWL({0 - tseg} 0 {tramp - tseg} {vcm + lcal*lsb/2}
+ {(nrun + 0.25)*tclk - tseg} {vcm + lcal*lsb/2} {(nrun + 0.25)*tclk + tedge - tseg} {vcm + lrun*lsb/2})
Vin vin_s 0 PWL({0 - tseg} 0 {tramp - tseg} {vcm - lcal*lsb/2}
+ {(nrun + 0.25)*tclk - tseg} {vcm - lcal*lsb/2} {(nrun + 0.25)*tclk + tedge - tseg} {vcm - lrun*lsb/2})
Rip vip_s vip 1k
Cip vip 0 2p
Rin vin_s vin 1k
Cin vin 0 2p

*---- CLOCK AND RESET ------------------------------------------------------------------------------
* kit buffers on the bench's supply drive the pins, as a clock tree would
* An ideal source through a resistor straight onto a kit cell's gate stopped every attempt with a
* NaN at that gate (doc/notes/sar10-power-convergence.md). PULSE takes a negative delay as the
* same clock begun earlier.
Vclk  clk_s  0 PULSE(0 {vdd} {tclk/2 - tseg} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vrst  rstn_s 0 PWL({0 - tseg} 0 {trst - tseg} 0 {trst + tedge - tseg} {vdd})
Xdclk clk  clk_s  vddl vss sg13g2_buf_2
Xdrst rstn rstn_s vddl vss sg13g2_buf_2

*---- THE MACRO ------------------------------------------------------------------------------------
Xadc vdd vddd vss vref vip vin clk rstn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc sar10

*---- LOADS ON THE OUTPUTS -------------------------------------------------------------------------
* a kit inverter each, on the bench's own supply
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

.end
