# Model, long records (make model-long)

`make model-long`: `signoff sim sweeps/model_long.toml model_long -j 3`, the command
`benches/model_sndr.py --points 16384 --hits 256` at typ, slow_cold and fast_hot with nominal
devices, each characterising its own corner first (model/characterise.py; cmp_core and the kit
cells extracted, the other leaves schematic). A 16384-point coherent sine in bin 8157 (49.79 kHz)
at -0.5 dBFS with the comparator's and kT/C noise on, and a ramp from -1.02 to +1.02 V of 267386
conversions (256 a code) for code density. Outside CI: about 7 minutes a corner.

Run on 2026-12-21, before the sampler's lag (doc/notes/model-sampler-dynamic.md), and again on
2026-12-22 with it (4.4 minutes of wall time for the three corners side by side); model:

| corner | SNDR, dB, before / with the lag | ENOB, with | largest \|DNL\|, LSB | largest \|INL\|, LSB | HD3 at samp_settle's tone, model / char_samp, dBc |
|---|---|---|---|---|---|
| typ | 60.40 / 60.41 | 9.74 | 0.090 | 0.064 | -95.90 / -95.90 |
| slow_cold | 60.72 / 60.71 | 9.79 | 0.074 | 0.067 | -94.06 / -94.06 |
| fast_hot | 59.67 / 59.51 | 9.59 | 0.168 | 0.218 | -74.45 / -74.45 |

The lag costs fast_hot 0.16 dB in the 16384-point spectrum, as in the short one; DNL and INL are
the same to the last digit (the ramp has no slope at its samples).

Against CI's short records (model_sndr, nominal at typ: 60.49 dB; 0.20 to 0.35 LSB of |DNL| at 40
a code over the mismatch samples): the SNDR agrees within 0.1 dB; the DNL of the short record is
mostly its own scatter, which falls with 256 a code. fast_hot's INL and DNL are the largest: its
LSB steps are 2 % short (1.915 and 1.910 mV as read at the next decision; the plates' drift at
125 C over those 364 ns, about 12 uV, is a third of the shortfall, and the rest was not traced)
and the comparator noise is the largest (0.38 mV rms).

Run again on 2026-12-22 after the comparator's input pair went to 2.8/0.35 um (its noise up by
about 8 %, doc/notes/cmp_core-kickback-full-scale.md) and cdac9's dummy to 2.635 um; model:

| corner | SNDR, dB | ENOB | largest \|DNL\|, LSB | largest \|INL\|, LSB | HD3, model / char_samp, dBc | samp_tau2, ns/V^2 | samp_tau11, s^2/V^2 |
|---|---|---|---|---|---|---|---|
| typ | 60.23 | 9.71 | 0.090 | 0.076 | -95.90 / -95.89 | -0.166 | 0.54e-15 |
| slow_cold | 60.59 | 9.77 | 0.078 | 0.067 | -94.00 / -93.99 | +0.278 | 0.15e-15 |
| fast_hot | 59.31 | 9.56 | 0.176 | 0.243 | -74.45 / -74.45 | -2.78 | 2.98e-15 |

0.1 to 0.2 dB less than with the former pair, the comparator's larger noise.
