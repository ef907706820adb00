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
| cmp_core | xschem; drawn in Magic (layout/cmp_core.tcl, doc/cmp_core_layout.png), 498 um2 | PMOS-input double-tail: the first stage's drains rise together and hand over to a second-stage latch; pair 4/0.5 um with its n-well on VDD (the plan had it on the source; the body effect gives the headroom at a low common mode, doc/notes/cmp_core-fast-handover.md); tail shut-off once decided. Layout: the pair as a 2 x 2 cross with a dummy at each row end, the second stage mirrored about the pair's axis |
| sar10_afe | SPICE | the blocks above, kit buffers on the logic's controls, NAND SR latch on the comparator, and the top-plate equaliser for the calibration: four lv NMOS of 0.3/0.13 um in series, closed only at the end of the calibration's first conversion, when both plates are near 0 V (doc/notes/sar10_afe-equaliser-leak.md) |
| sar_logic | SystemVerilog | 39 flops, synthesised onto 157 sg13g2 cells by `make logic` |

## Offset calibration

After each reset the logic converts twice before its first EOC. CAL_A converts the live input
and, in its c12, the equaliser joins the two top plates, which the converged SAR has left near
0 V. CAL_B keeps the samplers open; its bottom plates return to VREF, which puts back on the
plates the difference that CAL_A's DAC pattern stands for, and it converts that. The comparator
adds its offset in both, so CAL_B's code less CAL_A's code with its LSB set is floor(offset /
LSB); the logic holds it (-16..15) and subtracts it from every later code. What is left is 0 to
1 LSB, by the floor. No zero input is needed.

## Code-accuracy budget at +-447.5 LSB (the codes row: 2 LSB; levels are mid-code, so 2.5 LSB of analog error)

| term | budget | measured (run, schematic) |
|---|---|---|
| gain error left after the dummy, over corners | 0.2 LSB (0.045 %) | -0.0012 / -0.0060 / +0.0060 % at typ / slow_cold / fast_hot, 0.03 LSB at most (samp_gain) |
| input-dependent channel charge | 0.2 LSB | 0.018 / 0.030 / 0.027 LSB (samp_gain) |
| comparator offset left after the calibration | 1.0 LSB | 0 to 1 LSB by the floor; code at +0.5 LSB 512 or 513 in every sample (adc_cal, below) |
| equaliser: difference left, and its opening step | part of the above | at most 0.001 and 0.008 LSB over three corners and five samples (adc_cal, below) |
| systematic offset, DAC settling, droop | 0.7 LSB | driver settling 0.054 LSB and droop 0.56 to 0.66 mV over a whole conversion at fast_hot (hold_droop) |

## Codes after the calibration (schematic)

adc_dc, nominal devices, `signoff sim signoff/sar10.toml adc_dc --corner C`: the first conversion
after reset and calibration (+447.5 LSB, ideal 959), then the eight levels (ideal 64 192 320 448
575 703 831 959):

| corner | code_first | code0..code7 | code_err_lsb | CPU |
|---|---|---|---|---|
| typ | 960 | 65 193 321 449 576 704 832 960 | 1 | 13.0 min |
| slow_cold | 960 | 65 193 321 449 576 704 832 960 | 1 | 14.5 min |
| fast_hot | 960 | 65 193 321 449 576 704 832 960 | 1 | 14.3 min |

Every code reads one high, the ends no more than the middle: the gain error is gone, and what is
left is the floor's residual offset, which the nominal comparator (a hair below zero) puts just
under 1 LSB.

adc_cal, `signoff sim signoff/sar10.toml adc_cal --corner C --samples N`: +447.5 LSB from
power-up through the calibration, then +447.5, -447.5 and +0.5 LSB (ideal 959, 64, 512). cal_a
is the calibration's first code, uncorrected: the input is live through it (R3-1).

| corner, sample | cal_a | +447.5 | -447.5 | +0.5 | code_err_lsb | ofs_err_lsb | eq_start_lsb | eq_res_lsb | eq_inj_lsb |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold, nominal | 959 | 960 | 65 | 513 | 1 | 1 | 0.450 | 0.00018 | 0.00001 |
| slow_cold, 1 | 959 | 960 | 65 | 513 | 1 | 1 | 0.466 | 0.00017 | 0.0020 |
| slow_cold, 2 | 959 | 960 | 65 | 513 | 1 | 1 | 0.482 | 0.00017 | 0.0030 |
| slow_cold, 3 | 960 | 959 | 65 | 512 | 1 | 0 | -1.524 | 0.00060 | 0.0056 |
| slow_cold, 4 | 960 | 959 | 64 | 512 | 0 | 0 | -1.542 | 0.00056 | 0.0013 |
| slow_cold, 5 | 959 | 960 | 65 | 513 | 1 | 1 | 0.468 | 0.00016 | 0.0016 |
| typ, 1 | 959 | 959 | 64 | 512 | 0 | 0 | 0.494 | 0.00001 | 0.0028 |
| typ, 2 | 959 | 960 | 65 | 513 | 1 | 1 | 0.510 | 0.00001 | 0.0044 |
| typ, 3 | 960 | 959 | 64 | 513 | 1 | 1 | -1.495 | 0.00001 | 0.0082 |
| typ, 4 | 960 | 959 | 64 | 512 | 0 | 0 | -1.508 | 0.00002 | 0.0022 |
| typ, 5 | 959 | 960 | 65 | 513 | 1 | 1 | 0.494 | 0.00001 | 0.0023 |
| fast_hot, 1 | 959 | 959 | 64 | 513 | 1 | 1 | 0.433 | 0.00097 | 0.0060 |
| fast_hot, 2 | 959 | 960 | 65 | 513 | 1 | 1 | 0.460 | 0.00078 | 0.0022 |
| fast_hot, 3 | 961 | 960 | 65 | 513 | 1 | 1 | -1.353 | 0.00042 | 0.0080 |
| fast_hot, 4 | 960 | 960 | 65 | 513 | 1 | 1 | -1.447 | 0.00046 | 0.0040 |
| fast_hot, 5 | 958 | 959 | 65 | 513 | 1 | 1 | 0.345 | 0.00045 | 0.0012 |

eq_start_lsb is the plates' difference when the equaliser closes (CAL_A's residue), eq_res_lsb
what is left when it opens, eq_inj_lsb the step that its opening leaves 200 ns later. Fixed seeds
1 to 5 at each corner, as in `signoff run`. A run costs 5.4 (slow_cold, typ) to 6.0 (fast_hot) CPU
minutes on an idle machine and up to 7.5 on a loaded one; its budget is 12 minutes.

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

## Results

The specification's rows and the project's own, from the sign-off run named below the table.

RESULTS_TABLE

## What is not done

signoff/pending lists every row not met and every part not built: the model (so SNDR, DNL and the
model's agreement have no figure yet), the logic's Icarus bench, reset test and OpenROAD flow, the
offset trim, and two of the four planted faults.
cmp_core layout (so kickback and offset shift are schematic figures, not extracted), and three of
the four planted faults. The dummy of cdac9 is sized on the schematic's estimate of the
comparator's input wiring; once the comparator is drawn it takes one more trim
(doc/notes/cdac9-gain-dummy.md).
