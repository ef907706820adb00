* sar10: the whole macro, sar10_afe with sar_logic synthesised onto the kit's standard cells.
* VDD: the front end (samplers, comparator, the glue of sar10_afe). VDDD: the logic, its clock and reset
* input buffers and the output buffers, a supply of its own so that the logic's edges stay off the
* comparator's and samplers' supply, and so that its share of the power can be read.

.subckt sar10 VDD VDDD VSS VREF VIP VIN CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 EOC

*---- CLOCK AND RESET INPUT BUFFERS ----------------------------------------------------------------
* The clock net reaches no flop: only the logic's 19 clock gates and cmp_clk's gate (about 55 fF of
* pin) and 200 um of wire. buf_1 gives it edges of 0.34 ns at typ and 0.50 ns at the slow library
* (OpenSTA, 80 fF), and each gate's own output edge clocks its flops; buf_4 spent 0.04 uW more in
* itself at typ (Liberty estimate, make logic-power).
XBCK clk_i CLK VDDD VSS sg13g2_buf_1
* RST_N is asynchronous and synchronised inside the logic; one buffer isolates the pin.
XBRS rst_i RST_N VDDD VSS sg13g2_buf_1

*---- LOGIC AND ANALOG FRONT END -------------------------------------------------------------------
* the logic synthesised
XLOGIC VDDD VSS clk_i rst_i cmpp cmpn trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 eocq sar_logic
XAFE VDD VSS VREF VIP VIN trk eq cmpclk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ cmpp cmpn sar10_afe

*---- OUTPUT BUFFERS -------------------------------------------------------------------------------
* the code and EOC leave the macro through buf_2 (a few 10 fF of routing)
* The logic's side is dq0..dq9 and eocq: SPICE names ignore case, so d0 would be the pin D0.
XBO0 D0 dq0 VDDD VSS sg13g2_buf_2
XBO1 D1 dq1 VDDD VSS sg13g2_buf_2
XBO2 D2 dq2 VDDD VSS sg13g2_buf_2
XBO3 D3 dq3 VDDD VSS sg13g2_buf_2
XBO4 D4 dq4 VDDD VSS sg13g2_buf_2
XBO5 D5 dq5 VDDD VSS sg13g2_buf_2
XBO6 D6 dq6 VDDD VSS sg13g2_buf_2
XBO7 D7 dq7 VDDD VSS sg13g2_buf_2
XBO8 D8 dq8 VDDD VSS sg13g2_buf_2
XBO9 D9 dq9 VDDD VSS sg13g2_buf_2
XBOE EOC eocq VDDD VSS sg13g2_buf_2

*---- ESTIMATED WIRE LOADS -------------------------------------------------------------------------
* kit cparasitic
* Clock tree: 200 um of Metal2 over the logic, 0.1 fF/um.
XWCK clk_i VSS cparasitic C=20f
* Logic to front end: the controls run 100 um, the decision comes back 100 um (0.1 fF/um).
XWTRK trk VSS cparasitic C=10f
XWCC cmpclk VSS cparasitic C=10f
XWEQ eq VSS cparasitic C=10f
XWCP cmpp VSS cparasitic C=10f
XWCN cmpn VSS cparasitic C=10f
.ends sar10
