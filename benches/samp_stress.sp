samp_stress: largest voltage between any two terminals of any lv device of sample_boot (DR6)

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk = 769n          $ clock period, 1.3 MHz
.param tconv = {13*tclk}    $ one conversion, 13 cycles
.param tstart = {3*tclk}    $ first track edge: supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk = {1.5*tclk}    $ tracking lasts 1.5 cycles (TRK falls at the falling edge of c1)
.param tedge = 1n           $ logic edges at the buffer input
.param vhi = 1.1            $ over-range input, high
.param vlo = 0             $ input, low: VSS (a source on VSS and VDD goes no lower)
.param tjump = {4*tclk}     $ input jump, this long after each track edge (in the hold)
.csparam tstart = {tstart}
.csparam tconv = {tconv}
.csparam ttrk = {ttrk}

*---- SUPPLIES, REFERENCE --------------------------------------------------------------------------
VVSS vss 0 0
VVDD vdd 0 PWL(0 0 1u {vdd})
VREF vref0 0 PWL(0 0 1u {vref})
RREF vref0 vref 10

*---- TRK ------------------------------------------------------------------------------------------
* bench pulse, 1 kohm into a kit buffer, as the logic's output would be
VTRK trk0 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {ttrk-tedge} {tconv})
RTRK trk0 trk1 1k
XBTRK trk trk1 vdd vss sg13g2_buf_1

*---- INPUTS ---------------------------------------------------------------------------------------
* source, 1 kohm, 2 pF at the pin
VIP ip0 0 PWL(0 0 1u {vhi}
+ {tstart+tjump} {vhi} {tstart+tjump+10n} {vlo}
+ {tstart+tconv+tjump} {vlo} {tstart+tconv+tjump+10n} {vhi})
VIN in0 0 PWL(0 0 1u {vlo}
+ {tstart+tjump} {vlo} {tstart+tjump+10n} {vhi}
+ {tstart+tconv+tjump} {vhi} {tstart+tconv+tjump+10n} {vlo})
RIP ip0 ip 1k
CIP ip 0 2p
RIN in0 in 1k
CIN in 0 2p

