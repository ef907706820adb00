# Model characterisation: what it measures, and three first cuts that were wrong

model/characterise.py runs two decks through the run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
writes the parameter file of model/sar10_model.sv.

- model/char_afe.sp: sar10_afe with bench drives, the comparator held in reset. Conversion A samples
  +447.5 LSB and sets the bits of 959 down one a cycle, conversion B -447.5 LSB with the bits of 64
  (the other side of each): every bit's step on each plate from 2 ns before it to the next
  decision, and what the driver still settles after that. The equaliser closes for the cycle after
  B, as in the calibration's c12. Samples C and D (+-149.5 LSB) give the sampler's odd fit with A
  and B. Droop: the plates' net drift over the hold of A and of B, summed over the intervals
  between steps, with no step in it.
- model/char_cmp.sp: cmp_core with its SR latch at 0.5, 0.25, 0.1, 0.03 and 0.003 V common mode:
  two transients at +-2 mV, whose first-stage drain difference at the handover is linear in the
  input; its zero is the trip estimate and its slope A1. Noise by cmp_noise's method (stage 1 by
  .noise with sinc^2 over t_int, stage 2 over A1, the drains' sampled reset noise over A1) at the
  +2 mV transient's operating points: an estimate, as cmp_noise's is.
- kT/C: 2kT over cdac9's capacitance, summed from its cap_cmim instances in the run's netlist with
  the kit's typical area and perimeter terms (13.9 pF; 24 uV rms at 27 C).

## The trip estimate leaves out the second stage

Seen (probe run, typ, mismatch sample 1 of char_cmp's own netlist; the draws differ from
cmp_offset's, whose netlist differs): estimate 0.399 mV at 0.5 V common mode; four more
transients decided N at +0.1 mV above it and at -0.1 and -0.3 mV, P at +0.3 mV. The trip lies 0.1 to
0.3 mV above the estimate (0.05 to 0.15 LSB).
Cause: the first stage's drain difference at the handover carries the pair's offset, not the
second stage's, which reaches the input divided by A1 (4.7).
Left as it is: the calibration takes the offset out down to its floor in both the model and the
circuit; the estimate's error moves where the floor's 0 to 1 LSB falls by as much, which
model_agree measures. A third transient cannot give the second stage's share (a decision is one
bit), and a search is what the plan rules out for CPU.

## The equaliser first closed on plates at mid-supply

Seen: eq_inj = -118 mV at typ, first cut.
Cause: the first cut closed the equaliser after sample D, with the plates near 0.35 and 0.65 V
and the bottom plates on VREF; its four NMOS in series with 1.2 V on their gates barely conduct
there, and half a cycle left the plates apart. In the calibration they close with the plates near
0 V, after a whole conversion.
Fix: the equaliser closes for the cycle after conversion B, whose plates the SAR has brought near
0 V, and is read 200 ns after it opens, as adc_cal reads it: 17 nV at typ.

## Droop against the plates' own difference was ill-posed

Seen: the model's first cut drifted at r0 + r1 (vtp - vtn); at the end of a conversion that
difference is within an LSB of 0 in both A and B, so r1 could not be fitted.
Cause: the plates' leakage follows their voltages, which the sampled input sets.
Fix: r1 multiplies the held difference (the sample), fitted from A (+447.5 LSB) and B (-447.5 LSB).

## Steps read over a whole cycle carried the droop

Seen (`make check`, fast_hot, nominal): bit 0's step 1.759 and 1.732 mV (0.90 and 0.89 LSB), the
settling residue up to 0.086 LSB, and the droop of a conversion 0.026 mV, against 0.56 to 0.66 mV
in hold_droop.
Cause: each step was read from 2 ns before it to 2 ns before the next step, a cycle later (bit 0:
to the end of c12, 2.5 cycles), so the plates' drift at 125 C went into the steps; the residue
was read over the same span; the droop only after the last step, when both plates sit near 0 V.
Fix: a step is read to the next decision (364 ns); the residue is its change over the next 100 ns
less that over the 100 ns after (the drift cancels); the droop is the drift summed over the
intervals between steps, 200 ns after each decision to the next step. Then (standalone run of
char_afe on that corner's netlist): bit 0 0.981 and 0.978 LSB, residues below 0.0002 LSB, net droop
-0.294 mV at +447.5 LSB and +0.298 mV at -447.5 LSB over a conversion.

## The decision time read on one output only

Seen (`signoff sim ... model_sndr --corner typ`, mismatch samples 2, 3 and 5): char_cmp stopped with
"measure tdec when(WHEN): out of interval".
Cause: the decision time was read where OUTN falls, the losing side at +2 mV; in samples whose
offset exceeds 2 mV the comparator decides the other way and OUTP falls.
Fix: it is read where the lower of the two outputs crosses VDD/2, whichever falls.

## CPU

First cut: char_afe 133 s, char_cmp 175 s (typ). The largest time step, 2 ns in char_afe and
0.1 ns in char_cmp, set it: 10 ns and 0.4 ns gave the same steps within 1e-8 V and the same trip
within 0.2 uV and noise within 0.3 %, in 42 s and about 50 s. The noise integrals use 10 points a
decade (20 in cmp_noise): within 0.5 %.
