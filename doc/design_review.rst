sar10 design review
===================

Every finding of the reviews that the built design answers: the plan (DR1 to DR14), a second
reading of the plan (R2-1, R2-2), the revision after the first circuit (R3-1 to R3-5), the power
rows after the corners work (R4-1), two findings of the review of the built design, R6-1 and
R6-2, which the logic's rework answers, and the six of the reading of the power bench's landing
(R7-1 to R7-6), and two of the review of the built converter (R8-1, R8-2). Each row gives the failing case,
its severity, the fix or the reason for none, and the run that covers it with what that run
printed. "signoff run" is ``signoff run signoff/sar10.toml`` (kind models, benches at typ,
slow_cold and fast_hot, ten or five fixed-seed mismatch samples where a row names them); figures
marked "sim" come from ``signoff sim signoff/sar10.toml BENCH --corner C``. cmp_core is extracted
from its layout in every run; the other blocks are schematics with estimated wire loads. Status
words: shown (the run prints what the finding asks, and the row holds), open (listed in
signoff/pending with its figure), not built (listed there under a key with no colon).

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - run that covers it, and what it printed
   * - DR1
     - vlnggen reorders the d_cosim module's ports: with cmp_p/cmp_n or dp/dn swapped every positive level converts to 1023
     - serious
     - sar_cosim wraps sar_logic in one input and one output vector; the bridges follow its concatenation (now 32 bits with EQ)
     - cosim_check at typ (fixed decisions, calibration included, every output bit): cosim_errors = 0 (row cosim_vectors); adc_dc codes at every corner. Shown
   * - DR2
     - a reset in the alterparam search could redraw the mismatch sample, and shift_mv would read about 4 mV of artefact
     - serious
     - none needed in the design; cmp_offset repeats its last step after a reset
     - cmp_offset, 10 samples at each corner (row offset_repeat): repeat_mv = 0 in all 30. Shown
   * - DR3
     - sample_boot had no port for the opposite input, so the cross-coupled dummy could not be built
     - serious
     - ports VDD VSS TRK IN INX TOP
     - build/xschem/sample_boot.spice; hold_droop at fast_hot with the dummy: droop_mv 0.657 / 0.559 / 0.656 at vid -0.998 / 0 / 0.998 (row 1 mV). Shown
   * - DR4
     - the comparator's clocked tail is in triode at 0.5 V common mode and the pair nears triode at 0 V, worst at slow_cold
     - serious
     - pair n-well on VDD (its body effect lifts the tail node at a low common mode); the tail sized as a resistor in triode with its Vds held as a row
     - cmp_margin at slow_cold: decision 63.6 / 34.7 ns at 0.5 / 0 V (max 100), pair margin 638 / 169 mV (min 0), tail Vds 128 / 536 mV (min 100). Crossing ff, 1.08 V, 125 C: pair margin at 0 V 66 mV (doc/notes/crossings.md). Shown
   * - DR5
     - hold_droop set the final pattern at once, the one state where the two plates' leakage cancels; it under-read by about 3.5 times
     - serious
     - the drivers step through the input's own bits, one a cycle, with cmp_core clocked on the plates; droop is the sum of the drifts between events
     - hold_droop at fast_hot, three inputs: 0.657 / 0.559 / 0.656 mV (row 1 mV), with the equaliser's off-current in it. Shown
   * - DR6
     - the bootstrap's gate pull-down cascode sees 1.5 to 1.65 V with a floating source
     - serious
     - the cascode's source held at VDD in track; turn-off in two steps (doc/notes/sample_boot-stress.md)
     - samp_stress (row sampler_stress, 1.32 V): 1.308 V at slow_cold, 1.342 V at fast_hot; crossing ss, 1.32 V, -40 C: 1.369 V. Open: the boosted nodes stay inside the limit, kit-cell and inner logic nodes overshoot their rails at the 1.32 V supply (five attempts recorded in doc/notes/sample_boot-stress.md; the row carries three of them as out_of_reach: at fast_hot the limit equals VDD, so any edge that overshoots its rail misses it)
   * - DR7
     - the first conversion after power-up samples with empty bootstrap capacitors and lands near mid-scale
     - serious
     - TRK low through reset and a whole cycle after, RST_N synchronised; the calibration's two conversions follow before the first EOC
     - adc_dc: the first code after reset and calibration, +447.5 LSB: 960 (ideal 959) at every corner; cosim_check checks TRK low through reset; logic_reset (the RTL in Icarus from unknown state, reset asserted twice): unknown_outputs = 0, trk_high = 0 (rows logic_reset, reset_trk); the logic as transistors in the power bench: TRK low 2.0 cycles after the synchronised release (row trk_after_reset). Shown
   * - DR8
     - offset and noise known only at 0.5 and 0.05 V, while decisions 5 to 10 run at 31 mV to 1 mV
     - serious
     - characterise at 0.5, 0.25, 0.1, 0.03 and 0.003 V; the noise row held down to 3 mV
     - cmp_noise at 0.003 V (row cmp_noise_low): 0.321 / 0.253 / 0.414 mV rms at typ / slow_cold / fast_hot, an estimate from .noise. The model's characterisation (model/char_cmp.sp) takes the trip and the noise at 0.5, 0.25, 0.1, 0.03 and 0.003 V in every model_sndr and model_agree run, and the model interpolates between them (doc/cmp_vs_cm.png). Shown
   * - DR9
     - the gain budget was sized at nominal capacitance, and the input-dependent channel charge was missing
     - serious
     - Cu 27 fF, Ctot about 14 pF, Cp held; a channel-charge line in the budget; gain error then cancelled (R3-2)
     - samp_gain at every corner: cp_gain_pct -0.0024 / -0.0067 / +0.0050 % (row +-0.045 %), inj_lsb 0.018 / 0.030 / 0.026 LSB (row 0.2); adc_dc code_err_lsb = 1 at every corner. Shown
   * - DR10
     - the offset-shift budget rested on the tail, while the shift is the second stage's offset over a first-stage gain that falls with common mode
     - serious
     - the budget carries sigma2 x delta(1/A1) and the pair's own change; 400 fJ a decision
     - cmp_offset, 10 samples at each corner (row offset_shift, 1 mV; make check on a clean clone, 2026-12-22, cmp_core extracted): 0.0008 to 0.171 mV; cmp_margin energy 239 fJ at typ. Shown
   * - DR11
     - TRK and CMPCLK on one edge: the first evaluation kicks charge through the still-closed switch into the sample
     - serious
     - TRK falls at the falling edge of c1; CMPCLK first rises 385 ns later
     - adc_dc (row first_decision_delay, min 350 ns): 384.7 ns at every corner; cosim_check checks the edges bit by bit; on the logic as transistors (power bench): TRK falls 0.61 ns after CLK's falling edge in c1, the first CMPCLK 384.3 ns after (rows trk_fall_edge, cmp_clk_first). Shown
   * - DR12
     - the DNL stretch ignored the offset step between the 0.5 V and 0 V decisions (1.11 x the shift enters the 511/512 transition)
     - minor
     - the DNL budget carries it; shift target 0.6 mV
     - model_sndr's dnl_lsb (row dnl_stretch, 0.5 LSB, stretch): 0.18 to 0.35 LSB over 15 samples at three corners, 40 conversions a code (make check); the shift itself is at most 0.171 mV (cmp_offset, 30 samples, make check on a clean clone, 2026-12-22; 0.107 with the former 2 um2 input pair). Shown
   * - DR13
     - the power bench's logic was to be hand-written
     - minor
     - the Makefile synthesises sar_logic onto kit cells; sar10 includes that netlist
     - the power bench simulates sar10 with the synthesised netlist, 291 kit cells with their extracted wiring, built from source in CI; ``make logic`` fails on a cell whose wiring is not listed. It runs to its end in segments (R4-1): logic_errors = 0 of 2624 checks, no extra edge (row logic_tran). Shown
   * - DR14
     - the model could count the top-plate attenuation twice
     - minor
     - the DAC's weights are the measured top-plate steps, with no separate factor
     - model_agree at every corner (row model_agreement, 1 LSB): agree_lsb = 0 at typ, slow_cold and fast_hot; the model's codes equal the transistors' on all eight levels, the calibration's +1 included. Shown
   * - R2-1
     - the comparator's random offset was in no budget or row: 2.38 mV sigma (1.2 LSB) at typ; with the gain error at one end, a third of samples could miss 2 LSB
     - serious
     - an offset correction; the trim first planned was replaced by a calibration in the code domain after each reset (R3-2, R3-3), and the budget carries the offset left after it (1 LSB)
     - adc_cal, 5 samples at each corner (rows cal_codes, cal_residual, cal_ends): codes within 1 LSB at +447.5, -447.5 and +0.5 LSB in all 15, and at +0.5 LSB after the calibrations at -512 LSB and over range; cmp_offset: offset -3.5 to +7.6 mV at 0.5 V over 30 samples of the extracted core (make check). Shown
   * - R2-2
     - cmp_noise left out the second stage and the first stage's sampled reset noise, so the noise and SNDR rows could pass on a comparator that fails
     - serious
     - noise_mv is the root sum of squares of stage 1 (.noise, sinc^2 over t_int), stage 2 and the drains' reset noise, each referred through A1 from a transient at the same corner and common mode
     - cmp_noise (row cmp_noise, 0.7 mV): 0.320 / 0.249 / 0.413 mV rms at 0.5 V, typ / slow_cold / fast_hot, an estimate; signoff/cmp_core.toml holds the same row on the core alone. Fixed in the bench; the model's characterisation takes its sigma by the same three terms at five common modes, stage 2's nodes held at their mid-integration value during stage 1's .noise (doc/notes/cmp_noise-stage2-op.md)
   * - R3-1
     - a calibration after reset has no zero input: with +447.5 LSB live, a search cancels input plus offset and every later code is off by up to 4 LSB
     - serious
     - no zero input is needed: CAL_A converts the live input, an equaliser joins the two plates in its c12 (both near 0 V, where an NMOS with VGS = VDD is strong), CAL_B converts the difference that the returned bottom plates put back; CAL_B less CAL_A is floor(offset/LSB) (doc/notes/sar_logic-offset-calibration.md)
     - adc_cal, +512 LSB from power-up (then -512 LSB and over range after two more resets), 5 samples at each corner, make check on a clean clone: CAL_A's codes 988 to 991 (1020 to 1023 with bit 5 flipped, R6-1), then codes within 1 LSB; equaliser residue at most 0.0053 LSB, its opening step at most 0.0087 LSB (rows eq_residual, eq_injection). Shown
   * - R3-2
     - remedies for the offset on the top plates add more capacitance than a reduced dummy absorbs; the gain row passed the uncancelled circuit
     - serious
     - the offset corrected in the code domain (on the plates only the equaliser's junctions, about 0.25 fF a side); cdac9's dummy reduced to 2.635 um square so that dummy plus Cp make one unit; the gain row two-sided at 0.045 %
     - samp_gain at every corner: -0.0024 / -0.0067 / +0.0050 % with the extracted comparator; crossings -0.0071 to +0.0058 %. Shown
   * - R3-3
     - a trim by current or capacitance imbalance refers to the input in proportion to absolute temperature, while the pair's offset does not
     - serious
     - the correction is in the code domain, a fixed number of LSB of the external VREF; what moves is the comparator's own offset with temperature
     - cmp_offset at typ, 5 samples at -40 C and at 125 C (sim, --at temp=-40,27,125, extracted, 2026-12-22): the offset moves by at most 0.70 mV (0.36 LSB), inside the code-accuracy budget's slack of 0.4 LSB, so temperature alone needs no recalibration. Shown
   * - R3-4
     - CI time: the model's characterisation as drafted is about 800 CPU minutes
     - serious
     - a CPU budget for each bench (signoff's minutes a run) against 240 minutes in all; cmp_offset's largest time step raised from 1 to 40 ns (the trip within 8 uV of the 1 ns run, 2.3 to 3.4 times faster); the model's characterisation takes the offset from two transients a common mode (linearised trip estimate) and the front end from one transient, about 2 CPU minutes a run (doc/notes/model-characterisation.md); the power bench at its least length, 43.5 periods, one planned segment start after the first
     - ``make check`` on a clean clone, 2026-12-22: 274 CPU minutes by the run folders, 269 user minutes for the whole of .ci/run, 46.8 minutes of wall time on 8 cores (CI's limit 60), set by the power bench's one 35.5-minute run, which signoff starts 8.4 minutes in, ending 43.9 minutes in (doc/datasheet.md, verification; 2026-12-21: 281, 282 and 51.9). Over the 240-minute and 30-minute aims: open, as the verification table shows
   * - R3-5
     - the power bench cannot end in 30 minutes at a minute of CPU a cycle, and a calibration adds to it
     - serious
     - the window is one conversion after the calibration, the least that holds reset, CAL_A, CAL_B and one measured conversion (43.5 clock periods); the transient runs in segments and restarts where ngspice stops (R4-1); every register group of the logic has its own gate on CLK and none is clocked every cycle (doc/notes/sar_logic-clock-gating.md), which cuts the logic's power, not its devices (46 flops, 291 cells, 2850 devices); a 90-minute budget from the measured cost
     - power in ``make check`` on a clean clone, 2026-12-22: 35.5 minutes of CPU, 49.0 s a period with 7 restarts at the bench's reltol 1e-5 and trtol 70 (R7-2), the run ending 43.9 minutes after signoff started; total_uw = 2.015. Shown
   * - R4-1
     - the power bench and its four logic rows had no figure: ngspice 45 evaluates every OSDI device (the kit's PSP 103) at the last Newton iterate and, after a step that does not converge, retries from that failed iterate (no MODEINITPRED path for OSDI, no predictor in the build), so one failed Newton attempt ends the run; the whole macro stopped at 8.077 us in CI
     - serious
     - the transient runs in segments (benches/power.py, meas/segments.py): where ngspice stops, a new run starts from the last accepted point with every circuit node's voltage as .ic (not uic, so the operating point settles the devices' internal nodes) and every source shifted; at most 20 restarts, a run that reaches them fails; a restart moves a window's charge by less than 0.01 % at reltol 1e-5 (doc/notes/sar10-power-restart.md, doc/notes/sar10-power-convergence.md)
     - power in make check on a clean clone, typ, 2026-12-22: ended after 7 restarts; total_uw = 2.015 (VDD 0.355, VDDD 0.870, VREF 0.790; rows power, power_stretch; 2026-12-21, before R7-2: 2.052); logic_errors = 0 of 2624 checks, logic_edge_errors = 0 (row logic_tran); trk_wait_cycles = 2.0, trk_fall_ns = 0.61, cmp_first_ns = 384.3 (rows trk_after_reset, trk_fall_edge, cmp_clk_first). The 'tool:' rows left signoff/pending. Shown
   * - R6-1
     - CAL_B converts CAL_A's DAC pattern plus the offset, and a SAR cannot return more than 1023 or less than 0: with CAL_A's code within the offset of an end the estimate clips toward zero (-5.0 mV with +512 LSB held through the calibration: every later code 3 LSB high)
     - serious
     - in CAL_A, at the falling edge of c11, a code with bits 9..5 all 1 or all 0 swaps bit 4's plates (dp_q[4], dn_q[4]) and stands as that code with bit 5 flipped, so that CAL_B converts a pattern 32 LSB inside the ends: 16..1007 for any offset of -16..15 LSB; the equaliser closes on the same edge and stays closed for a period and a half (doc/notes/sar_logic-clock-gating.md)
     - logic_tb (sim): +-512 and +-800 LSB held through the calibration with offsets of +15.5 and -15.5 LSB, every later level within 1 LSB; failures = 0 of 69 checks then, 0 of 71 in make check on 2026-12-22 (on the RTL before the fix 4 of these runs fail); cosim_check: the second calibration (CAL_A 0x001) takes the swap, cosim_errors = 0 of 7552. adc_cal, three calibrations with +512 LSB, -512 LSB and an over-range input (VIP 1.1 V, VIN 0 V) held through them, every corner, five samples (row cal_ends, at most 1 LSB; make check on a clean clone): CAL_A's codes 990/991 and 32..34 after the swap, every code at +0.5 LSB 512 or 513 (ends_err_lsb 0 to 1), codes at +-447.5 LSB within 1; on the previous logic, typ sample 5 (-3.65 mV) read 514 after +512 LSB and over range (sim; doc/notes/adc_cal-calibration-ends.md). The equaliser's residue after an over-range calibration at slow_cold, 0.11 LSB against eq_residual's 0.05 with one period closed, made it close at c11's falling edge (doc/notes/sar10_afe-equaliser-over-range.md): 0.0053 LSB at most. Shown
   * - R6-2
     - D0..D9 settle up to 2.7 ns after EOC rises at the slow library: EOC from a flop, D through the correction's subtractor and clip from code_q, loaded on the same edge
     - serious
     - code_q taken at the falling edge of c11 (the LSB from the latch), the correction combinational on code_q and ofs: D settles half a period before EOC rises at c12 and holds to the next conversion's c11; a timing check in the flow relates D to EOC (flow/sta.tcl, from arrival times)
     - logic_flow in make check on a clean clone: d_eoc_setup_slow_ns = 382.25, d_eoc_setup_fast_ns = 383.62 (rows d_eoc_setup_slow, d_eoc_setup_fast, min 0; the same arithmetic on the previous RTL's netlist gives -2.10 and -0.89 ns); logic_tb checks D half a period before each EOC and unchanged to the next c11; the power bench checks every D bit on transistors at 0.4 and 0.9 of each period (logic_errors 0). Shown
   * - R7-1
     - the calibrated codes' evidence rested on one setting: the note on XSPICE's trtol kept trtol 1 because it "keeps the codes", with no convergence run (at trtol 7 adc_cal's sample 2 read 66 at -447.5 LSB, code error 2, at the limit)
     - minor
     - a convergence run kept as a make target outside CI, ``make converge`` (sweeps/converge.toml): adc_cal at typ, samples 1 and 2, at CI's settings and at reltol 1e-5 with a 5 ns largest step, the codes side by side; the note's conclusion rests on it (doc/notes/d_cosim-benches-trtol.md). The chance that the offset estimate moves by one between two resets, from the comparator's noise, is in the datasheet as an estimate
     - ``make converge``, 2026-12-22: samples 1 and 2 read the same eight codes at both settings (991 960 65 513 32 513 991 513; 991 959 64 512 33 512 991 512), as in CI; trtol 7 is the inaccurate setting. Datasheet, Codes after the calibration: two resets differ with probability (2/sqrt(pi)) sigma/LSB over devices, 17 / 14 / 22 % at typ / slow_cold / fast_hot (a calculation on cmp_noise_low). Shown
   * - R7-2
     - bit 4's swap (R6-1) had never run on kit cells: the power bench calibrated at +300.5 LSB (CAL_A 812, no swap) and make logic-power at 0x2A5, so the swap's mux, the flip term in bit 4's clock enable and code_q's bit-5 flip were unproven as synthesised
     - serious
     - the power bench calibrates at +500.5 LSB (CAL_A 1012, swapped to 980), its window and conversion unchanged; flow/logic_power.sv calibrates at 0x3F4 and checks the plates at EQ. At the configuration's reltol 1e-4 the first run missed logic_tran (188 of 2624 checks): Newton accepted the P-side plate flops in their other state in CAL_B's c11 with no clock edge, which reltol 1e-5 from the same state did not repeat; the bench runs at reltol 1e-5 with trtol 70, Newton ten times tighter and the truncation error's tolerance as before (doc/notes/sar10-power-c11-flip.md, sar10-power-convergence.md attempts 27 to 29)
     - power in make check on a clean clone: codes CAL_A 1012 (bit 5 flipped), CAL_B 980, offset -1, RUN 320; logic_errors = 0 of 2624 checks, logic_edge_errors = 0 (row logic_tran); total_uw = 2.015 (VDD 0.355, VDDD 0.870, VREF 0.790), 1.8 % under the calibration at +300.5 LSB, the first conversion's logic moving from another CAL_B code (the Liberty estimate of the two windows: 0.036 uW apart), 8 restarts, 35.7 CPU minutes. make logic-power: the swap checked at EQ, 1.29 uW. Shown
   * - R7-3
     - an undecided comparator holds the previous decision: cmp_core's outputs are both high in reset and the NAND latch holds, so a comparator that has not decided by CLK's fall repeats the last decision; the datasheet said it reads as 1, and logic_tb's tie_low forced CMPP = CMPN = 0, which the latch cannot produce
     - minor
     - datasheet (Operating conditions, code) and the comments in rtl/sar_logic.sv and meas/logic_check.py corrected; tie_low replaced by two held-decision cases in logic_tb: the latch's outputs frozen at the previous decision through c2 alone and through c5..c7, the code against an ideal SAR with those decisions held (doc/notes/logic_tb-held-decision.md)
     - logic_tb in make check: hold_c2 (200.5 LSB, bit 9 held at the previous conversion's last decision, 0) reads 511, hold_c5_c7 (-200.5 LSB, bits 6..4 held at bit 7's 0) reads 271, each as predicted, and the conversion after each reads its ideal code; tie_high reads 1023; failures = 0 of 71 checks. Shown
   * - R7-4
     - what a user sizing the input driver and the supplies needs was missing: the charge VIP and VIN deliver a conversion (estimated at review as about 7 pC a pin, from the plates' sum falling by about VREF each conversion), the reference's charge against the code (the datasheet gave "about 255.5 Cu VREF^2"), a bound on VDDD apart from VDD (22 front-end buffers on VDD take the logic's levels with no shifter), and what D shows after reset
     - minor
     - each measured and stated in the datasheet with its run: benches/charge.sp (``make charge``, sweeps/pins.toml: the logic played by the bench, two conversions on a steady input, the second's window as the power bench's) and benches/vddd_levels.sp (``make vddd``: the logic's output cells on VDDD into the front end's buffers on VDD and back, VDDD - VDD from -0.4 to +0.3 V at three corners and three supplies); D after reset from the power bench's waveforms
     - ``make charge``, typ, schematic: 0.34 pC a pin a conversion for each volt on the pin (0.175 pC, 17.5 nA at 0.5 V), the bootstrap's capacitor and well; the plates take no net charge from a steady input, since the bottom plates return to VREF at c0 (the finding's 7 pC does not occur); VREF 4.89 to 8.35 pJ a conversion by code, 7.87 pJ at code 320 (the power bench in make check: 7.90), the ideal monotonic figure plus 0.27 pJ at every code. ``make vddd``: at 0.1 V apart the front end's buffers draw 2.7 nW more at typ and 0.47 uW more at fast_hot, delays within 0.1 ns: the bound 0.1 V. The power bench in make check: D 0 after reset, 980 from CAL_A's c11 falling edge (14.57 cycles after the release), 981 from CAL_B's (27.57), no EOC; the first EOC 41.07 cycles after the release, 26 after the usual first. Shown
   * - R7-5
     - cmp_offset's operating point failed gmin and source stepping at slow_cold and ngspice fell back to a transient operating point (198 of 250 transients of ten samples), which can leave a latch metastable
     - minor
     - the cause was the floating top plates and cmp_core's tails in reset (leakage far below gmin at ss, -40 C), not the latch alone (a .nodeset on it left as many fallbacks); benches/cmp_offset.sp starts every node of the bench and the core at its reset level (.ic); no option changed (doc/notes/cmp_offset-operating-point.md)
     - cmp_offset, 10 samples at each corner (sim, then make check): no transient fallback and no gmin or source stepping in 750 transients; offset_repeat 0 everywhere; at slow_cold 16 of 20 trip brackets the same as the committed deck's, four one search step (7.8 uV) apart, as a 1 ns change of the largest step also moves them; offset_shift at most 0.107 mV (limit 1). With the 1 um2 pair and trtol 1, make check on a clean clone, 2026-12-22: no fallback or stepping in 750 transients, offset_shift at most 0.171 mV. Shown
   * - R7-6
     - the model's SNDR left out the sampler's distortion near Nyquist: its sampler was a static odd fit of held DC samples, so at the SNDR row's tone its third harmonic sat at the 4096-point floor (about -96 dBc at fast_hot in model_sndr's codes; -104 dBc in the model's held samples), while samp_settle's held samples read -74.3 dBc there on transistors
     - serious
     - the model's sampler takes a lag from a tone run at the run's own corner and sample (model/char_samp.sp, samp_settle's 46.9 kHz tone, 32 held samples): vdiff = off + g1 (vid - tau dvid/dt) + g3 vid^3, tau = samp_tau2 vid^2 + samp_tau11 vid dvid/dt, fitted with char_afe's static terms held; the harness moves a sine every 10 ns while TRK is high so that the model has the slope at its sample (doc/notes/model-sampler-dynamic.md); row model_hd3 holds the model's harmonic to char_samp's within 3 dB
     - model_sndr in make check on a clean clone: model_hd3_dbc -95.90 / -93.97..-95.07 / -74.09..-74.94 dBc at typ nominal / slow_cold / fast_hot (5 samples), against char_samp's within 0.008 dB; samp_settle's hd3_dbc at the same corners -95.98 / -93.51 / -74.33 (sim, nominal); the lag moved the row sndr at fast_hot from 59.64..59.85 to 59.45..59.63 dB with the former 2 um2 comparator pair; with the present one 59.28..59.37 dB (typ 60.21..60.29, slow_cold 60.59..60.71; sndr_typ 60.30). Once outside CI, the lag fitted at 46.9 kHz predicted the transistors' harmonic at 21.9 kHz within 0.8 dB at typ and fast_hot. Shown
   * - R8-1
     - first decision at full scale: the steered pair kicked back 0.70 mV (fast_hot, row 0.5)
     - serious
     - pair 2.8/0.35 um; MS on MT's VDD side (doc/notes/cmp_core-kickback-full-scale.md)
     - cmp_kickback, row kickback_range (+-0.999, +-0.1 V): at most 0.27 mV, fast_hot. Shown
   * - R8-2
     - calibrated transfer stated to full scale: the clipped correction leaves k = floor(offset / LSB) codes unreached at the top (-k, bottom)
     - minor
     - stated in datasheet (code) and README
     - cmp_offset, make check, 30 samples: -1.8 to +3.9 LSB. Shown
