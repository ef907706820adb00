cmp_offset: trip point of cmp_core at 0.5 V and 0.05 V common mode, real DAC as source, no trim

*---- PARAMETERS -----------------------------------------------------------------------------------
.param vcm = 0.5          $ input common mode, set by the search
.param vid = 0            $ differential input, set by the search
.param tramp = 20n        $ supply ramp from 0
.param thold = 2u         $ TRK falls: the top plates float from here (1 us left 0.2 mV unsettled at ss)
.param tclk = 2.385u      $ CMPCLK rises 385 ns after sampling, as in the macro
.param tedge = 1n         $ edges of the bench pulses (the kit cells shape them further)
.param tread = 200n       $ outputs read this long after CMPCLK rises (decision <= 100 ns)
.param tmax = 40n         $ largest time step: the tracking needs no finer; edges and decisions set their own
.csparam tmax = {tmax}

*---- SOURCES --------------------------------------------------------------------------------------
* supplies ramped from 0, reference through 10 ohm
VDDS vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VREFS vref_s 0 dc {vref} pwl(0 0 {tramp} {vref})
RREF vref_s vref 10
* inputs through 1 kohm and 2 pF
VIPS vip_s 0 {vcm+vid/2}
RIP vip_s vip 1k
CIP vip 0 2p
VINS vin_s 0 {vcm-vid/2}
RIN vin_s vin 1k
CIN vin 0 2p
* track pulse through 1 kohm into kit cells that drive the transmission gates
VTRK trk_s 0 pulse(0 {vdd} {tramp} {tedge} {tedge} {thold-tramp} 100u)
RTRK trk_s trk_i 1k
XTRKB trk trk_i vdd 0 sg13g2_buf_1
XTRKI trkb trk vdd 0 sg13g2_inv_1
* comparator clock through 1 kohm into a kit buffer: a first decision while the plates track, then the
* measured one 385 ns after sampling (so the tail node starts from a reset, as in a conversion)
VCK ck_s 0 pulse(0 {vdd} {tclk-769n} {tedge} {tedge} 384.5n 769n)
RCK ck_s ck_i 1k
XCKB clk ck_i vdd 0 sg13g2_buf_2
* driver inputs held low through a resistor: every bottom plate at VREF
RDLO dlo 0 10k

*---- CIRCUIT --------------------------------------------------------------------------------------
* sampling switches: kit lv transmission gates, wide enough to settle at slow_cold within 1 us
XSWPN topp trk vip 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWPP topp trkb vip vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSWNN topn trk vin 0 sg13_lv_nmos w=8u l=0.13u ng=4
XSWNP topn trkb vin vdd sg13_lv_pmos w=16u l=0.13u ng=8
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref cdac9
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref cdac9
XDRVP vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp_drv
XDRVN vref 0 dlo dlo dlo dlo dlo dlo dlo dlo dlo bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bp_drv
XCMP vdd 0 topp topn clk outp outn cmp_core
XSRP cmpp outn cmpn vdd 0 sg13g2_nand2_1
XSRN cmpn outp cmpp vdd 0 sg13g2_nand2_1

*---- START ----------------------------------------------------------------------------------------
* The operating point takes the supplies' DC values with TRK and CMPCLK low; the transient then
* starts them from 0 (its first point has VDD at 0), so that state has only to be solvable. In it the
* top plates float, and so do cmp_core's tails in reset (SRC behind MT, TAIL2 behind MT2),
* held by leakage alone, which at ss, -40 C is far below gmin; the NAND latch is bistable, both core
* outputs high. With no start ngspice fell back to a transient operating point in most runs at
* slow_cold; with the plates and tails alone held, in a few (doc/notes/cmp_offset-operating-point.md).
* So the circuit's nodes are held at their reset levels: the plates at their inputs, as tracking
* leaves them; the tails at the rails of their off devices; the latch with CMPP high; TRK, CMPCLK and
* the driver inputs low, every bottom plate at VREF.
.ic v(topp)={vcm+vid/2} v(topn)={vcm-vid/2}
.ic v(xcmp.tails)={vdd} v(xcmp.src)={vdd} v(xcmp.tail2)=0
.ic v(cmpp)={vdd} v(cmpn)=0 v(outp)={vdd} v(outn)={vdd}
.ic v(trk)=0 v(trkb)={vdd} v(clk)=0 v(dlo)=0
.ic v(xcmp.clkb)={vdd} v(xcmp.dp)=0 v(xcmp.dn)=0 v(xcmp.xn)={vdd} v(xcmp.xp)={vdd}
.ic v(xcmp.ln)={vdd} v(xcmp.lp)={vdd} v(xcmp.bp)=0 v(xcmp.bn)=0 v(xcmp.done)=0 v(xcmp.nd)=0
.ic v(bp0)={vref} v(bp1)={vref} v(bp2)={vref} v(bp3)={vref} v(bp4)={vref} v(bp5)={vref}
.ic v(bp6)={vref} v(bp7)={vref} v(bp8)={vref}
.ic v(bn0)={vref} v(bn1)={vref} v(bn2)={vref} v(bn3)={vref} v(bn4)={vref} v(bn5)={vref}
.ic v(bn6)={vref} v(bn7)={vref} v(bn8)={vref}

