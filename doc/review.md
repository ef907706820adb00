# sar10 review table

Each finding of the design review of the plan (DR1..DR14), and each case of the second review
(R2-1, R2-2), with the run that shows it, what that run printed, and its status. Runs are
`signoff sim signoff/sar10.toml BENCH --corner C` on the schematic (kind models; no block is
drawn yet) unless another command is named; the figures of the whole check are those of the
last `signoff run signoff/sar10.toml`, listed in doc/datasheet.md. Status: shown (the run
prints what the finding asks), open (listed in signoff/pending), or not built (listed there
under a key with no colon).

| ID | finding, in short | run that shows it | printed | status |
|---|---|---|---|---|
| DR1 | vlnggen reorders ports; one vector each way | cosim_check at typ (fixed decisions through sar_cosim in d_cosim, dp, dn and dout bit by bit); adc_dc at typ | cosim_errors = 0 of cosim_checks = 2666; code_err_lsb = 1 | shown |
| DR2 | the offset search must keep its mismatch sample | cmp_offset, 10 samples at typ (row offset_repeat) | repeat_mv = 0 in every sample (resolution 0.0078 mV) | shown at typ; 2 samples at slow_cold and fast_hot while designing, 10 in `signoff run` |
| DR3 | sample_boot needs the other input for its dummy | build/xschem/sample_boot.spice (ports VDD VSS TRK IN INX TOP); hold_droop at fast_hot with the dummy in place | droop_mv = 0.40, 0.47, 0.40 at vid = -0.998, 0, 0.998 | shown |
| DR4 | comparator headroom at both common-mode ends | cmp_margin at slow_cold (rows cmp_decision_*, cmp_pair_margin_*, cmp_tail_vds_*) | decision 53.4 / 31.4 ns at 0.5 / 0 V; pair margin 629 / 164 mV; tail Vds 135 / 546 mV | shown |
| DR5 | droop in the real switching sequence | hold_droop at fast_hot, drivers stepping the input's own bits with cmp_core clocked on the plates | droop_mv = 0.40, 0.47, 0.40 (row 1 mV) | shown |
| DR6 | bootstrap device stress, cascode source held at VDD | samp_stress at slow_cold and fast_hot, inputs 0 to 1.1 V (row sampler_stress) | vmax_v = 1.308 (slow_cold), 1.342 (fast_hot) against 1.32 | open: fast_hot unmet by 22 mV (doc/notes/sample_boot-stress.md) |
| DR7 | first conversion after power-up | adc_dc: the first conversion after reset samples +447.5 LSB; cosim_check checks TRK low through reset and one cycle after | code_first = 960 (ideal 959) at typ and slow_cold | shown; logic_reset (Icarus) not built |
| DR8 | model blind to the last decisions' common mode | cmp_noise at vcm = 0.003 V (row cmp_noise_low) | noise_mv = 0.304 (typ), 0.243 (slow_cold), 0.399 (fast_hot) | shown for the noise row; the model's five-point parameter file is not built |
| DR9 | gain budget at cap_bcs and the channel-charge term | samp_gain at every corner (rows sampler_gain_cp, sampler_injection); adc_dc at every corner | cp_gain_pct = 0.116 / 0.107 / 0.154; inj_lsb = 0.020 / 0.032 / 0.029 (typ / slow_cold / fast_hot) | shown |
| DR10 | offset shift is the second stage over A1 | cmp_offset, 10 samples at typ | shift_mv 0.002 to 0.115 | shown at typ; 10 samples at every corner in `signoff run` |
| DR11 | first comparison on the sampling edge | cosim_check (TRK falls at a falling clk edge, CMPCLK's first rise half a cycle later); adc_dc (row first_decision_delay) | trk_to_cmpclk_ns = 384.67 at slow_cold | shown |
| DR12 | DNL stretch ignored the common-mode offset step | model_sndr's dnl_lsb | - | not built (the model) |
| DR13 | the power bench's logic was hand-written | power at typ: sar10 with sar_logic synthesised by `make logic` onto sg13g2 cells, built from source in CI | no figure: the run stops at a clock edge of the synthesised logic (doc/notes/sar10-power-convergence.md); estimate 2.96 uW from adc_dc and logic_tran at typ | open: the bench is built from source; its run is listed in signoff/pending |
| DR14 | top-plate attenuation counted twice in the model | model_agree at every corner | - | not built (the model) |
| R2-1 | random comparator offset is in no budget or row and can break 2 LSB | cmp_offset, 10 samples at typ (offset_mv) | offset_mv from -4.01 to +3.78 mV, sigma 2.38 mV (1.2 LSB) | open: no trim yet; the offset term and the trim are in the plan below, the rows in signoff/pending |
| R2-2 | cmp_noise left out the second stage | cmp_noise: stage 1 (.noise, sinc^2 over t_int), stage 2 (.noise, over its own window) and the drains' sampled reset noise, each referred through A1 from the transient at that corner and common mode | fast_hot, 0.5 V: noise_mv = 0.402, a1 = 3.74 | fixed in the bench; the model's sigma will take the same figure (not built) |

## Second review: the cases that held

**R2-1. Random comparator offset.** The plan had no term for the comparator's random offset, and
no row held it: codes has no mismatch samples, offset_shift cancels a fixed offset, and offset_mv
had no limit. Measured: 2.38 mV sigma over ten samples at typ (schematic), of which the PMOS pair
gives about 2.2 mV; an offset adds to the gain error at one end of the range. Plan: the code budget
carries the random offset as its own term; cmp_core gets a static trim, TRIM[5:0] signed, +-8 mV in
0.25 mV steps on the first stage's drains, set by a command bench's search, and absent (zero) for
the offset_shift row, which the specification states with no trim; a project row holds the trimmed
offset under 0.25 LSB in every mismatch sample, and the codes row is run with mismatch samples.
None of this is built yet.

**R2-2. Comparator noise without its second stage.** A double-tail first stage has a gain A1 of
only a few, and it falls with common mode, so the second stage's noise and the first stage's
sampled reset noise, referred through A1, are not small. cmp_noise now adds both, each divided by
A1 taken from a transient at the same corner and common mode, to the first stage's integrated
noise; noise_mv is their root sum of squares and is printed as an estimate from .noise. The
model's comparator sigma, when the model is built, takes noise_mv from this bench.
