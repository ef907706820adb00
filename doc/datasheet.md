# sar10 datasheet

10-bit, 100 kS/s SAR ADC macro, IHP SG13G2, sg13_lv devices. First circuit: every block as
transistors, the logic synthesised onto the kit's cells. cmp_core is drawn (layout/cmp_core.tcl)
and every bench simulates its extraction; the other blocks are schematics with estimated wire
loads. The model is not built yet, so no figure here is from the model. Each figure names its run.
"Schematic" means the xschem leaves netlisted by `make`, with the kit's models at the named corner,
simulated by ngspice under signoff; "extracted" means Magic's extraction of the drawn cell with its
wiring capacitance, checked against the schematic by LVS.

## Operating conditions

| quantity | value |
|---|---|
| VDD | 1.2 V (1.08 to 1.32 V) |
| VREF | 1.0 V from outside through about 10 ohm; on-chip 2.4 pF of cap_cmim beside the drivers |
| temperature | -40 to 125 C |
| CLK | 1.3 MHz, 13 cycles a conversion: 100 kS/s |
| input | VIP, VIN 0 to 1.0 V each, 0.5 V common mode, 2.0 Vpp differential full scale; keep both at or above VSS |
| code | D[9:0] = floor(Vid / LSB) + 512, LSB = 1.953 mV, after the offset calibration; a comparator that has not decided reads as 1 |

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground, analog and logic |
| VREF | supply | reference for the bottom-plate drivers: the DAC's full scale |
| VIP, VIN | in | differential input, sampled on the top plates |
| CLK | in | conversion clock |
| RST_N | in | asynchronous reset, active low; synchronised inside; TRK stays low through reset and at least one cycle after; each release starts the offset calibration (two conversions, 26 cycles, no EOC), with the input live |
| D0..D9 | out | code of the last conversion, valid from EOC's rise to the next |
| EOC | out | high for one cycle (c12) when D0..D9 take a new code |

## Timing (cycles c0..c12)

TRK rises at c0 and falls at the falling clock edge of c1 (1.15 us of tracking). CMPCLK is high in
the high half of c2..c11; the logic takes each decision at the falling edge and sets that bit's
bottom plate down on the higher side, so the DAC settles in the low half. D and EOC are registered
at c12; the drivers return to VREF when TRK rises.

## Blocks

| block | form | what sets it |
|---|---|---|
| sample_boot | xschem | bootstrapped NMOS switch, two 0.6/0.13 um devices in series in an isolated p-well that follows the input in track (no body effect), cross-coupled dummy stack from the other input; at fast_hot the off-current of a minimum-length stack is less than that of a long device (doc/notes/sample_boot-switch-length.md) |
| cdac9 | xschem | 511 identical cap_cmim units of 4.2 x 4.2 um a side (27.1 fF, 13.9 pF), each its own instance, and a dummy of 2.265 x 2.265 um (8.06 fF) on VREF: dummy plus the top plate's parasitics make one unit, so the DAC's steps are not attenuated against the sample (doc/notes/cdac9-gain-dummy.md) |
| bp_drv | xschem | nine inverters on VREF, sized with their bit (bit 8: NMOS 2 um, PMOS 4 um) |
| cmp_core | xschem; drawn in Magic (layout/cmp_core.tcl, doc/cmp_core_layout.png), 498 um2 (cmp_core.area_um2, `signoff run signoff/cmp_core.toml`) | PMOS-input double-tail: the first stage's drains rise together and hand over to a second-stage latch; pair 4/0.5 um with its n-well on VDD (the plan had it on the source; the body effect gives the headroom at a low common mode, doc/notes/cmp_core-fast-handover.md); tail shut-off once decided. Layout: the pair as a 2 x 2 cross with a dummy at each row end, the second stage mirrored about the pair's axis |
| sar10_afe | SPICE | the blocks above, kit buffers on the logic's controls, NAND SR latch on the comparator, 2.4 pF of cap_cmim on VREF beside the drivers, and the top-plate equaliser for the calibration: four lv NMOS of 0.3/0.13 um in series, closed only at the end of the calibration's first conversion, when both plates are near 0 V (doc/notes/sar10_afe-equaliser-leak.md) |
| sar_logic | SystemVerilog | 45 flops (sg13g2_dfrbpq_1), 20 of them behind three of the kit's clock gates (sg13g2_lgcp_1); 287 sg13g2 cells, 4518 um2 of cell area, by `make logic` (Yosys, typ library); each control to the front end comes from one flop through one gate (doc/notes/sar_logic-dn-glitch.md) |
| sar10 | SPICE | sar10_afe and sar_logic with kit buffers on CLK and RST_N and sg13g2_buf_2 on each output; the logic's side of the output buffers is dq0..dq9 and eocq (doc/notes/sar10-output-buffers-shorted.md) |

