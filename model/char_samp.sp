char_samp: the model's sampler on a tone: held samples of samp_settle's 46.9 kHz tone at -0.5 dBFS

*---- INCLUDES -------------------------------------------------------------------------------------
* model/characterise.py puts the run's header and cell netlist here
.include HEADER
.include NETLIST

*---- PARAMETERS -----------------------------------------------------------------------------------
* samp_settle's tone and record: its clock, tracking, amplitude and 32 conversions; the tone starts
* where samp_settle's does against its record (6 cycles into the hold before it), so that conversion m
* here samples the tone at samp_settle's phase of its sample m; no step test before it
.param tclk = 769n          $ clock period, 1.3 MHz, as samp_settle
.param tconv = {13*tclk}    $ one conversion, 13 cycles
.param tstart = {3*tclk}    $ first track edge: supplies up at 1 us, bootstrap caps charged (DR7)
.param ttrk = {1.5*tclk}    $ tracking lasts 1.5 cycles (TRK falls at the falling edge of c1)
.param tedge = 1n           $ logic edges at the buffer input
.param vcm = 0.5            $ input common mode
.param nrec = 32            $ held samples in the record: conversions 1 .. 32
.param mtone = 15           $ tone periods in the record: fin = mtone/nrec fs
.param atone = {0.944/2}    $ each side's tone amplitude: 0.944 V differential peak, -0.5 dBFS
.param fin = {mtone/(nrec*tconv)}
.param tone0 = {tstart + 6*tclk + 10n}   $ the tone starts here, in the hold of conversion 0
.param tread = 300n         $ a held sample is read this long after TRK's fall, as in samp_settle
.param tmax = 20n           $ largest time step: against 5 ns, held samples within 11 uV, HD3 within 0.2 dB, a third of the CPU
.csparam nrec = {nrec}
.csparam tstart = {tstart}
.csparam tconv = {tconv}
.csparam ttrk = {ttrk}
.csparam tread = {tread}
.csparam tmax = {tmax}
.csparam fin = {fin}
.csparam adiff = {2*atone}
.csparam tone0 = {tone0}

*---- SUPPLIES, REFERENCE --------------------------------------------------------------------------
VVSS vss 0 0
VVDD vdd 0 PWL(0 0 1u {vdd})
VREF vref0 0 PWL(0 0 1u {vref})
RREF vref0 vref 10

*---- TRK ------------------------------------------------------------------------------------------
* bench pulse, 1 kohm into a kit buffer, as the logic's output would be (samp_settle's)
VTRK trk0 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {ttrk-tedge} {tconv})
RTRK trk0 trk1 1k
XBTRK trk trk1 vdd vss sg13g2_buf_1

*---- INPUTS ---------------------------------------------------------------------------------------
* common mode ramped with the supplies, the tone in series from tone0 (0 before); 1 kohm, 2 pF at the pin
VIP ip1 0 PWL(0 0 1u {vcm})
VIN in1 0 PWL(0 0 1u {vcm})
VTP ip0 ip1 SIN(0 {atone} {fin} {tone0} 0 0)
VTN in0 in1 SIN(0 {-atone} {fin} {tone0} 0 0)
RIP ip0 ip 1k
CIP ip 0 2p
RIN in0 in 1k
CIN in 0 2p

*---- THE CIRCUIT ----------------------------------------------------------------------------------
* the two samplers with their real loads: cdac9 with its bottom plates on VREF through idle drivers,
* the comparator's inputs (in reset, outputs into kit inverters)
XSP vdd vss trk ip in topp sample_boot
XSN vdd vss trk in ip topn sample_boot
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref cdac9
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref cdac9
XDRVP vref vss vss vss vss vss vss vss vss vss vss bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp_drv
XDRVN vref vss vss vss vss vss vss vss vss vss vss bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bp_drv
XCMP vdd vss topp topn vss outp outn cmp_core
XLP op_b outp vdd vss sg13g2_inv_1
XLN on_b outn vdd vss sg13g2_inv_1

*---- RUN AND MEASURES -----------------------------------------------------------------------------
.control
save topp topn
let tstop = tstart + (nrec + 1)*tconv + ttrk + tread + 10n
tran 0.5n $&tstop 0 $&tmax
let vd = v(topp) - v(topn)
* print, not echo: ten digits (echo gives six)
set numdgt=10
* sampling instants: TRK's falls at the bench source, t1 + m tconv (the buffers' delay is the same
* at each, and goes into the fitted constant delay); a meas of a time keeps only seven digits
let samp_fin = fin
let samp_adiff = adiff
let samp_tone0 = tone0
let samp_t1 = tstart + tconv + ttrk
let samp_tconv = tconv
let samp_nrec = nrec
print samp_fin samp_adiff samp_tone0 samp_t1 samp_tconv samp_nrec
* held Vdiff of conversion m + 1, tread after its TRK fall
let m = 0
while m < nrec
  let th = samp_t1 + m*tconv + tread
  meas tran vs find vd at=$&th
  let samp_h_$&m = vs
  print samp_h_$&m
  let m = m + 1
end
.endc
.end
