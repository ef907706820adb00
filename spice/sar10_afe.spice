* sar10_afe: the analog front end of sar10, its four leaf cells and their kit-cell glue.

.subckt sar10_afe VDD VSS VREF VIP VIN TRK EQ CMPCLK
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8
+ CMPP CMPN
* DP[k] = 1: the P side's bit-k bottom plate from VREF to VSS. CMPP = 1: TOPP > TOPN at the last
* decision. MOS junction areas from the kit's sg13_lv wrapper (w, ng); the kit cells carry their own.

*---- BUFFERS ON THE LOGIC'S OUTPUTS ---------------------------------------------------------------
* TRK drives the two samplers' clock inverters (a few fF each) over about 300 um: buf_2.
XBTRK  trk_i TRK VDD VSS sg13g2_buf_2
* CMPCLK drives the comparator's clocked tails and its inner inverter, 150 um away: buf_2, so
* that its edge stays a few 100 ps and the decision window is the logic's.
XBCLK  clk_i CMPCLK VDD VSS sg13g2_buf_2
* EQ drives the four gates of the equaliser (about 2 fF): buf_1.
XBEQ   eq_i EQ VDD VSS sg13g2_buf_1
* Driver inputs: bit 8's inverter gate is 6 um of gate (about 8 fF) plus 150 um of wire: buf_1
* serves every bit (edges about 150 ps against a 385 ns low half).
XBP0 dpi0 DP0 VDD VSS sg13g2_buf_1
XBP1 dpi1 DP1 VDD VSS sg13g2_buf_1
XBP2 dpi2 DP2 VDD VSS sg13g2_buf_1
XBP3 dpi3 DP3 VDD VSS sg13g2_buf_1
XBP4 dpi4 DP4 VDD VSS sg13g2_buf_1
XBP5 dpi5 DP5 VDD VSS sg13g2_buf_1
XBP6 dpi6 DP6 VDD VSS sg13g2_buf_1
XBP7 dpi7 DP7 VDD VSS sg13g2_buf_1
XBP8 dpi8 DP8 VDD VSS sg13g2_buf_1
XBN0 dni0 DN0 VDD VSS sg13g2_buf_1
XBN1 dni1 DN1 VDD VSS sg13g2_buf_1
XBN2 dni2 DN2 VDD VSS sg13g2_buf_1
XBN3 dni3 DN3 VDD VSS sg13g2_buf_1
XBN4 dni4 DN4 VDD VSS sg13g2_buf_1
XBN5 dni5 DN5 VDD VSS sg13g2_buf_1
XBN6 dni6 DN6 VDD VSS sg13g2_buf_1
XBN7 dni7 DN7 VDD VSS sg13g2_buf_1
XBN8 dni8 DN8 VDD VSS sg13g2_buf_1

*---- SAMPLERS -------------------------------------------------------------------------------------
* top-plate bootstrapped switches; INX = the other input, for the cross dummy
XSP VDD VSS trk_i VIP VIN TOPP sample_boot
XSN VDD VSS trk_i VIN VIP TOPN sample_boot

*---- TOP-PLATE EQUALISER --------------------------------------------------------------------------
* closed by EQ in the c12 of the calibration's first conversion
* Closed, both plates sit within a few mV of 0 V: 12.5 kohm at slow_cold, tau 90 ns on 7 pF.
* Open, up to VREF across it early in a full-scale conversion: 0.21 nA at 1 V, fast_hot, against
* 1.75 nA for one device. Minimum L leaks least (reverse short-channel effect); 0.3 um of width
* leaks less than 0.15 um (narrow-width effect) and conducts more.
XMEQ1 TOPP eq_i eq1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ its drain junction is Cp on TOPP
XMEQ2 eq1 eq_i eq2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   $ each inner node lifts in hold:
XMEQ3 eq2 eq_i eq3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   $ negative VGS on the device above
XMEQ4 eq3 eq_i TOPN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ mirror of XMEQ1 on TOPN

*---- DAC ------------------------------------------------------------------------------------------
* one cdac9 a side; its reduced dummy's plate sits on VREF (dummy plus Cp = one unit)
XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 VREF cdac9
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 VREF cdac9