## Offset calibration

After each reset the logic converts twice before its first EOC. CAL_A converts the live input
and, in its c12, the equaliser joins the two top plates, which the converged SAR has left near
0 V. CAL_B keeps the samplers open; its bottom plates return to VREF, which puts back on the
plates the difference that CAL_A's DAC pattern stands for, and it converts that. The comparator
adds its offset in both, so CAL_B's code less CAL_A's code with its LSB set is floor(offset /
LSB); the logic holds it (-16..15) and subtracts it from every later code. What is left is 0 to
1 LSB, by the floor. No zero input is needed.

Use: each release of RST_N calibrates; the first EOC comes 26 cycles after the usual first
conversion. Temperature alone needs no new calibration: over -40 to 125 C the offset of five
samples of the extracted core moved by at most 0.49 mV, 0.25 LSB (cmp_offset at typ, `--at
temp=-40,125`; doc/notes/sar_logic-offset-calibration.md). How it moves with VDD was not run: after
a change of supply, pulse RST_N. The correction covers -16 to +15 LSB of offset (-31 to +29 mV);
the extracted core's 30 samples span -3.9 to +4.9 mV at 0.5 V common mode (cmp_offset in the
run of the Results section).

## Code-accuracy budget at +-447.5 LSB (the codes row: 2 LSB; levels are mid-code, so 2.5 LSB of analog error)

Measured in the run of the Results section (`make check`): cmp_core extracted, the other leaves
schematic.

| term | budget | measured (bench) |
|---|---|---|
| gain error left after the dummy, over corners | 0.2 LSB (0.045 %) | -0.0029 / -0.0088 / +0.0069 % at typ / slow_cold / fast_hot, 0.04 LSB at most (samp_gain) |
| input-dependent channel charge | 0.2 LSB | 0.018 / 0.030 / 0.027 LSB (samp_gain) |
| comparator offset left after the calibration | 1.0 LSB | 0 to 1 LSB by the floor; code at +0.5 LSB 512 or 513 in every sample (adc_cal, below) |
| equaliser: difference left, and its opening step | part of the above | at most 0.0018 and 0.0082 LSB over three corners and five samples (adc_cal, below) |
| systematic offset, DAC settling, droop | 0.7 LSB | driver settling 0.054 LSB and droop 0.56 to 0.66 mV over a whole conversion at fast_hot (hold_droop) |

## Codes after the calibration

adc_dc, nominal devices, in the same run: the first conversion after reset and calibration
(+447.5 LSB, ideal 959), then the eight levels (ideal 64 192 320 448 575 703 831 959):

| corner | code_first | code0..code7 | code_err_lsb | CPU |
|---|---|---|---|---|
| typ | 960 | 65 193 321 449 576 704 832 960 | 1 | 15.4 min |
| slow_cold | 960 | 65 193 321 449 576 704 832 960 | 1 | 15.4 min |
| fast_hot | 960 | 65 193 321 449 576 704 832 960 | 1 | 16.0 min |

Every code reads one high, the ends no more than the middle: the gain error is gone, and what is
left is the floor's residual offset, which the nominal comparator (a hair below zero) puts just
under 1 LSB.

adc_cal, in the same run: +447.5 LSB from power-up through the calibration, then +447.5, -447.5
and +0.5 LSB (ideal 959, 64, 512). cal_a is the calibration's first code, uncorrected: the input
is live through it (R3-1).

