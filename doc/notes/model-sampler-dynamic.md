# Model: the sampler's lag near Nyquist

**Seen.** The model's sampler was static (held difference off + g1 vid + g3 vid^3, fitted on DC
samples at +-149.5 and +-447.5 LSB in char_afe). On samp_settle's tone (46.9 kHz, 15/32 fs,
0.944 V peak differential, -0.5 dBFS; third harmonic of the 32 held samples, folded to bin 13
against bin 15) it gave, with each corner's nominal parameters: HD3 -117.5 / -105.3 / -104.4 dBc at
typ / slow_cold / fast_hot (model; the parameters of the runs below with the lag set to 0). The
transistors: samp_settle printed hd3_dbc = -95.98 / -93.51 / -74.33 dBc (schematic, nominal devices;
`signoff sim signoff/sar10.toml samp_settle --corner typ,slow_cold,fast_hot -j 3 --out
build/signoff/h_model/samp_settle`). At fast_hot the model missed the sampler's harmonic by 30 dB.

**What the harmonic is.** samp_settle's deck, run directly with ngspice on the decks that signoff
wrote there, with each held sample printed and its tone at 1/32, 7/32 and 15/32 fs (schematic,
nominal; not kept): the third harmonic split, on the record's own fundamental x1, into the part in
phase with a static cubic's (x1^3) and the part in quadrature, along -x1^2 dx1/dt
(meas/spectrum.py, held_hd3), uV:

| tone | typ: in phase / quadrature | slow_cold | fast_hot |
|---|---|---|---|
| 3.1 kHz (1/32 fs) | +0.9 / -0.6 | +0.4 / +2.9 | -6.6 / -11.7 |
| 21.9 kHz (7/32 fs) | +3.1 / -4.4 | +0.7 / +6.1 | +8.2 / -79.6 |
| 46.9 kHz (15/32 fs) | +11.0 / -10.2 | +8.3 / +18.2 | +50.1 / -174.4 |
| char_afe's cubic, g3 A^3/4 | +1.3 | +5.1 | -5.7 |

- The quadrature part grows with the frequency: at fast_hot 11.7, 11.4 and 11.6 uV per 1/32 fs,
  at typ 0.6, 0.6 and 0.7. It is a sampling delay that moves with the input.
- The part in phase falls to the static cubic's at 3.1 kHz (typ and fast_hot within 1 uV of
  char_afe's; slow_cold 4.8 uV apart) and grows about as the frequency squared beyond it (typ: 2.2
  and 10.1 uV over the 3.1 kHz value, 4.7 times, 4.6 for f^2; fast_hot 14.8 and 56.7, 3.8 times).
  At typ it is as large as the quadrature part: a delay alone leaves the model 3.3 dB under the
  transistors there.
- slow_cold's figures are the smallest and its numerical floor the largest (1 to 3 uV in the other
  bins against 0.2 uV at typ): its scaling is not read from them.

**Cause.** The switch's on-resistance, so the tracking's time constant (some 60 ns with the source's
1 kohm: fitted 62.9 / 86.4 / 58.9 ns at typ / slow_cold / fast_hot), moves with the input, and with
its slope: the bootstrap's bottom plate, which is also the switches' body, follows the input
through the long XMNI 74 ns (typ) and 93 ns (fast_hot) behind it, 13 mV at the tone's steepest; at
fast_hot the P switch's gate drive 3 ns before TRK's fall moves from 1.03 to 1.23 V over the tone
(char_samp's deck with the sampler's nodes printed, run directly, schematic, nominal; not kept). A
first-order lag through such a resistance gives both parts, the quadrature one from the delay's
part in vid^2, the one in phase from its part in vid times the slope.

**The equation** (model/sar10_model.sv, to first order in the lag tau; s = dvid/dt at the sample):

    vdiff = samp_off + samp_g1 (vid - tau s) + samp_g3 vid^3,  tau = samp_tau2 vid^2 + samp_tau11 vid s