*---- BOTTOM-PLATE DRIVERS ON VREF -----------------------------------------------------------------
XDRVP VREF VSS dpi0 dpi1 dpi2 dpi3 dpi4 dpi5 dpi6 dpi7 dpi8
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 bp_drv
XDRVN VREF VSS dni0 dni1 dni2 dni3 dni4 dni5 dni6 dni7 dni8
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 bp_drv

*---- REFERENCE DECOUPLING -------------------------------------------------------------------------
* VREF arrives through about 10 ohm of package and routing. Each set-down step pulls the held
* plates of its side through their PMOS for a few ns (mA peaks); 2.4 pF of cap_cmim beside the
* drivers (four 20 x 20 um units, 0.6 pF each, about a third of the MSB's 7 pF) supplies that
* charge locally, so the reference node never rests on the bench's 10 ohm alone.
XCRF1 VREF VSS cap_cmim w=20e-6 l=20e-6 m=1
XCRF2 VREF VSS cap_cmim w=20e-6 l=20e-6 m=1
XCRF3 VREF VSS cap_cmim w=20e-6 l=20e-6 m=1
XCRF4 VREF VSS cap_cmim w=20e-6 l=20e-6 m=1

*---- COMPARATOR AND ITS SR LATCH ------------------------------------------------------------------
* cmp_core's outputs are both high in reset; the losing side falls. The NAND latch holds the
* decision while the comparator resets, so the logic can take it at CMPCLK's falling edge.
XCMP VDD VSS TOPP TOPN clk_i OUTP OUTN cmp_core
XSR1 srp OUTN srn VDD VSS sg13g2_nand2_1
XSR2 srn OUTP srp VDD VSS sg13g2_nand2_1
* The latch drives only these buffers, so the logic's input load and wiring never unbalance it.
XBOP CMPP srp VDD VSS sg13g2_buf_1
XBON CMPN srn VDD VSS sg13g2_buf_1

*---- ESTIMATED WIRE LOADS -------------------------------------------------------------------------
* kit cparasitic, to the substrate
* Floorplan: two DAC arrays of 135 x 125 um side by side, samplers at their outer edges,
* comparator and latch between them, drivers along the arrays' lower edge, logic below.
* Top plates between sampler, DAC edge and comparator, beyond cdac9's own trunk: 40 um of Metal3
* at about 0.05 fF/um each side.
XWTP TOPP VSS cparasitic C=2f
XWTN TOPN VSS cparasitic C=2f
* Latch inputs from the comparator: 10 um each.
XWOP OUTP VSS cparasitic C=0.5f
XWON OUTN VSS cparasitic C=0.5f
* Clock lines: TRK to both samplers (300 um), CMPCLK to the comparator (150 um), Metal2, 0.1 fF/um.
XWTRK trk_i VSS cparasitic C=30f
XWCLK clk_i VSS cparasitic C=15f
* EQ to the equaliser between the arrays, 100 um.
XWEQ eq_i VSS cparasitic C=10f
* Driver inputs: 150 um of Metal2 from the buffers along the arrays' lower edge, 0.1 fF/um; the
* bottom-plate routes themselves are in cdac9.
XWP0 dpi0 VSS cparasitic C=15f
XWP1 dpi1 VSS cparasitic C=15f
XWP2 dpi2 VSS cparasitic C=15f
XWP3 dpi3 VSS cparasitic C=15f
XWP4 dpi4 VSS cparasitic C=15f
XWP5 dpi5 VSS cparasitic C=15f
XWP6 dpi6 VSS cparasitic C=15f
XWP7 dpi7 VSS cparasitic C=15f
XWP8 dpi8 VSS cparasitic C=15f
XWN0 dni0 VSS cparasitic C=15f
XWN1 dni1 VSS cparasitic C=15f
XWN2 dni2 VSS cparasitic C=15f
XWN3 dni3 VSS cparasitic C=15f
XWN4 dni4 VSS cparasitic C=15f
XWN5 dni5 VSS cparasitic C=15f
XWN6 dni6 VSS cparasitic C=15f
XWN7 dni7 VSS cparasitic C=15f
XWN8 dni8 VSS cparasitic C=15f
.ends sar10_afe