| corner, sample | cal_a | +447.5 | -447.5 | +0.5 | code_err_lsb | ofs_err_lsb | eq_start_lsb | eq_res_lsb | eq_inj_lsb |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold, 1 | 959 | 960 | 65 | 513 | 1 | 1 | 0.433 | 0.00018 | 0.0041 |
| slow_cold, 2 | 960 | 959 | 64 | 512 | 0 | 0 | -1.551 | 0.00065 | 0.0055 |
| slow_cold, 3 | 960 | 960 | 65 | 513 | 1 | 1 | -1.561 | 0.00078 | 0.0015 |
| slow_cold, 4 | 958 | 960 | 65 | 513 | 1 | 1 | 0.444 | 0.00018 | 0.0019 |
| slow_cold, 5 | 960 | 959 | 65 | 513 | 1 | 1 | -1.586 | 0.00043 | 0.0006 |
| typ, 1 | 959 | 960 | 65 | 513 | 1 | 1 | 0.463 | 0.00000 | 0.0060 |
| typ, 2 | 960 | 959 | 64 | 512 | 0 | 0 | -1.516 | 0.00003 | 0.0082 |
| typ, 3 | 960 | 960 | 65 | 513 | 1 | 1 | -1.530 | 0.00003 | 0.0021 |
| typ, 4 | 958 | 960 | 65 | 513 | 1 | 1 | 0.474 | 0.00001 | 0.0029 |
| typ, 5 | 960 | 959 | 65 | 513 | 1 | 1 | -1.553 | 0.00001 | 0.0011 |
| fast_hot, 1 | 959 | 960 | 65 | 513 | 1 | 1 | 0.314 | 0.00068 | 0.0046 |
| fast_hot, 2 | 960 | 959 | 64 | 513 | 1 | 1 | -1.470 | 0.00080 | 0.0066 |
| fast_hot, 3 | 960 | 960 | 65 | 513 | 1 | 1 | -1.521 | 0.00175 | 0.0035 |
| fast_hot, 4 | 958 | 959 | 64 | 512 | 0 | 0 | 0.319 | 0.00028 | 0.0022 |
| fast_hot, 5 | 961 | 960 | 65 | 513 | 1 | 1 | -1.387 | 0.00061 | 0.0034 |

eq_start_lsb is the plates' difference when the equaliser closes (CAL_A's residue), eq_res_lsb
what is left when it opens, eq_inj_lsb the step that its opening leaves 200 ns later. Fixed seeds
1 to 5 at each corner. A run took 6.8 to 7.6 minutes with the machine's eight cores busy; its
budget is 12.

## cmp_core as drawn

The comparator's benches at typ, 1.2 V, 27 C, on the extracted core and on the schematic (the
latter before the layout, with its estimated wire loads). Runs: `signoff sim signoff/sar10.toml
BENCH --corner typ` (cmp_offset with two mismatch samples), and `signoff run signoff/cmp_core.toml`
for the noise row at the three corners.

| figure | extracted | schematic |
|---|---|---|
| kickback, 1 mV at 0.5 V (cmp_kickback) | 0.0118 mV | 0.0117 mV |
| noise at 0.5 / 0.05 / 0.003 V, an estimate from .noise (cmp_noise) | 0.294 / 0.290 / 0.293 mV rms | 0.306 / 0.301 / 0.304 mV rms |
| noise at 0.5 V, slow_cold / fast_hot (cmp_noise under cmp_core.toml) | 0.228 / 0.384 mV rms | - |
| offset shift 0.5 V to 0.05 V, two samples (cmp_offset) | 0.014, 0.022 mV | 0.039, 0.115 mV |
| decision, 0.25 LSB at 0.5 / 0 V (cmp_margin) | 41.6 / 31.9 ns | 35.9 / 27.7 ns |
| pair margin at 0.5 / 0 V (cmp_margin) | 583 / 134 mV | 577 / 130 mV |
| tail Vds at 0.5 / 0 V (cmp_margin) | 296 / 713 mV | 296 / 713 mV |
| energy a decision (cmp_margin) | 239 fJ | 200 fJ |
| systematic offset (cmp_noise deck at 0.5 V, +-1 mV, by hand) | -0.06 mV | within 0.004 mV (cmp_offset) |

The extracted wiring is 6.6 fF on each latch node and 7.4 fF on each first-stage drain, more
than the schematic's estimates (2 and 3 fF): the decision is 4 to 6 ns slower and takes 19 % more
energy. The extracted netlist's devices are not the schematic's (each pair finger is a device of
its own), so its two mismatch samples are other samples than the schematic's.

## Power