tau's constant part only moves the sampling instant, and is left out. On one tone, samp_tau2 gives
the quadrature part, tau2 g1 A^3 w/4, and samp_tau11 the part in phase, as a cubic of g1 tau11 w^2.
The model needs the slope at its sample: model/tb_model.sv moves a sine every 10 ns while TRK is
high (and at TRK's fall, as before), and the model takes the slope from the input's last two moves
since TRK rose, 0 with fewer. A ramp or a DC level moves only at TRK's fall, so it has no slope at
the sample and converts as before (the ramp's 41779 codes of model_sndr at typ are the same,
bit for bit, from the model before and after; tests/test_model_lag.py holds that a ramp's codes
do not move with the lag).

**Its parameters** (model/characterise.py): model/char_samp.sp runs samp_settle's tone, record and
circuit (the two samplers, cdac9 with idle drivers, cmp_core in reset, TRK through a kit buffer;
the tone starts 6 cycles into the hold before the record, as samp_settle's, so that its samples
fall at samp_settle's phases) through the run's header and netlist, with no step test before it and
a largest time step of 20 ns: against 5 ns (typ, slow_cold, fast_hot) the held samples moved by
up to 2.4, 7.1 and 11 uV and HD3 by 0.2 dB or less, in 37 s of CPU against 100 s. meas/fit.py's
sampler_lag fits the held samples against the known source by least squares, char_afe's off, g1
and g3 held: the constant delay tau0, the record's own offset and gain against the static terms,
tau2 and tau11 (tests/test_held_hd3.py: synthetic records with known terms). What the tone holds in
phase beyond char_afe's cubic goes into tau11, whatever its cause (at slow_cold 4.8 uV of it is
static, from the tone's 0.944 V peak beyond the DC fit's 0.874 V or from char_samp's circuit
against sar10_afe's). model_agree runs DC levels only and leaves char_samp out: its parameter file
says so and holds samp_tau2 = samp_tau11 = 0.

Fitted, nominal (model_sndr below): samp_tau2 = -0.166 / +0.275 / -2.78 ns/V^2, samp_tau11 = 0.54e-15
/ 0.14e-15 / 2.98e-15 s^2/V^2 at typ / slow_cold / fast_hot.

**After** (model_sndr, `signoff sim signoff/sar10.toml model_sndr --corner C --samples 0 --out
build/signoff/h_model/C`, nominal devices; and `... --corner typ,slow_cold,fast_hot --samples 5 -j 3
--out build/signoff/h_model/samples`; cmp_core and the kit cells extracted, the sampler and DAC
schematic):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| HD3 at samp_settle's tone, model (noise off), nominal, dBc | -95.90 | -94.06 | -74.45 |
| the same of char_samp's held samples, transistors, nominal, dBc | -95.90 | -94.06 | -74.45 |
| samp_settle's hd3_dbc, transistors, nominal, dBc | -95.98 | -93.51 | -74.33 |
| HD3, model, 5 mismatch samples, dBc | -96.59 to -95.34 | -95.05 to -93.96 | -74.94 to -74.09 |
| model less char_samp (row model_hd3), 5 samples, dB | -0.008 to -0.007 | -0.006 | -0.006 |
| SNDR, model, nominal, dB | 60.47 | 60.81 | 59.55 |
| SNDR, model, 5 samples, dB | 60.34 to 60.44 | 60.70 to 60.82 | 59.45 to 59.63 |
| largest \|DNL\|, model, 5 samples, LSB | 0.200 to 0.225 | 0.175 to 0.200 | 0.275 to 0.350 |

Before, on the same parameters with the lag set to 0 and the same noise seed (nominal): SNDR 60.49 /
60.80 / 59.71 dB. The sampler's harmonic costs fast_hot 0.16 dB of SNDR (-73.7 dBFS in the
4096-point spectrum's bin 2021, against -90.4 without the lag); elsewhere it stays under the
noise. The DNL is the same as before to the last digit: the ramp has no slope at its samples.
Row model_hd3 (|model - transistors| <= 3 dB, five samples at each corner) gates the lag as the
model holds it; it checks the model's slope, its equation and the fit against char_samp's own
record, not a second tone.

**A second tone, once, outside CI.** The model with the nominal parameters fitted at 15/32 fs (the
model_sndr runs above at typ and fast_hot), run by tb_model on a 32-point tone at 7/32 fs (21.9
kHz, 0.944 V peak, noise off, `+held`), against the transistors' held samples at that tone (the
table under What the harmonic is), uV, in phase / quadrature: typ 3.4 / -4.8 (model) against
3.1 / -4.4 (schematic), HD3 -104.1 against -104.9 dBc; fast_hot 6.2 / -80.3 against 8.2 / -79.6,
HD3 -81.4 against -81.4 dBc. The lag fitted at one tone predicts the other within 0.8 dB.

**CPU.** char_samp 35.5 to 38.8 s a run at every corner (at most 0.65 minutes); a sine's moves
while TRK is high 4.8 s more in Icarus (7.5 s against 2.8 s for the 4096-point record). A
model_sndr run: 95 to 103 s of CPU in the runs above (single-threaded, from its first deck to its
last output), against about 55 to 60 s without the two.