*---- MEASURES -------------------------------------------------------------------------------------
* in .control
.csparam tclk = {tclk}
.csparam tread = {tread}
.csparam vddv = {vdd}
.option noinit
* A decision 0.1 mV from the trip must be the comparator's, not the integration error's: at reltol 1e-4
* the steps near the trip decided out of order; at 1e-5 they are monotonic. trtol 1 (default 7) halves
* the steps where the latch regenerates: at 7 one transient in some 750 stopped there with 'timestep too
* small' (doc/notes/cmp_offset-timestep-stop.md); about 1.5 times the CPU, the quiet tracking held by tmax.
.option reltol=1e-5 trtol=1

.control
let range = 16m                   $ the search spans -range..+range
let nstep = 12
let res = 2 * range / 2^nstep     $ width of the final bracket
let trip = vector(2)
let a1 = vector(2)
let failed = 0
let k = 0
let last = nstep - 1                  $ index of the last step
let prev = nstep - 5                  $ a step near the trip, for the slope A1
let vrep = 0
let verr = vector(2)
let t5 = tclk - 5e-9                  $ the sampled plate difference is read here
let ddrep = 0
let rep = 0
let same = 0
let tr = tclk + tread                 $ the outputs are read here
let xth = 1.8 * vddv                  $ stage 2 takes over when (XP + XN)/2 falls to 0.9 VDD
foreach cm 0.5 0.05
  alterparam vcm = $cm
  let lo = -range
  let hi = range
  let mids = vector(nstep)
  let dds = vector(nstep)
  let s = 0
  while s < nstep
    let mid = (lo + hi) / 2
    let mids[s] = mid
    alterparam vid = $&mid
    reset
    save v(outp) v(outn) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn) v(topp) v(topn)
    tran 1n 2.6u 0 $&tmax
    let xs = v(xcmp.xp) + v(xcmp.xn)
    let vplate = v(topp) - v(topn)
    meas tran vd0 find vplate at=t5
    let verr[k] = vd0 - mid
    meas tran op find v(outp) at=tr
    meas tran on find v(outn) at=tr
    meas tran th when xs=xth fall=1 from=tclk
    meas tran dd find v(xcmp.dn) at=th
    meas tran dp find v(xcmp.dp) at=th
    let dds[s] = dd - dp
    if op - on gt vddv / 2
      let hi = mid
    else
      if on - op gt vddv / 2
        let lo = mid
      else
        echo "Error: no decision at vcm = $cm, step $&s, vid = $&mid, OUTP $&op V, OUTN $&on V"
        let failed = 1
      end
    end
    let s = s + 1
  end
  let a1[k] = (dds[last] - dds[prev]) / (mids[last] - mids[prev])
  let trip[k] = (lo + hi) / 2 + verr[k]
  let tripk = trip[k]
  let a1k = a1[k]
  echo "trip at vcm = $cm: $&tripk V, bracket $&lo .. $&hi, A1 = $&a1k"
  if (lo le -range) or (hi ge range)
    echo "Error: trip outside the search range at vcm = $cm"
    let failed = 1
  end
  let k = k + 1
end
* repeat the last step (0.05 V, vid = mids[last]) after another reset: same decision, same output
let vrep = mids[last]
alterparam vid = $&vrep
reset
save v(outp) v(outn) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn)
tran 1n 2.6u 0 $&tmax
let xs = v(xcmp.xp) + v(xcmp.xn)
meas tran op find v(outp) at=tr
meas tran on find v(outn) at=tr
meas tran th when xs=xth fall=1 from=tclk
meas tran dd find v(xcmp.dn) at=th
meas tran dp find v(xcmp.dp) at=th
let ddrep = dd - dp
let rep = abs(ddrep - dds[last]) / abs(a1[1])
let same = ((op - on gt vddv / 2) and (hi eq vrep)) or ((on - op gt vddv / 2) and (lo eq vrep))
if abs(op - on) le vddv / 2
  echo "Error: no decision in the repeated step, OUTP $&op V, OUTN $&on V"
  let failed = 1
end
if same eq 0
  echo "repeated step decided otherwise"
  let rep = rep + res
end
if failed eq 0
  let offset_mv = trip[0] * 1000
  let offset_low_mv = trip[1] * 1000
  let shift_mv = abs(trip[1] - trip[0]) * 1000
  let repeat_mv = rep * 1000
  let res_mv = res * 1000
  let samp_err_uv = vecmax(abs(verr)) * 1e6
  let a1_high = a1[0]
  let a1_low = a1[1]
  echo "offset_mv = $&offset_mv"
  echo "offset_low_mv = $&offset_low_mv"
  echo "shift_mv = $&shift_mv"
  echo "repeat_mv = $&repeat_mv"
  echo "res_mv = $&res_mv"
  echo "samp_err_uv = $&samp_err_uv"
  echo "a1_high = $&a1_high"
  echo "a1_low = $&a1_low"
end
.endc
.end
