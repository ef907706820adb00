samp_settle: sampler settling at the end of tracking, a 0 V to full-scale step

*---- PARAMETERS -----------------------------------------------------------------------------------
.param tclk = 769n          $ clock period, 1.3 MHz
.param tconv = {13*tclk}    $ one conversion, 13 cycles
.param tstart = {3*tclk}    $ first track edge: supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk = {1.5*tclk}    $ tracking lasts 1.5 cycles (TRK falls at the falling edge of c1)
.param tedge = 1n           $ logic edges at the buffer input
.param vfs = 1.0            $ single-ended full scale: each input swings 0 to 1.0 V
.param tstep = {6*tclk}     $ the sources step this long after the first track edge (in the hold)
.param lsb = {2.0/1024}     $ 1.953 mV
.param nrec = 32            $ samples in the tone record
.param mtone = 15           $ tone periods in the record: fin = mtone/nrec fs
.param atone = {0.944/2}    $ each side's tone amplitude: -0.5 dBFS
.param trec = {tstart + tconv + tstep}   $ the tone starts here, in the hold of conversion 1
.param fin = {mtone/(nrec*tconv)}
.csparam nrec = {nrec}
.csparam mtone = {mtone}
.csparam ttrk = {ttrk}
.csparam tstart = {tstart}
.csparam tconv = {tconv}
.csparam vfs = {vfs}
.csparam lsb = {lsb}

*---- SUPPLIES, REFERENCE --------------------------------------------------------------------------
VVSS vss 0 0
VVDD vdd 0 PWL(0 0 1u {vdd})
* the samplers' own supply, for their power
VVDS vdds 0 PWL(0 0 1u {vdd})
VREF vref0 0 PWL(0 0 1u {vref})
RREF vref0 vref 10

*---- TRK ------------------------------------------------------------------------------------------
* bench pulse, 1 kohm into a kit buffer, as the logic's output would be
VTRK trk0 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {ttrk-tedge} {tconv})
RTRK trk0 trk1 1k
XBTRK trk trk1 vdd vss sg13g2_buf_1

*---- INPUTS ---------------------------------------------------------------------------------------
* source, 1 kohm, 2 pF at the pin; 10 ns steps
* the step, then 0.5 V common mode; the tone source in series starts at trec (0 before)
VIP ip1 0 PWL(0 0 {tstart+tstep} 0 {tstart+tstep+10n} {vfs} {trec} {vfs} {trec+10n} 0.5)
VIN in1 0 PWL(0 0 1u {vfs} {tstart+tstep} {vfs} {tstart+tstep+10n} 0 {trec} 0 {trec+10n} 0.5)
VTP ip0 ip1 SIN(0 {atone} {fin} {trec+10n} 0 0)
VTN in0 in1 SIN(0 {-atone} {fin} {trec+10n} 0 0)
RIP ip0 ip 1k
CIP ip 0 2p
RIN in0 in 1k
CIN in 0 2p

*---- THE CIRCUIT ----------------------------------------------------------------------------------
XSP vdds vss trk ip in topp sample_boot
XSN vdds vss trk in ip topn sample_boot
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
save vdd trk topp topn ip in vvds#branch
let tstop = tstart + (nrec + 2)*tconv
tran 0.5n $&tstop 0 5n
* end of the second tracking: TRK falls through VDD/2 for the second time
let vhalf = vdd[length(vdd)-1]/2
meas tran tend when v(trk)=vhalf fall=2
meas tran vtp find v(topp) at=tend
meas tran vtn find v(topn) at=tend
let errp_lsb = (vtp - vfs)/lsb
let errn_lsb = (vtn - 0)/lsb
let settle_lsb = max(abs(errp_lsb), abs(errn_lsb))
print errp_lsb errn_lsb settle_lsb
* tone record: held Vdiff of conversions 2 .. nrec + 1, and its DFT at the tone and at HD3
let vd = v(topp) - v(topn)
let re1 = 0
let im1 = 0
let re3 = 0
let im3 = 0
let m = 0
while m < nrec
  let th = tstart + (m + 2)*tconv + ttrk + 300n
  meas tran vs find vd at=$&th
  let ph = 2*pi*mtone*m/nrec
  let re1 = re1 + vs*cos(ph)
  let im1 = im1 + vs*sin(ph)
  let ph3 = 3*ph
  let re3 = re3 + vs*cos(ph3)
  let im3 = im3 + vs*sin(ph3)
  let m = m + 1
end
let a1 = 2*sqrt(re1^2 + im1^2)/nrec
let a3 = 2*sqrt(re3^2 + im3^2)/nrec
let hd3_dbc = 20*log10(a3/a1)
print a1 a3 hd3_dbc
* samplers' power over the tone record
let tp1 = tstart + 2*tconv
let tp2 = tstart + (nrec + 2)*tconv
meas tran qs integ i(vvds) from=$&tp1 to=$&tp2
let samp_uw = -1e6*qs*vdd[length(vdd)-1]/(tp2 - tp1)
print samp_uw
.endc
.end