*---- THE CIRCUIT ----------------------------------------------------------------------------------
XSP vdd vss trk ip in topp sample_boot
XSN vdd vss trk in ip topn sample_boot
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref cdac9
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref cdac9
* drivers idle: every D low, every bottom plate on VREF
XDRVP vref vss vss vss vss vss vss vss vss vss vss bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp_drv
XDRVN vref vss vss vss vss vss vss vss vss vss vss bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bp_drv
* comparator on the top plates, clock held low (reset), outputs into kit inverters
XCMP vdd vss topp topn vss outp outn cmp_core
XLP op_b outp vdd vss sg13g2_inv_1
XLN on_b outn vdd vss sg13g2_inv_1

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
save in ip topn topp trk vdd vss xsn.cbb xsn.cbt xsn.dmid xsn.g xsn.hold xsn.holdb xsn.mid xsn.n1 xsn.nx xsn.pg xsn.trkb xsp.cbb xsp.cbt xsp.dmid xsp.g xsp.hold xsp.holdb xsp.mid xsp.n1 xsp.nx xsp.pg xsp.trkb
tran 0.5n 32u 0 2n
* pair index k of the P sampler; k + 48 is the same pair of the N sampler:
* 0:CBB-G 1:CBB-HOLD 2:CBB-IN 3:CBB-MID 4:CBB-NX 5:CBB-PG 6:CBB-TOP 7:CBB-TRK 8:CBB-TRKB 9:CBB-VDD
* 10:CBB-VSS 11:CBT-G 12:CBT-PG 13:CBT-VDD 14:DMID-INX 15:DMID-TOP 16:DMID-VSS 17:G-IN 18:G-MID
* 19:G-N1 20:G-PG 21:G-TOP 22:G-VDD 23:HOLD-HOLDB 24:HOLD-N1 25:HOLD-NX 26:HOLD-TRK 27:HOLD-VDD
* 28:HOLD-VSS 29:HOLDB-PG 30:HOLDB-VDD 31:HOLDB-VSS 32:IN-MID 33:INX-VSS 34:MID-TOP 35:N1-VDD
* 36:N1-VSS 37:NX-TRK 38:NX-VDD 39:PG-TRK 40:PG-VDD 41:PG-VSS 42:TOP-VSS 43:TRK-TRKB 44:TRK-VDD
* 45:TRK-VSS 46:TRKB-VDD 47:TRKB-VSS
let st = vector(96)
let st[0] = vecmax(abs(v(xsp.cbb)-v(xsp.g)))
let st[1] = vecmax(abs(v(xsp.cbb)-v(xsp.hold)))
let st[2] = vecmax(abs(v(xsp.cbb)-v(ip)))
let st[3] = vecmax(abs(v(xsp.cbb)-v(xsp.mid)))
let st[4] = vecmax(abs(v(xsp.cbb)-v(xsp.nx)))
let st[5] = vecmax(abs(v(xsp.cbb)-v(xsp.pg)))
let st[6] = vecmax(abs(v(xsp.cbb)-v(topp)))
let st[7] = vecmax(abs(v(xsp.cbb)-v(trk)))
let st[8] = vecmax(abs(v(xsp.cbb)-v(xsp.trkb)))
let st[9] = vecmax(abs(v(xsp.cbb)-v(vdd)))
let st[10] = vecmax(abs(v(xsp.cbb)-v(vss)))
let st[11] = vecmax(abs(v(xsp.cbt)-v(xsp.g)))
let st[12] = vecmax(abs(v(xsp.cbt)-v(xsp.pg)))
let st[13] = vecmax(abs(v(xsp.cbt)-v(vdd)))
let st[14] = vecmax(abs(v(xsp.dmid)-v(in)))
let st[15] = vecmax(abs(v(xsp.dmid)-v(topp)))
let st[16] = vecmax(abs(v(xsp.dmid)-v(vss)))
let st[17] = vecmax(abs(v(xsp.g)-v(ip)))
let st[18] = vecmax(abs(v(xsp.g)-v(xsp.mid)))
let st[19] = vecmax(abs(v(xsp.g)-v(xsp.n1)))
let st[20] = vecmax(abs(v(xsp.g)-v(xsp.pg)))
let st[21] = vecmax(abs(v(xsp.g)-v(topp)))
let st[22] = vecmax(abs(v(xsp.g)-v(vdd)))
let st[23] = vecmax(abs(v(xsp.hold)-v(xsp.holdb)))
let st[24] = vecmax(abs(v(xsp.hold)-v(xsp.n1)))
let st[25] = vecmax(abs(v(xsp.hold)-v(xsp.nx)))
let st[26] = vecmax(abs(v(xsp.hold)-v(trk)))
let st[27] = vecmax(abs(v(xsp.hold)-v(vdd)))
let st[28] = vecmax(abs(v(xsp.hold)-v(vss)))
let st[29] = vecmax(abs(v(xsp.holdb)-v(xsp.pg)))
let st[30] = vecmax(abs(v(xsp.holdb)-v(vdd)))
let st[31] = vecmax(abs(v(xsp.holdb)-v(vss)))
let st[32] = vecmax(abs(v(ip)-v(xsp.mid)))
let st[33] = vecmax(abs(v(in)-v(vss)))
let st[34] = vecmax(abs(v(xsp.mid)-v(topp)))
let st[35] = vecmax(abs(v(xsp.n1)-v(vdd)))
let st[36] = vecmax(abs(v(xsp.n1)-v(vss)))
let st[37] = vecmax(abs(v(xsp.nx)-v(trk)))
let st[38] = vecmax(abs(v(xsp.nx)-v(vdd)))
let st[39] = vecmax(abs(v(xsp.pg)-v(trk)))
let st[40] = vecmax(abs(v(xsp.pg)-v(vdd)))
let st[41] = vecmax(abs(v(xsp.pg)-v(vss)))
let st[42] = vecmax(abs(v(topp)-v(vss)))
let st[43] = vecmax(abs(v(trk)-v(xsp.trkb)))
let st[44] = vecmax(abs(v(trk)-v(vdd)))
let st[45] = vecmax(abs(v(trk)-v(vss)))
let st[46] = vecmax(abs(v(xsp.trkb)-v(vdd)))
let st[47] = vecmax(abs(v(xsp.trkb)-v(vss)))
let st[48] = vecmax(abs(v(xsn.cbb)-v(xsn.g)))
let st[49] = vecmax(abs(v(xsn.cbb)-v(xsn.hold)))
let st[50] = vecmax(abs(v(xsn.cbb)-v(in)))
let st[51] = vecmax(abs(v(xsn.cbb)-v(xsn.mid)))
let st[52] = vecmax(abs(v(xsn.cbb)-v(xsn.nx)))
let st[53] = vecmax(abs(v(xsn.cbb)-v(xsn.pg)))
let st[54] = vecmax(abs(v(xsn.cbb)-v(topn)))
let st[55] = vecmax(abs(v(xsn.cbb)-v(trk)))
let st[56] = vecmax(abs(v(xsn.cbb)-v(xsn.trkb)))
let st[57] = vecmax(abs(v(xsn.cbb)-v(vdd)))
let st[58] = vecmax(abs(v(xsn.cbb)-v(vss)))
let st[59] = vecmax(abs(v(xsn.cbt)-v(xsn.g)))
let st[60] = vecmax(abs(v(xsn.cbt)-v(xsn.pg)))
let st[61] = vecmax(abs(v(xsn.cbt)-v(vdd)))
let st[62] = vecmax(abs(v(xsn.dmid)-v(ip)))
let st[63] = vecmax(abs(v(xsn.dmid)-v(topn)))
let st[64] = vecmax(abs(v(xsn.dmid)-v(vss)))
let st[65] = vecmax(abs(v(xsn.g)-v(in)))
let st[66] = vecmax(abs(v(xsn.g)-v(xsn.mid)))
let st[67] = vecmax(abs(v(xsn.g)-v(xsn.n1)))
let st[68] = vecmax(abs(v(xsn.g)-v(xsn.pg)))
let st[69] = vecmax(abs(v(xsn.g)-v(topn)))
let st[70] = vecmax(abs(v(xsn.g)-v(vdd)))
let st[71] = vecmax(abs(v(xsn.hold)-v(xsn.holdb)))
let st[72] = vecmax(abs(v(xsn.hold)-v(xsn.n1)))
let st[73] = vecmax(abs(v(xsn.hold)-v(xsn.nx)))
let st[74] = vecmax(abs(v(xsn.hold)-v(trk)))
let st[75] = vecmax(abs(v(xsn.hold)-v(vdd)))
let st[76] = vecmax(abs(v(xsn.hold)-v(vss)))
let st[77] = vecmax(abs(v(xsn.holdb)-v(xsn.pg)))
let st[78] = vecmax(abs(v(xsn.holdb)-v(vdd)))
let st[79] = vecmax(abs(v(xsn.holdb)-v(vss)))
let st[80] = vecmax(abs(v(in)-v(xsn.mid)))
let st[81] = vecmax(abs(v(ip)-v(vss)))
let st[82] = vecmax(abs(v(xsn.mid)-v(topn)))
let st[83] = vecmax(abs(v(xsn.n1)-v(vdd)))
let st[84] = vecmax(abs(v(xsn.n1)-v(vss)))
let st[85] = vecmax(abs(v(xsn.nx)-v(trk)))
let st[86] = vecmax(abs(v(xsn.nx)-v(vdd)))
let st[87] = vecmax(abs(v(xsn.pg)-v(trk)))
let st[88] = vecmax(abs(v(xsn.pg)-v(vdd)))
let st[89] = vecmax(abs(v(xsn.pg)-v(vss)))
let st[90] = vecmax(abs(v(topn)-v(vss)))
let st[91] = vecmax(abs(v(trk)-v(xsn.trkb)))
let st[92] = vecmax(abs(v(trk)-v(vdd)))
let st[93] = vecmax(abs(v(trk)-v(vss)))
let st[94] = vecmax(abs(v(xsn.trkb)-v(vdd)))
let st[95] = vecmax(abs(v(xsn.trkb)-v(vss)))
let vmax_v = vecmax(st)
* the pairs within 0.1 V of the largest, by index and value
let k = 0
while k < 96
  let sv = st[k]
  if sv > vmax_v - 0.1
    echo pair $&k sees $&sv V
  end
  let k = k + 1
end
* boosted gate and its top plate late in the first and second tracking, P side
let tm = tstart + ttrk - 20e-9
meas tran vg1 find v(xsp.g) at=$&tm
meas tran vt1 find v(topp) at=$&tm
print vmax_v
.endc
.end