Row power (10 uW, stretch 6 uW, typ, with the logic and the reference's charge) has no figure
from signoff: its bench (benches/power.sp: sar10 whole, the logic as 287 kit cells in
transistors, one conversion after the calibration) stops in ngspice at a clock edge, where the
kit's PSP 103 model returns NaN (doc/notes/sar10-power-convergence.md, 16 recorded attempts).
The row stands open in signoff/pending with a reason starting 'tool:'. What stands in, at typ,
1.2 V, 27 C, all from transistors:

| part | VDD | VREF | run |
|---|---|---|---|
| whole macro, the previous logic (36 flops, 268 cells) | 1.559 uW | 0.786 uW | the power deck in ngspice alone, outside signoff, the kit's card with its gate-current model off (swigate = 0); the one whole run that ended (attempt 14); schematic leaves, cmp_core and kit cells extracted |
| gate current that the above leaves out | about 0.025 uW | 0.001 uW | the committed netlist to 7.2 us with both cards (the note's table) |
| nine more flops in the committed logic, clocked every cycle | about 0.41 uW | - | typ Liberty of sg13g2_dfrbpq_1: 0.031 pJ a cycle and 2.8 fF at its clock pin (an estimate, not a run) |
| front end with its glue, logic in d_cosim (part of the first line) | 0.420 uW | 0.721 uW | adc_dc at typ, eight conversions (afe_vdd_uw, afe_vref_uw) |
| the two samplers (part of the first line) | 0.016 uW | - | samp_settle at typ (row sampler_power, at most 0.3 uW) |
| comparator (part of the first line) | 239 fJ a decision, about 0.24 uW at ten a conversion | - | cmp_margin at typ (row cmp_energy, at most 400 fJ) |

About 2.8 uW in all at 100 kS/s, against 10 uW and the 6 uW stretch; an estimate, since no run of
the committed macro as transistors has ended. The logic's clock and flops take most of VDD's
share, the DAC's charge most of VREF's.

## Results

Run: `make check` (`signoff run` on signoff/sar10.toml and on signoff/cmp_core.toml) on a clean
clone, 2026-12-21. Netlists: cmp_core extracted (Magic, with its wiring capacitance) in every bench;
the kit's cells extracted; sample_boot, cdac9 and bp_drv schematic, with estimated wire loads. The
noise figures are estimates from .noise. No figure is from the model, which is not built. The
status words are signoff's: it says "on the schematic" of this configuration as a whole, since
only cmp_core has a layout; the comparator's rows are on its extracted netlist.

The specification's rows, one line a run (a dash where the row is not stated at that corner):

| run | codes, LSB | kickback, mV | noise at 0.5 / 0.05 V, mV rms, estimate | offset shift, mV | hold droop, mV | power, uW | SNDR, dB |
|---|---|---|---|---|---|---|---|
| spec | <= 2 | <= 0.5 | <= 0.7 | <= 1 | <= 1 | <= 10 (stretch 6) | >= 56 |
| typ | 1 | 0.010 | 0.294 / 0.291 | 0.061 | - | not measured (tool; about 2.8, estimate: Power) | not built |
| slow_cold | 1 | 0.007 | 0.228 / 0.231 | 0.099 | - | - | not built |
| fast_hot | 1 | 0.010 | 0.384 / 0.378 | 0.069 | 0.56 / 0.66 | - | not built |
| mismatch | 1 (cal_codes, 5 samples a corner) | - | - | 0.099 (10 samples a corner) | - | - | - |

Codes are from adc_dc (nominal devices) and, on the mismatch line, from adc_cal; offset shift is
the worst mismatch sample at each corner. Hold droop at mid-scale / the worse full scale.

The project's own rows (the worst over the runs named in signoff/sar10.toml):

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| sampler_stress | at most 1.32 | 1.342 | V | fast_hot | missed on the schematic |
| sampler_gain_cp | at least -0.045, at most 0.045 | -0.008834 | % | slow_cold | met on the schematic |
| sampler_injection | at most 0.2 | 0.02993 | LSB | slow_cold | met on the schematic |
| sampler_settle | at most 0.1 | 0.01075 | LSB | fast_hot | met on the schematic |
| sampler_hd3 | at most -70 | -74.33 | dBc | fast_hot | met on the schematic |
| sampler_power | at most 0.3 | 0.01617 | uW | typ | met on the schematic |
| drv_settle | at most 0.1 | 0.05386 | LSB | fast_hot vid=0.998 | met on the schematic |
| first_decision_delay | at least 350 | 384.7 | ns | slow_cold | met on the schematic |
| cal_codes | at most 2 | 1 | LSB | typ sample 1 | met on the schematic |
| cal_residual | at most 1 | 1 | LSB | typ sample 1 | met on the schematic |
| eq_residual | at most 0.05 | 0.001747 | LSB | fast_hot sample 3 | met on the schematic |
| eq_injection | at most 0.05 | 0.008219 | LSB | typ sample 2 | met on the schematic |
| cmp_noise_low | at most 0.7 | 0.3838 | mV rms | fast_hot vcm=0.003 | met |
| offset_repeat | at most 0.0078125 | 0 | mV | typ sample 1 | met on the schematic |
| cmp_decision_high | at most 100 | 63.48 | ns | slow_cold | met on the schematic |
| cmp_decision_low | at most 100 | 36.55 | ns | slow_cold | met on the schematic |
| cmp_pair_margin_high | at least 0 | 637.6 | mV | slow_cold | met on the schematic |
| cmp_pair_margin_low | at least 0 | 172.2 | mV | slow_cold | met on the schematic |
| cmp_tail_vds_high | at least 100 | 135.1 | mV | slow_cold | met on the schematic |
| cmp_tail_vds_low | at least 100 | 545.6 | mV | slow_cold | met on the schematic |
| cmp_energy | at most 400 | 238.8 | fJ | typ | met on the schematic |
| cosim_vectors | at most 0 | 0 |  | typ | met |
| logic_tran | at most 0 |  |  |  | not measured |
| trk_after_reset | at least 1 |  | cycles |  | not measured |
| trk_fall_edge | at least 0, at most 5 |  | ns |  | not measured |
| cmp_clk_first | at least 375, at most 395 |  | ns |  | not measured |

Open, each with its reason in signoff/pending: sampler_stress (1.342 V at fast_hot against
1.32 V, five recorded attempts in doc/notes/sample_boot-stress.md), power and the four rows of the
logic on transistors (tool: the bench stops in ngspice), and the rows of the parts not built (the
model: sndr, model_agreement; the logic's bench, reset test and flow).

## Verification

What CI runs (`bash .ci/run`: `make`, then `make check`), its CPU time from the run folders of the
run above (each ngspice run is one thread), and each bench's budget a run (signoff's `minutes`,
30 where none is set):

| configuration | part | bench | runs | CPU, min | longest run, min | budget a run, min |
|---|---|---|---|---|---|---|
| sar10 | spec | adc_cal | 15 | 108.6 | 7.6 | 12 |
| sar10 | spec | cmp_offset | 30 | 92.4 | 4.5 | 6 |
| sar10 | spec | adc_dc | 3 | 46.8 | 16.0 | 60 |
| sar10 | spec | samp_settle | 3 | 18.0 | 6.1 | 30 |
| sar10 | spec | power | 1 | 14.9 | 14.9 | 75 |
| sar10 | spec | samp_gain | 3 | 7.3 | 2.6 | 30 |
| sar10 | spec | hold_droop | 5 | 7.1 | 1.6 | 30 |
| sar10 | spec | cmp_margin | 2 | 7.0 | 3.5 | 30 |
| sar10 | faults | bp_drv_msb_default_width | 3 | 3.2 | 1.1 | 30 |
| sar10 | spec | cmp_noise | 9 | 2.9 | 0.3 | 30 |
| sar10 | spec | samp_stress | 2 | 2.7 | 1.3 | 30 |
| sar10 | spec | cosim_check | 1 | 2.0 | 2.0 | 3 |
| cmp_core | spec | cmp_noise | 6 | 1.4 | 0.3 | 30 |
| sar10 | spec | cmp_kickback | 3 | 0.7 | 0.2 | 30 |
| all | | | | 315 | | |

In all 315 CPU minutes by the run folders (311 user minutes for the whole of `.ci/run` by
/usr/bin/time, build included) and 42.1 minutes of wall time on the machine's 8 cores: over the
aim of 240 CPU minutes and 30 minutes, before the model's characterisation is added (R3-4, open).
The two largest are adc_cal (15 runs: the calibration at three corners, five samples each) and
cmp_offset (the locked offset_shift row's 30 samples). power stops at its clock edge in 15
minutes of its 75; a run that ends would take about 70.

## Benches

Each is a plain ngspice deck in benches/; signoff supplies the models, corner, {vdd}, {vref} and
the cells. Sources reach the circuit through 1 kohm with 2 pF at each pin, supplies ramp from 0,
and the reference comes through 10 ohm.

| bench | what it runs | what it prints |
|---|---|---|
| adc_dc | sar10_afe on transistors, sar_logic in d_cosim; reset, the calibration, then eight DC levels | code_first, code0..code7, code_err_lsb; trk_to_cmpclk_ns (DR11); afe_vdd_uw, afe_vref_uw (front end with its glue; the logic in d_cosim draws nothing) |
| adc_cal | as adc_dc, with +447.5 LSB live from power-up through the calibration, then +447.5, -447.5 and +0.5 LSB | the codes, code_err_lsb, ofs_err_lsb (code error at +0.5 LSB); eq_start_lsb, eq_res_lsb, eq_inj_lsb: the plates' difference when the equaliser closes, just before it opens, and 200 ns after it opens |
| power | sar10 whole, the logic as kit cells; clock and reset from kit buffers; one conversion after CAL_A and CAL_B | total_uw, vdd_uw, vref_uw over that conversion; every logic output 0.4 and 0.9 of a period after each rising edge against the run's own decisions, and every control edge counted (logic_errors); trk_wait_cycles, trk_fall_ns, cmp_first_ns. Figures only from a run that ends |
| cosim_check | sar_logic in d_cosim with fixed decisions, two reset sequences with their calibration | every output bit 0.4 and 0.9 of a period after each rising edge against the expected sequence (cosim_errors; DR1, R3-1) |
| samp_stress | both samplers on their cdac9, cmp_core in reset on the plates; three track/hold cycles with each input at 1.1 V or 0 V, jumping to the other end in hold | vmax_v: the largest voltage between any two of the four terminals of any lv MOS of sample_boot over the run |
| samp_gain | sar10_afe; samples +447.5, 0, -447.5 LSB, and after each end sample the DAC takes its ideal code's whole pattern | cp_gain_pct = 1 - 512 dVdiff / (447 dVb), signed, the side of larger magnitude; inj_lsb, the input-dependent error of the held sample |
| samp_settle | both samplers; a 0 V to full-scale step between two track phases; then 32 conversions of a coherent tone at 15/32 fs, -0.5 dBFS | settle_lsb (top plate against its source as TRK falls); hd3_dbc from a 32-point DFT of the held samples (third harmonic folded to bin 13 against bin 15); samp_uw, the samplers' own supply over the tone record |
| hold_droop | sar10_afe, the equaliser open; the bench plays the logic, one bit a cycle, through the input's own code | droop_mv over one conversion at {vid}; settle_lsb of each driver step |
| cmp_kickback | top plates sampled through kit transmission gates, then floating on two cdac9 with their drivers; a first decision while tracking, the measured one 385 ns after sampling, 0.5 V common mode, 1 mV in | kick_mv: the peak of the top plates' differential excursion over the evaluation half-cycle, against its value 5 ns before CMPCLK |
| cmp_offset | as cmp_kickback; a 12-step search by alterparam and reset at 0.5 V and 0.05 V common mode, the last step repeated (DR2) | offset_mv at each, shift_mv, repeat_mv |
| cmp_margin | as cmp_kickback; one decision on 0.25 LSB at 0.5 V, then at 0 V common mode | decision_*_ns (CMPCLK to the losing output at VDD/2; a wrong decision prints no figure); tail_vds_*_mv (VDD - V(SRC)); pair_margin_*_mv, \|Vds\| - \|Vdsat\| of the input pair at mid-integration, read on monitor copies of the devices whose terminals follow the core's nodes through controlled sources (the extracted core's devices have no stable names); energy_fj a decision from the cell's VDD pin |
| cmp_noise | an estimate (R2-2): a transient at {vcm} gives t_int (CMPCLK to the hand-over at 0.9 VDD on stage 2's nodes), A1 and the drains' operating points; .noise of stage 1 at mid-integration, sinc^2 over t_int; .noise of stage 2 at the hand-over, sinc^2 over its own window, divided by A1; the drains' sampled reset noise 2kT/C_D, divided by A1 | noise_mv, the root sum of squares, input-referred |

## What is not done

The real-number model and what hangs on it (SNDR, DNL, the model's agreement, the fault that must
move a model figure), the logic's Icarus bench and reset test, its OpenROAD flow and slack rows, the
planted fault in the logic, and layout of every block but cmp_core. signoff/pending lists each, with
the rows not met.
