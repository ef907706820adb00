# Model, long records (make model-long)

`make model-long`: `signoff sim sweeps/model_long.toml model_long -j 3`, the command
`benches/model_sndr.py --points 16384 --hits 256` at typ, slow_cold and fast_hot with nominal
devices, each characterising its own corner first (model/characterise.py; cmp_core and the kit
cells extracted, the other leaves schematic). A 16384-point coherent sine in bin 8157 (49.79 kHz)
at -0.5 dBFS with the comparator's and kT/C noise on, and a ramp from -1.02 to +1.02 V of 267386
conversions (256 a code) for code density. Outside CI: about 7 minutes a corner.

Run on 2026-12-21 on main as of the datasheet's figures; model:

| corner | SNDR, dB | ENOB | largest \|DNL\|, LSB | largest \|INL\|, LSB |
|---|---|---|---|---|
| typ | 60.40 | 9.74 | 0.090 | 0.064 |
| slow_cold | 60.72 | 9.79 | 0.074 | 0.067 |
| fast_hot | 59.67 | 9.62 | 0.168 | 0.218 |

Against CI's short records (model_sndr, nominal at typ: 60.49 dB; 0.20 to 0.35 LSB of |DNL| at 40
a code over the mismatch samples): the SNDR agrees within 0.1 dB; the DNL of the short record is
mostly its own scatter, which falls with 256 a code. fast_hot's INL and DNL are the largest: its
LSB steps are 2 % short (1.915 and 1.910 mV as read at the next decision; the plates' drift at
125 C over those 364 ns, about 12 uV, is a third of the shortfall, and the rest was not traced)
and the comparator noise is the largest (0.38 mV rms).
