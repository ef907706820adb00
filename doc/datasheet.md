# sar10: 10-bit, 100 kS/s SAR ADC macro, IHP SG13G2

Fully differential 10-bit successive-approximation ADC, 100 kS/s from a 1.3 MHz clock, sg13_lv
devices only, 1.2 V. Targets: 56 dB SNDR (model, worst corner) from under 10 uW (transistors, typ,
logic and reference charge included). Top-plate bootstrapped sampling onto a binary cap_cmim DAC
with monotonic set-down switching; inverter bottom-plate drivers on the 1.0 V reference; a
PMOS-input double-tail dynamic comparator with a small input pair, so that the charge it kicks
back onto the floating top plates stays small even when a full-scale input steers the pair wholly
to one side; a code-domain offset calibration after each reset, which takes the small pair's offset. Every figure below says whether it is from the model, the schematic or an
extracted layout, and names its run.

Terms. "Schematic": the xschem leaves netlisted by `make`, with the kit's models at the named
corner and estimated wire loads, simulated by ngspice under signoff. "Extracted": Magic's
extraction of a drawn layout with its wiring capacitance: cmp_core (held to its schematic by LVS
under signoff/cmp_core.toml) and the kit's standard cells, in every bench of `signoff run`.
"Model": the real-number SystemVerilog model in Icarus, with parameters from block simulations at
the same corner (section The model).

## Features

| feature | value |
|---|---|
| resolution, rate | 10 bit, 100 kS/s, 13 clock cycles a conversion at 1.3 MHz |
| input | fully differential, 2.0 Vpp full scale, 0.5 V common mode, sampled on the DAC's top plates |
| sampler | bootstrapped NMOS switch in an isolated p-well, cross-coupled dummy from the other input |
| DAC | binary, 511 identical cap_cmim units of 27.1 fF a side, monotonic set-down switching, reduced dummy that cancels the top-plate gain error |
| drivers | inverters supplied from VREF, sized with their bit |
| comparator | PMOS-input double-tail, dynamic; tail shut-off once decided; works from 0.5 V common mode down to a few mV |
| calibration | comparator offset measured after each reset (two conversions, 26 cycles), subtracted in the code domain; range -16 to +15 LSB |
| logic | sar_logic.sv, synthesised onto the kit's cells: 46 flops, 291 cells; each register group clocked only on the edges where it loads; 0.870 uW from VDDD at typ (power, transistors) |
| bias | no static bias current: dynamic comparator, clocked bootstrap, external reference |
| supply, temperature | 1.2 V (1.08 to 1.32 V), -40 to 125 C |

## Block diagram

```
 VIP ------[sample_boot]--TOPP--+--[cdac9 P]--BP[8:0]--[bp_drv P]--+
                                |                                  |    VREF (1.0 V)
                                +--INP                             DP[8:0]
                         [EQ]   |  [cmp_core]--OUTP,OUTN--[SR]--CMPP,CMPN--+
                                +--INN        (double-tail)                |
                                |                                  DN[8:0] |
 VIN ------[sample_boot]--TOPN--+--[cdac9 N]--BN[8:0]--[bp_drv N]--+       |
                                                                           v
                      CLK, RST_N --> [sar_logic: SAR, calibration] --> TRK, EQ, CMPCLK, DP, DN
                                                                   --> D[9:0], EOC
```

DP[k] = 1 moves the P side's bit-k bottom plate from VREF to VSS. EQ: the calibration's equaliser
between the top plates. SR: NAND latch of kit cells on the comparator's outputs.

### Blocks

| block | form | what sets it |
|---|---|---|
| sample_boot | xschem | bootstrapped NMOS switch, two 0.6/0.13 um devices in series in an isolated p-well that follows the input in track (no body effect), cross-coupled dummy stack from the other input; at fast_hot the off-current of a minimum-length stack is less than that of a long device (doc/notes/sample_boot-switch-length.md) |
| cdac9 | xschem | 511 identical cap_cmim units of 4.2 x 4.2 um a side (27.1 fF, 13.9 pF), each its own instance, and a dummy of 2.635 x 2.635 um (10.84 fF) on VREF: dummy plus the top plate's parasitics make one unit, so the DAC's steps are not attenuated against the sample (doc/notes/cdac9-gain-dummy.md) |
| bp_drv | xschem | nine inverters on VREF, sized with their bit (bit 8: NMOS 2 um, PMOS 4 um) |
| cmp_core | xschem; drawn in Magic (layout/cmp_core.tcl, doc/cmp_core_layout.png), 498 um2 (cmp_core.area_um2, `signoff run signoff/cmp_core.toml`) | PMOS-input double-tail: the first stage's drains rise and hand over to a second-stage latch. At a small input they rise together and what reaches the plates is common mode; at a large one the pair is wholly steered and its conducting device takes its channel charge from its own plate, so the pair is small: 2.8/0.35 um, ng 2 (1 um2 a side, the offset left to the calibration), its n-well on VDD (the plan had it on the source; the body effect gives the headroom at a low common mode, doc/notes/cmp_core-fast-handover.md). Tail VDD - MS - MT - SRC: the shut-off switch MS, opened once decided, on the VDD side of the clocked tail MT, so that its gate edge stays off SRC (doc/notes/cmp_core-kickback-full-scale.md). Layout: the pair as a 2 x 2 cross with a dummy at each row end, the second stage mirrored about the pair's axis |
| sar10_afe | SPICE | the blocks above, kit buffers on the logic's controls, NAND SR latch on the comparator, 2.4 pF of cap_cmim on VREF beside the drivers, and the top-plate equaliser for the calibration: four lv NMOS of 0.3/0.13 um in series, closed only at the end of the calibration's first conversion, when both plates are near 0 V (doc/notes/sar10_afe-equaliser-leak.md) |
| sar_logic | SystemVerilog | 46 flops (sg13g2_dfrbpq_1), each group behind its own gate on CLK (18 nand2_1, one and2_1, one or2_1; rtl/sar_cg.sv), none clocked every cycle; 291 sg13g2 cells, 2850 devices, 4460 um2 of cell area, by `make logic` (Yosys, typ library); each control to the front end comes from one flop through one gate (doc/notes/sar_logic-dn-glitch.md, sar_logic-clock-gating.md) |
| sar10 | SPICE | sar10_afe and sar_logic with kit buffers on CLK and RST_N and sg13g2_buf_2 on each output; the logic's side of the output buffers is dq0..dq9 and eocq (doc/notes/sar10-output-buffers-shorted.md) |

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground: the front end (samplers, comparator, the glue of sar10_afe) |
| VDDD | supply | 1.2 V: the logic, its CLK and RST_N input buffers and the output buffers; tied to VDD outside, or kept apart to keep the logic's edges off the analog supply, by at most 0.1 V from VDD, each within 1.08 to 1.32 V: the front end's kit buffers on VDD take the logic's levels with no level shifter, and at 0.1 V apart they draw 2.7 nW more at typ and at most 0.47 uW more at fast_hot, their delays moving by under 0.1 ns (`make vddd`, doc/notes/vddd-bound.md; kit cells and cmp_core extracted, nominal devices; 0.2 V apart: 3.5 uW more at fast_hot) |
| VREF | supply | reference for the bottom-plate drivers: the DAC's full scale |
| VIP, VIN | in | differential input, sampled on the top plates |
| CLK | in | conversion clock |
| RST_N | in | asynchronous reset, active low; synchronised inside; TRK stays low through reset and at least one cycle after; each release starts the offset calibration (two conversions, 26 cycles, no EOC), with the input live |
| D0..D9 | out | code of the last conversion, taken at the falling edge of c11: settled half a period before EOC rises and held to the next conversion's c11. After each release of RST_N, D reads 0, then CAL_A's code (with bit 5 flipped where the calibration swapped bit 4) from CAL_A's c11 falling edge and CAL_B's code less the offset from CAL_B's, neither with EOC; read D at EOC only (section Offset calibration) |
| EOC | out | high for one cycle (c12) when D0..D9 take a new code |

## Operating conditions

| quantity | value |
|---|---|
| VDD | 1.2 V (1.08 to 1.32 V) |
| VREF | 1.0 V from outside through about 10 ohm; on-chip 2.4 pF of cap_cmim beside the drivers |
| temperature | -40 to 125 C |
| CLK | 1.3 MHz, 13 cycles a conversion: 100 kS/s |
| CLK duty cycle | 30 % to 54 % high. Low end: the tracking, 1.3 periods, settles the sampler to 0.042 LSB at slow_cold (row 0.1 LSB), and the 231 ns high half is 3.6 times the comparator's decision there (63.5 ns). High end: the first decision 354 ns after sampling (row first_decision_delay, 350 ns; 346 ns at 55 %). adc_dc at slow_cold reads the same codes at both ends as at 50 % (`make duty`, schematic with cmp_core extracted; doc/notes/clk-duty-cycle.md) |
| input | VIP, VIN 0 to 1.0 V each, 0.5 V common mode, 2.0 Vpp differential full scale; keep both at or above VSS |
| input charge | at a steady input, 0.34 pC a pin a conversion for each volt on the pin (0.175 pC and 17.5 nA on average at 0.5 V, 34 nA at 1.0 V, 100 kS/s; typ, `make charge`, doc/notes/charge-a-conversion.md, schematic): the samplers' bootstrap capacitor and well; the DAC's plates return to the input with the bottom plates at c0 and take no net charge. A moving input charges each pin's 13.9 pF by its change since the last sample (arithmetic, not run): up to 13.9 pC a sample for a full-scale step |
| code | D[9:0] = floor(Vid / LSB) + 512, LSB = 1.953 mV, after the offset calibration, with an offset error of 0 to +1 LSB left by the correction's floor (+0.36 LSB mean over adc_cal's 45 calibrations, section Codes after the calibration), which may change by one at each reset (section Codes after the calibration: an estimate of how often); the correction is clipped to 0..1023, so within the comparator's offset of either end the code saturates early: an offset whose floor is k LSB leaves k codes unreached at the top for k > 0, and -k at the bottom for k < 0 (the extracted core's 30 samples in cmp_offset, make check on a clean clone, 2026-12-22: -1.8 to +3.9 LSB, so at most 3 codes at the top and 2 at the bottom; in mV, section Offset calibration); a comparator that has not decided by CLK's fall leaves its previous decision in the NAND latch, which the logic takes again, and the conversion goes on from it (logic_tb, the RTL around the model in Icarus, make check on a clean clone, 2026-12-22: 200.5 LSB with c2 undecided reads 511, -200.5 LSB with c5..c7 undecided reads 271); only a tie, both comparator outputs falling, reads as 1 |

## Results

Every block as transistors, the logic synthesised onto the kit's cells. Run:
`make check` (`signoff run` on signoff/sar10.toml and on signoff/cmp_core.toml) on a clean
clone, 2026-12-22. Netlists: cmp_core extracted (Magic, with its wiring capacitance) in every
bench; the kit's cells extracted; sample_boot, cdac9 and bp_drv schematic, with estimated wire
loads. The noise figures are estimates from .noise. sndr, sndr_typ, dnl_stretch and
model_agreement are from the model (model_sndr, model_agree), its parameters from block
simulations of the same run at that corner and mismatch sample; the logic's rows from Icarus
(logic_tb, logic_reset) and the stock OpenROAD flow (logic_flow); power and the logic on
transistors from the power bench's whole-macro transient (section Power). The table is generated by doc/results.py from the run's values.csv; run it
again on a newer run's values.csv to replace it (`python doc/results.py VALUES.csv
signoff/sar10.toml RUN --write doc/datasheet.md`).

<!-- results: generated by doc/results.py from /tmp/ci21b_values.csv and signoff/sar10.toml; run: make check on a clean clone, 2026-12-22 -->

| row | limit | min | typ | max | worst at | mismatch spread | unit | source | met | run | figure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| codes_typ | <= 2 | 1 | 1 | 1 | typ | - | LSB | schematic | met | adc_dc, make check on a clean clone, 2026-12-22 | Largest code error on the eight DC levels, transistors, typical corner |
| codes | <= 2 | 1 | 1 | 1 | typ | - | LSB | schematic | met | adc_dc, make check on a clean clone, 2026-12-22 | Largest code error on the eight DC levels, transistors, every corner |
| kickback | <= 0.5 | 0.009427 | 0.01146 | 0.01187 | fast_hot | - | mV | schematic, cmp_core extracted | met | cmp_kickback, make check on a clean clone, 2026-12-22 | Differential kickback peak on the DAC top plate during a decision at 0.5 V common mode, extracted comparator core |
| cmp_noise | <= 0.7 | 0.2487 | 0.3205 (vcm=0.5) | 0.4131 | fast_hot vcm=0.5 | - | mV rms | extracted | met | cmp_noise, make check on a clean clone, 2026-12-22 | Comparator input-referred noise at 0.5 V and 0.05 V common mode, an estimate from .noise |
| offset_shift | <= 1 | 0.000754 | 0.02431 | 0.1714 | slow_cold sample 8 | 0.000754..0.1714 (30 samples) | mV | schematic, cmp_core extracted | met | cmp_offset, make check on a clean clone, 2026-12-22 | Comparator offset shift between 0.5 V and 0.05 V common mode, no trim, every mismatch sample, extracted comparator core |
| hold_droop | <= 1 | 0.5592 | - | 0.6571 | fast_hot vid=-0.998 | - | mV | schematic | met | hold_droop, make check on a clean clone, 2026-12-22 | Differential hold droop over one conversion, at mid-scale and both full-scale inputs |
| power | <= 10 | 2.015 | 2.015 | 2.015 | typ | - | uW | schematic | met | power, make check on a clean clone, 2026-12-22 | Total supply power at 100 kS/s, with the logic and the charge drawn from the reference |
| power_stretch | <= 6 (stretch) | 2.015 | 2.015 | 2.015 | typ | - | uW | schematic | met (stretch) | power, make check on a clean clone, 2026-12-22 | Total supply power at 100 kS/s, stretch goal |
| sndr | >= 56 | 59.28 | 60.26 | 60.71 | fast_hot sample 4 | 59.28..60.71 (15 samples) | dB | model | met | model_sndr, make check on a clean clone, 2026-12-22 | SNDR for a near-Nyquist input at -0.5 dBFS, model, worst corner and mismatch sample |
| dnl_stretch | <= 0.5 (stretch) | 0.1751 | 0.2251 | 0.3499 | fast_hot sample 2 | 0.1751..0.3499 (15 samples) | LSB | model | met (stretch) | model_sndr, make check on a clean clone, 2026-12-22 | Largest \|DNL\| from the model, worst corner and mismatch sample, stretch goal |
| model_agreement | <= 1 | 0 | 0 | 0 | typ | - | LSB | model | met | model_agree, make check on a clean clone, 2026-12-22 | Largest code difference between model and transistors on the eight DC levels |
| logic_bench | <= 0 | 0 | 0 | 0 | typ | - | - | RTL (Icarus) | met | logic_tb, make check on a clean clone, 2026-12-22 | Failed checks of the self-checking logic bench |
| logic_reset | <= 0 | 0 | 0 | 0 | typ | - | - | RTL (Icarus) | met | logic_reset, make check on a clean clone, 2026-12-22 | Outputs unknown after reset in Icarus |
| logic_route | <= 0 | 0 | 0 | 0 | typ | - | - | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | Violations left after detailed routing |
| logic_setup_slow | >= 0 | 232.5 | 232.5 | 232.5 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | Worst setup slack at the slow library, 5% derate |
| logic_hold_slow | >= 0 | 0.4901 | 0.4901 | 0.4901 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | Worst hold slack at the slow library, 5% derate |
| logic_setup_fast | >= 0 | 233.7 | 233.7 | 233.7 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | Worst setup slack at the fast library, 5% derate |
| logic_hold_fast | >= 0 | 0.2035 | 0.2035 | 0.2035 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | Worst hold slack at the fast library, 5% derate |
| sampler_stress | <= 1.32 | 1.308 | - | 1.342 | fast_hot | - | V | schematic | missed at fast_hot | samp_stress, make check on a clean clone, 2026-12-22 | Largest voltage between any two terminals of any lv device of sample_boot, inputs 0 to 1.1 V |
| sampler_gain_cp | -0.045 to 0.045 | -0.00665 | -0.00236 | 0.005034 | slow_cold | - | % | schematic | met | samp_gain, make check on a clean clone, 2026-12-22 | Gain error of the DAC's steps against the sample, from the top-plate parasitics (switch, dummy switch, equaliser, comparator, wiring) less cdac9's reduced dummy, along the +-447.5 LSB codes' own path, signed (R3-2: 0.2 LSB at 447.5 LSB) |
| sampler_injection | <= 0.2 | 0.01769 | 0.01769 | 0.02994 | slow_cold | - | LSB | schematic | met | samp_gain, make check on a clean clone, 2026-12-22 | Input-dependent error of the held sample at +-447.5 LSB against mid-scale (DR9) |
| sampler_settle | <= 0.1 | 0.000512 | 0.000512 | 0.01075 | fast_hot | - | LSB | schematic | met | samp_settle, make check on a clean clone, 2026-12-22 | Top plate against its source at the end of tracking after a 0 V to full-scale step |
| sampler_hd3 | <= -70 | -95.86 | -95.86 | -74.33 | fast_hot | - | dBc | schematic | met | samp_settle, make check on a clean clone, 2026-12-22 | Third harmonic of the held samples of a 46.9 kHz tone at -0.5 dBFS, 32-point DFT |
| sampler_power | <= 0.3 | 0.01617 | 0.01617 | 0.01617 | typ | - | uW | schematic | met | samp_settle, make check on a clean clone, 2026-12-22 | Power of the two samplers at 100 kS/s |
| drv_settle | <= 0.1 | 0.0006656 | 0.0006656 | 0.05356 | fast_hot vid=0.998 | - | LSB | schematic | met | hold_droop, make check on a clean clone, 2026-12-22 | Worst top-plate settling error 100 ns after each of the nine bottom-plate driver steps of a full-scale conversion |
| first_decision_delay | >= 350 | 384.7 | 384.7 | 384.8 | slow_cold | - | ns | schematic | met | adc_dc, make check on a clean clone, 2026-12-22 | From the end of sampling (TRK's fall) to the first comparator clock, at the front end's buffered nets: the first decision never rides the sampling edge (DR11; half a cycle is 385 ns) |
| cal_codes | <= 2 | 0 | 0 | 1 | typ sample 4 | 0..1 (15 samples) | LSB | schematic | met | adc_cal, make check on a clean clone, 2026-12-22 | Largest code error at +447.5, -447.5 and +0.5 LSB after the calibration with +512 LSB held through it from power-up, each mismatch sample (R3-1, R3-2) |
| cal_residual | <= 1 | 0 | 0 | 1 | typ sample 4 | 0..1 (15 samples) | LSB | schematic | met | adc_cal, make check on a clean clone, 2026-12-22 | Code error at +0.5 LSB (mid-code of 512) after the calibration with +512 LSB held through it: the comparator offset left, which the floor of the correction puts at 0 to 1 LSB, each mismatch sample |
| cal_ends | <= 1 | 0 | 0 | 1 | typ sample 4 | 0..1 (15 samples) | LSB | schematic | met | adc_cal, make check on a clean clone, 2026-12-22 | Largest code error at +0.5 LSB after each of three calibrations with the input held through it at +512 LSB, at -512 LSB and over range (VIP 1.1 V, VIN 0 V): the offset left, 0 to 1 LSB by the floor, each mismatch sample (R6-1) |
| eq_residual | <= 0.05 | 2.049e-05 | 2.558e-05 | 0.005333 | slow_cold sample 3 | 2.049e-05..0.005333 (15 samples) | LSB | schematic | met | adc_cal, make check on a clean clone, 2026-12-22 | Top plates' difference left when the equaliser opens at the end of the calibration's first conversion, the largest of the three calibrations (one of them after bit 4's swap near an end) |
| eq_injection | <= 0.05 | 0.0005783 | 0.002913 | 0.008652 | fast_hot sample 2 | 0.0005783..0.008652 (15 samples) | LSB | schematic | met | adc_cal, make check on a clean clone, 2026-12-22 | Differential step on the top plates as the equaliser opens, 200 ns later, the largest of the three calibrations: it adds to the offset that the calibration measures |
| kickback_range | <= 0.5 | 0.06584 | 0.2107 (vid=0.999) | 0.2664 | fast_hot vid=0.999 | - | mV | schematic, cmp_core extracted | met | cmp_kickback, make check on a clean clone, 2026-12-22 | Differential kickback peak on the DAC top plates during the first decision of a conversion (0.5 V common mode, every bottom plate on VREF), at full-scale and 0.1 V inputs of both signs: the kickback row over the input range that this decision sees, extracted comparator core |
| cmp_noise_low | <= 0.7 | 0.2532 | 0.3213 | 0.4136 | fast_hot vcm=0.003 | - | mV rms | extracted | met | cmp_noise, make check on a clean clone, 2026-12-22 | Comparator input-referred noise at 3 mV common mode, the last decisions of a conversion (DR8), an estimate from .noise |
| offset_repeat | <= 0.007812 | 0 | 0 | 0 | typ sample 1 | 0..0 (30 samples) | mV | schematic, cmp_core extracted | met | cmp_offset, make check on a clean clone, 2026-12-22 | Trip estimate of the offset search's repeated last step less the original: the mismatch sample is held across alterparam and reset (DR2); max = the search's resolution, 32 mV / 2^12 |
| cmp_decision_high | <= 100 | 63.64 | - | 63.64 | slow_cold | - | ns | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Comparator decision time for 0.25 LSB at 0.5 V common mode |
| cmp_decision_low | <= 100 | 34.71 | - | 34.71 | slow_cold | - | ns | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Comparator decision time for 0.25 LSB at 0 V common mode |
| cmp_pair_margin_high | >= 0 | 637.6 | - | 637.6 | slow_cold | - | mV | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Input pair \|Vds\| - \|Vdsat\| at mid-integration, 0.5 V common mode: the pair stays saturated while it integrates |
| cmp_pair_margin_low | >= 0 | 168.7 | - | 168.7 | slow_cold | - | mV | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Input pair \|Vds\| - \|Vdsat\| at mid-integration, 0 V common mode: the pair stays saturated while it integrates |
| cmp_tail_vds_high | >= 100 | 128.2 | - | 128.2 | slow_cold | - | mV | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Voltage left across the first-stage tail at mid-integration, 0.5 V common mode; the tail is a resistor in triode there by design, and must keep about 5 UT to pass its current |
| cmp_tail_vds_low | >= 100 | 535.8 | - | 535.8 | slow_cold | - | mV | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Voltage left across the first-stage tail at mid-integration, 0 V common mode |
| cmp_energy | <= 400 | 238.6 | 238.6 | 238.6 | typ | - | fJ | schematic, cmp_core extracted | met | cmp_margin, make check on a clean clone, 2026-12-22 | Comparator energy a decision from its VDD pin, one clock period, 0.25 LSB input |
| cosim_vectors | <= 0 | 0 | 0 | 0 | typ | - | - | extracted | met | cosim_check, make check on a clean clone, 2026-12-22 | Output bits of sar_cosim in d_cosim that differ from the conversion timing: two reset sequences with their calibration, the corrected code for a known offset and both clips, bridges in the vector order (DR1) |
| logic_tran | <= 0 | 0 | 0 | 0 | typ | - | - | schematic | met | power, make check on a clean clone, 2026-12-22 | Output bits of the synthesised logic, kit cells as transistors, that differ from the conversion timing and the run's own decisions, and control edges more or fewer than intended (DR13) |
| trk_after_reset | >= 1 | 1.999 | 1.999 | 1.999 | typ | - | cycles | schematic | met | power, make check on a clean clone, 2026-12-22 | Clock periods with trk low between the synchronised reset release and the first trk rise (DR7) |
| trk_fall_edge | 0 to 5 | 0.6113 | 0.6113 | 0.6113 | typ | - | ns | schematic | met | power, make check on a clean clone, 2026-12-22 | First trk fall after the falling clk edge of c1 at the logic's clock input: sampling ends at that edge (DR11) |
| cmp_clk_first | 375 to 395 | 384.3 | 384.3 | 384.3 | typ | - | ns | schematic | met | power, make check on a clean clone, 2026-12-22 | First cmp_clk rise after the first trk fall: half a clock period, 384.6 ns (DR11) |
| sndr_typ | >= 56 | 60.3 | 60.3 | 60.3 | typ | - | dB | model | met | model_sndr, make check on a clean clone, 2026-12-22 | SNDR for a near-Nyquist input at -0.5 dBFS, model, typical corner, nominal devices |
| model_hd3 | -3 to 3 | -0.008 | -0.007 | -0.006 | typ sample 1 | -0.008..-0.006 (15 samples) | dB | model | met | model_sndr, make check on a clean clone, 2026-12-22 | Held samples' third harmonic of samp_settle's tone (46.9 kHz, -0.5 dBFS, 32-point DFT), model (noise off) less transistors (char_samp, the characterisation's tone deck), each mismatch sample: the sampler's lag as the model holds it |
| reset_trk | <= 0 | 0 | 0 | 0 | typ | - | - | RTL (Icarus) | met | logic_reset, make check on a clean clone, 2026-12-22 | Clock edges and quarter periods at which TRK was high during reset or in the cycle after its release (DR7) |
| d_eoc_setup_slow | >= 0 | 382.3 | 382.3 | 382.3 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | D0..D9 settled before EOC rises, slow library, 5 % derate, routed (R6-2: D is taken at c11's falling edge, EOC rises at c12's rising edge) |
| d_eoc_setup_fast | >= 0 | 383.6 | 383.6 | 383.6 | typ | - | ns | flow (OpenROAD) | met | logic_flow, make check on a clean clone, 2026-12-22 | D0..D9 settled before EOC rises, fast library, 5 % derate, routed (R6-2) |

min and max are over every corner, sample and point of the row; typ is the typ corner's nominal figure, the median of its samples where the row has samples, or the worst of its points (named). met compares each figure with the limit; signoff's report is the verdict.
"schematic, CELL extracted": signoff's netlist column says schematic (leaves around the cell are schematics) for a row whose cell the configuration draws and extracts (cmp_core).

At each corner: least..greatest over the mismatch samples; the points of the row's at, in the order named:

| row | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| cmp_noise (vcm=0.5 / 0.05) | 0.3205 / 0.3183 | 0.2487 / 0.2505 | 0.4131 / 0.4072 | mV rms |
| offset_shift | 0.000754..0.09565 | 0.009361..0.1714 | 0.002106..0.07213 | mV |
| hold_droop (vid=-0.998 / 0 / 0.998) | - | - | 0.6571 / 0.5592 / 0.6562 | mV |
| sndr | 60.21..60.29 | 60.59..60.71 | 59.28..59.37 | dB |
| dnl_stretch | 0.2..0.2501 | 0.1751..0.2252 | 0.2751..0.3499 | LSB |
| drv_settle (vid=0.998) | 0.0006656 | 0.001485 | 0.05356 | LSB |
| cal_codes | 0..1 | 0..1 | 1..1 | LSB |
| cal_residual | 0..1 | 0..1 | 0..1 | LSB |
| cal_ends | 0..1 | 0..1 | 0..1 | LSB |
| eq_residual | 2.049e-05..3.605e-05 | 0.002128..0.005333 | 0.0003971..0.001087 | LSB |
| eq_injection | 0.001073..0.008279 | 0.0005783..0.005508 | 0.002875..0.008652 | LSB |
| kickback_range (vid=0.999 / -0.999 / 0.1 / -0.1) | 0.2107 / 0.2105 / 0.07292 / 0.07329 | 0.1603 / 0.1595 / 0.06584 / 0.06591 | 0.2664 / 0.2662 / 0.07246 / 0.07292 | mV |
| cmp_noise_low (vcm=0.003) | 0.3213 | 0.2532 | 0.4136 | mV rms |
| offset_repeat | 0..0 | 0..0 | 0..0 | mV |
| model_hd3 | -0.008..-0.007 | -0.006..-0.006 | -0.006..-0.006 | dB |

<!-- end results -->

codes is from adc_dc (nominal devices), cal_codes from adc_cal (five mismatch samples a corner);
offset_shift's max is the worst of 10 mismatch samples a corner; hold_droop is at mid-scale and
both full-scale inputs. kickback is the first decision of a conversion with 1 mV in, kickback_range
the same decision at +-0.999 and +-0.1 V; outside CI the same deck at 0.01 to 0.5 V of either sign
read less, growing with the input's magnitude, so full scale is the largest
(doc/notes/cmp_core-kickback-full-scale.md). signoff's status words for this configuration say "on the schematic" of
the configuration as a whole, since only cmp_core has a layout.

Open, with its reason in signoff/pending: sampler_stress (1.342 V at fast_hot against 1.32 V,
five recorded attempts in doc/notes/sample_boot-stress.md, three of them the record files that the
row's out_of_reach names). Every other row is met, power and the four rows of the logic on
transistors among them (the power bench's whole-macro run, section Power).

### Codes after the calibration

adc_dc, nominal devices, in the same run: the first conversion after reset and calibration
(+447.5 LSB, ideal 959), then the eight levels (ideal 64 192 320 448 575 703 831 959):

| corner | code_first | code0..code7 | code_err_lsb | run's time |
|---|---|---|---|---|
| typ | 960 | 65 193 321 449 576 704 832 960 | 1 | 6.1 min |
| slow_cold | 960 | 65 193 321 449 576 704 832 960 | 1 | 6.3 min |
| fast_hot | 960 | 65 193 321 449 576 704 832 960 | 1 | 5.9 min |

Every code reads one high, the ends no more than the middle: the gain error is gone, and what is
left is the floor's residual offset, which the nominal comparator puts just under 1 LSB (its
offset is +0.06 mV at typ by the model's characterisation; the model reads the same eight codes at
every corner, model_agree).

adc_cal, in the same run: three calibrations, each after a release of RST_N with the input held
through it: +512 LSB (full scale) from power-up, then +447.5, -447.5 and +0.5 LSB (ideal 959, 64,
512); -512 LSB, then +0.5 LSB; over range (VIP 1.1 V, VIN 0 V: +563 LSB at 0.55 V common mode),
then +0.5 LSB. cal_a is each calibration's first code as D shows it, uncorrected: CAL_A's code with
bit 5 flipped when its bits 9..5 are all equal (1023 to 1020 read as 991 to 988, 0 to 3 as 32 to
33; R6-1).

| corner, sample | cal_a | +447.5 | -447.5 | +0.5 | cal_a, -512 | +0.5 | cal_a, over range | +0.5 | code_err_lsb | ends_err_lsb | eq_res_lsb, each calibration | eq_inj_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold, 1 | 991 | 959 | 64 | 512 | 35 | 512 | 991 | 512 | 0 | 0 | 3.0e-04 / 3.1e-04 / 4.0e-03 | 0.0041 |
| slow_cold, 2 | 991 | 959 | 65 | 512 | 33 | 512 | 991 | 512 | 1 | 0 | 3.1e-04 / 3.0e-04 / 4.2e-03 | 0.0055 |
| slow_cold, 3 | 991 | 959 | 64 | 512 | 32 | 512 | 991 | 512 | 0 | 0 | 4.0e-04 / 4.0e-04 / 5.3e-03 | 0.0015 |
| slow_cold, 4 | 991 | 960 | 65 | 513 | 32 | 513 | 991 | 513 | 1 | 1 | 2.9e-04 / 2.9e-04 / 3.8e-03 | 0.0020 |
| slow_cold, 5 | 988 | 959 | 64 | 512 | 32 | 512 | 991 | 512 | 0 | 0 | 1.7e-04 / 1.6e-04 / 2.1e-03 | 0.0006 |
| typ, 1 | 991 | 959 | 64 | 512 | 35 | 512 | 991 | 512 | 0 | 0 | 1.6e-06 / 1.4e-05 / 2.4e-05 | 0.0060 |
| typ, 2 | 991 | 959 | 64 | 512 | 33 | 512 | 991 | 512 | 0 | 0 | 1.0e-06 / 1.4e-05 / 2.8e-05 | 0.0083 |
| typ, 3 | 991 | 959 | 64 | 512 | 32 | 512 | 991 | 512 | 0 | 0 | 1.7e-06 / 1.3e-05 / 3.6e-05 | 0.0021 |
| typ, 4 | 991 | 960 | 65 | 513 | 32 | 513 | 991 | 513 | 1 | 1 | 1.9e-06 / 1.2e-05 / 2.6e-05 | 0.0029 |
| typ, 5 | 988 | 959 | 64 | 512 | 32 | 512 | 991 | 512 | 0 | 0 | 1.2e-05 / 4.7e-06 / 2.0e-05 | 0.0011 |
| fast_hot, 1 | 991 | 959 | 64 | 513 | 35 | 513 | 991 | 513 | 1 | 1 | 4.7e-04 / 4.6e-04 / 3.9e-05 | 0.0070 |
| fast_hot, 2 | 991 | 960 | 65 | 513 | 33 | 512 | 991 | 512 | 1 | 1 | 7.8e-04 / 4.9e-04 / 2.3e-04 | 0.0087 |
| fast_hot, 3 | 991 | 959 | 64 | 513 | 32 | 513 | 991 | 513 | 1 | 1 | 1.1e-03 / 1.0e-03 / 2.8e-04 | 0.0029 |
| fast_hot, 4 | 991 | 959 | 65 | 513 | 32 | 513 | 991 | 513 | 1 | 1 | 4.0e-04 / 2.5e-04 / 2.2e-04 | 0.0039 |
| fast_hot, 5 | 988 | 959 | 65 | 512 | 32 | 512 | 991 | 512 | 1 | 0 | 7.9e-04 / 4.9e-05 / 4.0e-04 | 0.0039 |

eq_res_lsb is what is left on the plates when the equaliser opens after each calibration's CAL_A
(+512, -512, over range), eq_inj_lsb the largest step that its opening leaves 200 ns later. The
equaliser closes on 0.5 to 3.0 LSB after the calibrations at +512 and -512 LSB (both with bit 4's
swap) and on 52 LSB over range, where the input lies beyond the DAC's reach (eq_start*_lsb in the
logs). Fixed seeds 1 to 5 at each corner; a run took 5.2 to 6.0 minutes (the run folders), its budget is 25.

Offset error after the calibration (the code at +0.5 LSB less 512): +0.36 LSB mean, 0 to +1 LSB,
over the 45 calibrations above (three corners, five samples, three calibrations each); +0.40 LSB
mean after the first calibration alone. This is the floor of the code-domain correction: the
comparator's offset less floor(offset / LSB) is 0 to 1 LSB, so codes read 0 or 1 above
floor(Vid / LSB) + 512, and may change by one at each reset (each calibration measures the offset
anew). The nominal comparator, whose offset is a hair above zero (+0.06 mV at typ), reads one high
at every level (adc_dc above).

How often the estimate moves between resets, an estimate from the comparator's noise: CAL_B's
last decision compares the offset's fraction of an LSB with a whole-LSB threshold, so noise of
sigma at that decision (the plates near 0 V: row cmp_noise_low, 0.321 / 0.253 / 0.414 mV rms at
typ / slow_cold / fast_hot, an estimate from .noise) moves the estimate by one with probability
p = Q(d / sigma), d the offset's distance from the nearest threshold. Two resets differ with
probability 2 p (1 - p): 50 % for an offset on a threshold, under 1 % beyond 2.6 sigma (0.43 LSB at
typ). Over devices whose offset's fraction is uniform in the LSB, the mean is (2 / sqrt(pi))
sigma / LSB: 19 % at typ, 15 % at slow_cold, 24 % at fast_hot (a calculation on the cmp_noise_low
figures of the run above; no transistor run shows it, since ngspice's devices are silent in a
transient). The equaliser's kT/C on the 13.9 pF plates (about 24 uV rms differential) adds under
1 % to sigma.

### Code-accuracy budget at +-447.5 LSB (the codes row: 2 LSB; levels are mid-code, so 2.5 LSB of analog error)

Measured in the run of the Results section (`make check`): cmp_core extracted, the other leaves
schematic.

| term | budget | measured (bench) |
|---|---|---|
| gain error left after the dummy, over corners | 0.2 LSB (0.045 %) | -0.0024 / -0.0067 / +0.0050 % at typ / slow_cold / fast_hot, 0.03 LSB at most (samp_gain) |
| input-dependent channel charge | 0.2 LSB | 0.018 / 0.030 / 0.026 LSB (samp_gain) |
| comparator offset left after the calibration | 1.0 LSB | 0 to 1 LSB by the floor; code at +0.5 LSB 512 or 513 in every sample (adc_cal, below) |
| equaliser: difference left, and its opening step | part of the above | at most 0.0018 and 0.0082 LSB over three corners and five samples (adc_cal, below) |
| systematic offset, DAC settling, droop | 0.7 LSB | driver settling 0.054 LSB and droop 0.56 to 0.66 mV over a whole conversion at fast_hot (hold_droop) |

### cmp_core as drawn

The comparator's benches at typ, 1.2 V, 27 C, on the extracted core and on the schematic (with
its estimated wire loads). Runs: `signoff sim signoff/sar10.toml BENCH --corner typ`, with
`--schematic` for the schematic, 2026-12-22, before cdac9's dummy was retrimmed for the smaller
pair (2.8 fF on 13.9 pF plates; cmp_offset with two mismatch samples, and nominal for the
systematic offset).

| figure | extracted | schematic |
|---|---|---|
| kickback at 0.5 V, input 1 mV / +0.999 V / -0.999 V (cmp_kickback) | 0.0115 / 0.211 / 0.211 mV | 0.0084 / 0.264 mV / not measured: the first transient stopped at 451 ns (timestep too small at CMPCLK's buffer, during the supply ramp) |
| kickback at 0.5 V, the largest over +0.001 and +0.01 V and either sign of 0.03, 0.1, 0.3, 0.5 and 0.999 V, typ / slow_cold / fast_hot (cmp_kickback, `--at vid=...`) | 0.211 / 0.161 / 0.267 mV, each at full scale (doc/notes/cmp_core-kickback-full-scale.md) | - |
| noise at 0.5 / 0.05 / 0.003 V, an estimate from .noise (cmp_noise, stage 2 held in stage 1's .noise) | 0.320 / 0.318 / 0.321 mV rms | 0.363 / 0.359 / 0.362 mV rms |
| noise at 0.5 V, slow_cold / fast_hot (cmp_noise) | 0.249 / 0.413 mV rms | - |
| offset shift 0.5 V to 0.05 V, two samples (cmp_offset) | 0.007, 0.024 mV | 0.107, 0.001 mV |
| offset at 0.5 V, the same two samples (cmp_offset) | -0.85, -1.33 mV | +1.20, -4.46 mV |
| decision, 0.25 LSB at 0.5 / 0 V (cmp_margin) | 40.8 / 30.7 ns | 31.1 / 23.6 ns |
| pair margin at 0.5 / 0 V (cmp_margin) | 581 / 130 mV | 576 / 131 mV |
| tail Vds at 0.5 / 0 V (cmp_margin) | 290 / 705 mV | 290 / 705 mV |
| energy a decision (cmp_margin) | 239 fJ | 172 fJ |
| systematic offset at 0.5 / 0.05 V (cmp_offset, nominal) | +0.059 / +0.066 mV | +0.004 / +0.004 mV |

The extracted wiring (Magic's, `signoff extract signoff/cmp_core.toml`) is 6.6 fF on each latch
node and 7.3 fF on each first-stage drain, more than the schematic's estimates (2 and 3 fF): the
decision is 7 to 10 ns slower and takes 39 % more energy, and the longer integration averages
more of the noise. The extracted netlist's devices are not the schematic's (each pair finger is a
device of its own), so its two mismatch samples are other samples than the schematic's.

## Timing of a conversion (cycles c0..c12)

From rtl/sar_logic.sv; one character is a quarter of a clock period (192 ns), each cycle starting
at CLK's rising edge. `^` high, `_` low; on a bus, `=` holds, `X` changes.

```
        c0  c1  c2  c3  c4  c5  c6  c7  c8  c9  c10 c11 c12 c0
CLK     ^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__
TRK     ^^^^^^______________________________________________^^^^
CMPCLK  ________^^__^^__^^__^^__^^__^^__^^__^^__^^__^^__________
DP, DN  0000000000X===X===X===X===X===X===X===X===X=========X000
bit               8   7   6   5   4   3   2   1   0
EOC     ________________________________________________^^^^____
D[9:0]  ==============================================X=========
```

TRK rises at c0 and falls at the falling clock edge of c1 (1.15 us of tracking). CMPCLK is high in
the high half of c2..c11, first rising half a period (385 ns) after TRK falls; the logic takes each
decision at the falling edge and, for the first nine, sets that bit's bottom plate down on the
higher side (DP[k] or DN[k], k = 8 at c2 down to 0 at c10), so the DAC settles in the low half.
c11's decision is the code's LSB: the logic takes the code at c11's falling edge, with that
decision from the comparator's latch, and D0..D9 follow it, settled half a period before EOC rises
at c12 (logic_flow times it: d_eoc_setup_slow_ns, d_eoc_setup_fast_ns) and held until the next
conversion's c11. EOC is high for c12 alone. The drivers return to VREF when TRK rises (DP and DN
are held at 0 while TRK is high). In the calibration, EQ is high from CAL_A's c11 falling edge to
the end of its c12 (a period and a half), and CAL_B has no tracking (TRK stays low through its c0
and c1); neither raises EOC.

## Offset calibration

After each reset the logic converts twice before its first EOC. CAL_A converts the live input
and, from its c11's falling edge through its c12, the equaliser joins the two top plates, which
the converged SAR has left near 0 V (doc/notes/sar10_afe-equaliser-over-range.md: a period and a
half, so that the residue of an over-range input is nulled at slow_cold). CAL_B keeps the samplers open; its bottom plates return to VREF, which puts back on the
plates the difference that CAL_A's DAC pattern stands for, and it converts that. The comparator
adds its offset in both, so CAL_B's code less CAL_A's code with its LSB set is floor(offset /
LSB); the logic holds it (-16..15) and subtracts it from every later code. What is left is 0 to
1 LSB, by the floor. No zero input is needed.

Use: each release of RST_N calibrates; the first EOC comes 26 cycles after the usual first
conversion. What D shows meanwhile, in the power bench's whole run (`make check` on a clean clone,
2026-12-22; typ, transistors, the logic as kit cells; the input +500.5 LSB through the
calibration, -191.5 LSB after it; RST_N's release at 1.101 us), read on D's logic-side nets:

| from | cycles after the release | D | EOC |
|---|---|---|---|
| reset | - | 0 | low |
| CAL_A's c11 falling edge | 14.57 | 980: CAL_A's 1012 with bit 5 flipped (the swap) | low |
| CAL_B's c11 falling edge | 27.57 | 981: CAL_B's 980 less the offset, -1 | low |
| the first conversion's c11 falling edge | 40.57 | 321 | low |
| the first conversion's c12 | 41.07 | 321 | high |

Read D at EOC only: the calibration's codes reach D without it.

Temperature alone needs no new calibration: over -40 to 125 C the offset of five
samples of the extracted core moved by at most 0.70 mV, 0.36 LSB, inside the code-accuracy
budget's slack of 0.4 LSB (cmp_offset at typ, `--at temp=-40,27,125`, 2026-12-22;
doc/notes/sar_logic-offset-calibration.md). Nor does the supply: calibrated at 1.2 V, the offset
of the same five samples moved by at most 0.079 mV (0.041 LSB) at 1.08 V and at 1.32 V, at 0.5 V
and at 0.05 V common mode (cmp_offset at typ, `make supply-offset`, 2026-12-22, cmp_core
extracted; doc/notes/cmp_offset-supply.md). An input at or beyond full scale during the calibration is
allowed: a CAL_A code within 32 of either end (bits 9..5 all 1 or all 0) swaps bit 4's plates at
c11's falling edge, half a period before the equaliser closes, and stands as that code with bit 5
flipped, so that CAL_B's code stays within 16..1007 (R6-1; logic_tb holds +-512 and +-800 LSB
through the calibration with offsets of +-15.5 LSB). The correction covers -16 to +15 LSB of offset
(-31 to +29 mV); the extracted core's 30 samples span -3.5 to +7.6 mV at 0.5 V common mode
(cmp_offset in the run of the Results section).

## Area

Only cmp_core is drawn; the rest has no layout, and its figures are estimates from device and cell
sizes, not drawn areas.

| block | um2 | source |
|---|---|---|
| cmp_core | 498 | as drawn (cmp_core.area_um2, `signoff run signoff/cmp_core.toml`) |
| cdac9, two | about 18 040 | estimate: plates alone, 2 x (511 x 4.2 x 4.2 um + 2.635 x 2.635 um), no spacing or wiring |
| VREF decoupling, 2.4 pF cap_cmim | about 1 600 | estimate: plate at the kit's 1.5 fF/um2 area term, no spacing |
| sar_logic | 4 460 | estimate: cell area from `make logic` (Yosys, typ library), before placement |
| sample_boot, bp_drv, glue, SR latch | - | not estimated |
| macro | about 25 000 | estimate: the sum of the lines above, before spacing, placement and wiring |

## Plots

Drawn by `make plots` (doc/make_plots.py, doc/plots.py) from the run folders of `make check` on a
clean clone, 2026-12-22; each plot's footnote names its source and run.

![The model's spectrum at the lowest-SNDR run: fast_hot, mismatch sample 4, 59.3 dB](fft_model.png)

The model's spectrum at the run with the lowest SNDR (model_sndr, fast_hot, mismatch sample 4):
4096 points, bin 2039, -0.5 dBFS, no window; model.

![DNL and INL of the model at the run with the largest |DNL|](dnl_inl_model.png)

DNL and INL by code density at the run with the largest |DNL| (model_sndr, fast_hot, mismatch
sample 2), 40 conversions a code, comparator noise on; model. At 40 a code the record's own scatter
is about 0.1 to 0.2 LSB of the figure; `make model-long` (256 a code) gives the converter's
(doc/notes/model-long.md).

![Comparator offset and noise against common mode](cmp_vs_cm.png)

The comparator's trip point (linearised estimate) and input-referred noise (an estimate from
.noise, R2-2) at the five common modes that the model interpolates, three corners, nominal
devices: the characterisation in model_agree's runs; cmp_core extracted.

![cmp_core as drawn](cmp_core_layout.png)

cmp_core as drawn (layout/cmp_core.tcl, `make layout-png`).

## Power

Row power (10 uW, stretch 6 uW, typ, with the logic and the reference's charge): 2.015 uW, met.
Run: `make check` on a clean clone, 2026-12-22, bench power (benches/power.py with the deck
template benches/power.sp): sar10 whole at typ, 1.2 V, 27 C, the logic as its 291 kit cells in
transistors (46 flops, 2850 devices), sample_boot, cdac9 and bp_drv schematic, cmp_core
and the kit cells extracted; from a supply ramp through reset, CAL_A and CAL_B with the input at
+500.5 LSB (CAL_A 1012, within 32 of the top: bit 4's plates swap at its c11 falling edge and it
stands as 980, so that the swap's mux, bit 4's clock enable and code_q's bit-5 flip run as kit
cells) to one measured conversion (-191.5 LSB, code 320), the power taken over that conversion, a
quarter period before its c0 to the same phase 13 periods later. The transient ran in 9 ngspice
runs at reltol 1e-5 with trtol 70 (Newton ten times tighter than the configuration's 1e-4, which
accepted plate flops in their other state in c11 with this calibration; the truncation error's
tolerance as at 1e-4; doc/notes/sar10-power-c11-flip.md): two planned segments and 7 restarts
from the last accepted point where ngspice stopped (doc/notes/sar10-power-convergence.md,
sar10-power-restart.md), 35.5 minutes of CPU. With the comparator's former 2 um2 pair and cdac9's
former dummy the same bench read 2.011 uW (VDD 0.353, VDDD 0.867, VREF 0.790), and a second
whole run of that netlist, `signoff sim` outside CI at the same options, gave its figures to the
last digit; the present netlist was run once.

| part | supply | uW | what draws it |
|---|---|---|---|
| front end | VDD | 0.355 | comparator (239 fJ a decision, about 0.24 uW at ten a conversion: cmp_margin, row cmp_energy), the two samplers (0.016 uW: samp_settle, row sampler_power), the SR latch and the kit buffers on the logic's controls, leakage |
| reference | VREF | 0.790 | the bottom-plate drivers and the DAC's charge: 7.90 pJ at code 320; by code 4.89 to 8.35 pJ a conversion (codes 0 and 1023 to 511 and 512), about 7.19 pJ averaged over codes, the ideal monotonic figure plus 0.27 pJ at every code, mostly cdac9's bottom-plate wiring recharged at each c0 (typ, `make charge`, doc/notes/charge-a-conversion.md, schematic; 7.87 pJ at code 320 there) |
| logic | VDDD | 0.870 | sar_logic, its CLK and RST_N input buffers and the output buffers (no row; the aim for the logic was 1.0 uW) |
| total | | 2.015 | against 10 uW and the 6 uW stretch |

Not in the row: what the input pins deliver, 0.175 pC a pin a conversion at 0.5 V at a steady
input (Operating conditions, input charge), which the input's driver pays.

The same run checked the logic on transistors: 2624 checks of an output bit, 0.4 and 0.9 of a period after
each rising clock edge from the second after the ramp to the measured conversion's c12, against
the conversion timing and the run's own decisions, 0 wrong, CAL_A's swap included (codes CAL_A
1012 with bit 5 flipped, CAL_B 980, offset -1, RUN 320); every control's rising edges as intended
(logic_edge_errors 0); TRK low 2.0 cycles after the synchronised release, TRK's fall 0.61 ns after
CLK's falling edge in c1, the first CMPCLK 384.3 ns after it (rows logic_tran, trk_after_reset,
trk_fall_edge, cmp_clk_first).

Against the run of 2026-12-21 (`make check`: calibration at +300.5 LSB, CAL_B 813, reltol
1e-4): 2.052 uW (VDD 0.361, VDDD 0.905, VREF 0.786), 2.0 % more than the former pair's 2.011. The window is the first
conversion after the calibration, whose logic clears CAL_B's plate pattern at c0 and moves code_q
and D from CAL_B's code: the kit's typ Liberty prices the same two windows (flow/logic_power.sv
variants with the latch's codes 812, 813, 320 and 1012, 980, 320; OpenSTA) 0.036 uW apart from
VDDD, as the transistors' 0.038. The rest is the options: the same calibration at reltol 1e-5
with the default trtol read 2.020 uW (doc/notes/sar10-power-convergence.md, attempt 28).

The logic's share was 2.9 uW by the kit's typ Liberty before its clocks were gated (1.8 uW with
OpenSTA's double count of the flops' pin energy taken out), and 1.27 uW by the same estimate after
(1.02 uW without the double count; doc/notes/sar_logic-clock-gating.md); `make logic-power` on
the present netlist prints 1.29 uW (logic 1.10, buffers 0.19), the double count included; the
transistor run reads 0.870 uW. `make logic-power` runs the synthesised netlist on the kit's
Verilog models with CAL_A at 0x3F4, so that it too takes the swap, and fails unless the plates
stand for 0x3D4 when EQ closes and every EOC carries its code.

## The model

What it holds: sar10_model.sv, real-number SystemVerilog around the synthesisable sar_logic.sv,
run in Icarus with seeded $dist_normal noise. Sampler: gain, cubic term, a lag that moves with the
input and with its slope (samp_tau2, samp_tau11: the held difference is samp_g1 (vid - tau dvid/dt)
+ samp_g3 vid^3 + offset, tau = samp_tau2 vid^2 + samp_tau11 vid dvid/dt; the switch's on-resistance
moves with the input, and its bootstrap follows the input some 80 ns behind;
doc/notes/model-sampler-dynamic.md) and kT/C noise. DAC: each
bit's step as measured on the top plates, which already holds the attenuation by the top plate's
parasitics, with no second factor; the settling residue. Hold droop and the equaliser's residue.
Comparator: offset and noise sigma, piecewise linear in common mode over 0.5, 0.25, 0.1, 0.03 and
0.003 V.

Where its parameters come from: model/characterise.py runs model/char_afe.sp (front end: DAC
steps, settling residue, sampler, droop, equaliser), model/char_samp.sp (the two samplers on
samp_settle's 46.9 kHz tone at -0.5 dBFS, 32 held samples, to which the lag is fitted with
char_afe's static terms held) and model/char_cmp.sp (comparator at the five common modes) at the
run's own corner and mismatch sample, through signoff's netlists of that run (cmp_core and the kit
cells extracted, the other leaves schematic), and writes the parameter file that the model reads.
model_agree converts DC levels, at which the lag has no effect, and leaves char_samp out (its
parameter file says so and holds the lag at 0).

What holds the sampler's lag: row model_hd3, the held samples' third harmonic at samp_settle's
tone from the model (noise off) less that of char_samp's transistor record in the same run, within
3 dB at every corner and mismatch sample. The fit is made on that record, so the row holds the
model's equation and its slope against the characterisation, not a second tone; once, outside CI,
the lag fitted at 46.9 kHz predicted the transistors' third harmonic at 21.9 kHz within 0.8 dB at
typ and fast_hot (doc/notes/model-sampler-dynamic.md).

What agrees with the transistors: row model_agreement, the largest code difference between the
model (noise off) and adc_dc's transistor run at the same corner on the eight DC levels, at most
1 LSB (bench model_agree).

How it runs: model_sndr characterises the run's corner and sample (about 1.6 CPU minutes), then
runs the model on a coherent sine in bin 2039 of 4096 (49.78 kHz) at -0.5 dBFS, noise on (seed
1000 + the sample's number), and on a ramp from -1.02 to +1.02 V differential with 40 conversions a
code; SNDR from the FFT with no window, DNL and INL by code density over the codes that the
calibrated converter reaches (meas/, tested in tests/). The long records, a 16384-point spectrum and
256 conversions a code, are `make model-long` at the three corners with nominal devices, outside CI
(doc/notes/model-long.md), run on 2026-12-22 with the sampler's lag and the present comparator; model: SNDR 60.23 / 60.59 / 59.31 dB, largest |DNL|
0.090 / 0.078 / 0.176 LSB, largest |INL| 0.076 / 0.067 / 0.243 LSB at typ / slow_cold / fast_hot.

Parameters at the three corners with nominal devices, as model_agree's characterisation wrote them
in `make check` on a clean clone, 2026-12-22 (cmp_core and the kit cells extracted, the other
leaves schematic; the noise an estimate from .noise), and the sampler's lag as model_sndr's
characterisation wrote it (typ: `make check`, the same run; slow_cold and fast_hot: `make
model-long`, 2026-12-22, which characterises each corner as model_sndr does):

| parameter | typ | slow_cold | fast_hot |
|---|---|---|---|
| MSB step, P / N (wp8, wn8), V | 0.500031 / 0.500035 | 0.500050 / 0.500054 | 0.500003 / 0.500005 |
| LSB step, P / N (wp0, wn0), mV | 1.9531 / 1.9531 | 1.9533 / 1.9533 | 1.9155 / 1.9104 |
| largest settling residue at the next decision (wres), LSB | 0.000 | 0.000 | 0.000 |
| sampler gain (samp_g1) | 0.999956 | 0.999924 | 0.999950 |
| sampler cubic term (samp_g3), 1/V^2 | 5.97e-06 | 2.36e-05 | -2.69e-05 |
| held common-mode shift (samp_cm), mV | -0.092 | -0.065 | -0.123 |
| kT/C, differential, uV rms | 24.4 | 21.5 | 28.1 |
| net drift of the held difference over a conversion at +447.5 LSB, mV | +0.0069 | +0.0068 | -0.2930 |
| comparator offset at 0.5 / 0.003 V (cmp_ofs), mV | 0.057 / 0.058 | 0.047 / 0.049 | 0.068 / 0.068 |
| comparator noise at 0.5 / 0.003 V (cmp_sig), mV rms | 0.311 / 0.318 | 0.245 / 0.252 | 0.403 / 0.414 |
| comparator decision time, ns | 39.7 | 62.1 | 35.9 |
| equaliser's residue and injection (eq_inj), uV | 0.013 | -0.392 | 0.064 |
| sampler's lag in vid^2 (samp_tau2), ns/V^2 | -0.166 | +0.278 | -2.78 |
| sampler's lag in vid dvid/dt (samp_tau11), s^2/V^2 | 0.54e-15 | 0.15e-15 | 2.98e-15 |
| held samples' HD3 at samp_settle's tone, model / char_samp (model_hd3), dBc | -95.90 / -95.89 | -94.00 / -93.99 | -74.45 / -74.45 |

| figure | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| SNDR, dB (model_sndr: nominal at typ; 5 mismatch samples a corner) | 60.30 nominal; 60.21 to 60.29 | 60.59 to 60.71 | 59.28 to 59.37 | model_sndr, `make check` on a clean clone, 2026-12-22 |
| the same before the sampler's lag | 60.49 nominal; 60.35 to 60.44 | 60.69 to 60.81 | 59.64 to 59.85 | model_sndr, `make check` on a clean clone, 2026-12-21 |
| largest \|DNL\|, LSB (model_sndr, 40 conversions a code) | 0.20 to 0.25 | 0.18 to 0.23 | 0.28 to 0.35 | model_sndr, `make check` on a clean clone, 2026-12-22 |
| model against transistors, LSB (model_agree, nominal) | 0 | 0 | 0 | model_agree, `make check` on a clean clone, 2026-12-22 |

The lag costs fast_hot about 0.2 dB: its sampler's third harmonic, -74.5 dBc in the held samples
(model, nominal), now stands in the model's spectrum (SFDR 73.4 dB at fast_hot, mismatch sample 4);
at typ and slow_cold it stays under the noise.

## Verification

What CI runs (`bash .ci/run`: `make`, then `make check`), its CPU time from the run folders of the
run above (each ngspice run is one thread), and each bench's budget a run (signoff's `minutes`,
30 where none is set):

| configuration | part | bench | runs | CPU, min | longest run, min | budget a run, min |
|---|---|---|---|---|---|---|
| sar10 | spec | adc_cal | 15 | 83.2 | 6.0 | 25 |
| sar10 | spec | cmp_offset | 30 | 46.3 | 2.1 | 6 |
| sar10 | spec | power | 1 | 35.5 | 35.5 | 90 |
| sar10 | spec | model_sndr | 16 | 31.3 | 2.1 | 15 |
| sar10 | spec | model_agree | 3 | 21.3 | 7.2 | 40 |
| sar10 | spec | adc_dc | 3 | 18.3 | 6.3 | 60 |
| sar10 | spec | cmp_kickback | 15 | 10.1 | 1.0 | 30 |
| sar10 | spec | samp_settle | 3 | 7.4 | 2.5 | 30 |
| sar10 | spec | logic_flow | 1 | 5.3 | 5.3 | 30 |
| sar10 | spec | hold_droop | 5 | 2.7 | 0.7 | 30 |
| sar10 | spec | cmp_margin | 2 | 2.5 | 1.3 | 30 |
| sar10 | spec | samp_gain | 3 | 2.5 | 0.9 | 30 |
| sar10 | faults | sar10_afe_dac_bits_swapped | 1 | 1.9 | 1.9 | - |
| sar10 | faults | bp_drv_msb_default_width | 3 | 1.7 | 0.6 | - |
| sar10 | spec | cmp_noise | 9 | 1.2 | 0.2 | 30 |
| cmp_core | spec | cmp_noise | 6 | 1.0 | 0.2 | 30 |
| sar10 | spec | cosim_check | 1 | 0.9 | 0.9 | 3 |
| sar10 | spec | samp_stress | 2 | 0.9 | 0.5 | 30 |
| sar10 | spec | logic_tb | 1 | 0.0 | 0.0 | 5 |
| sar10 | faults | sar_logic_offset_added | 1 | 0.0 | 0.0 | - |
| sar10 | spec | logic_reset | 1 | 0.0 | 0.0 | 5 |
| all | | | | 274 | | |

In all 274 CPU minutes by the run folders (each a single-threaded ngspice, Icarus or Python run,
timed from its deck to its last output; logic_flow's OpenROAD ran on 2 threads) and 269 user
minutes for the whole of `.ci/run` by the shell's time, build included; 46.8 minutes of wall time on
the machine's 8 cores (CI's limit: 60; `make model-long` ran beside it for its first minutes). Over
the aim of 240 CPU minutes and 30 minutes (R3-4, open). The wall time is set by power, one run of
35.5 minutes: signoff starts a bench's runs in the order of the rows that need it, and power's row
comes after the locked rows of adc_dc, cmp_kickback, cmp_noise, cmp_offset (30 samples, 2.1
minutes each at most, with trtol 1: doc/notes/cmp_offset-timestep-stop.md) and hold_droop, so it
started 8.4 minutes after signoff and ended 43.9 minutes after. The largest are adc_cal (15 runs:
three calibrations each, at three corners, five samples), cmp_offset (the locked offset_shift
row's 30 samples), power (the whole macro as transistors, 43.5 clock periods at 49.0 s of CPU each
with its restarts), model_sndr (16 characterisations, with the sampler's tone deck, and the
model's records), model_agree and adc_dc (adc_dc's transistor conversion again at each corner in
model_agree, since benches share no results); cmp_kickback runs 15 decisions (the row kickback at
three corners, kickback_range at four inputs and three corners) at 10 ps about each decision. faults rerun their rows with the patch applied:
bp_drv_msb_default_width (drv_settle, hold_droop at three points), sar10_afe_dac_bits_swapped
(sndr_typ, one model_sndr run), sar_logic_offset_added (logic_bench).

Outside CI, each a make target whose run is recorded in its note: `make crossings`, `make
model-long`, `make supply-offset`, `make duty`, `make converge` (adc_cal at reltol 1e-5 with a 5 ns
step: the same codes as CI's settings; doc/notes/d_cosim-benches-trtol.md), `make vddd`
(doc/notes/vddd-bound.md) and `make charge` (doc/notes/charge-a-conversion.md).

### Benches

Each is a plain ngspice deck in benches/; signoff supplies the models, corner, {vdd}, {vref} and
the cells. Sources reach the circuit through 1 kohm with 2 pF at each pin, supplies ramp from 0,
and the reference comes through 10 ohm.

| bench | what it runs | what it prints |
|---|---|---|
| adc_dc | sar10_afe on transistors, sar_logic in d_cosim; reset, the calibration, then eight DC levels | code_first, code0..code7, code_err_lsb; trk_to_cmpclk_ns (DR11); afe_vdd_uw, afe_vref_uw (front end with its glue; the logic in d_cosim draws nothing) |
| adc_cal | as adc_dc: three calibrations, each after a release of RST_N with the input held through it, +512 LSB from power-up, -512 LSB and over range (VIP 1.1 V, VIN 0 V); then +447.5, -447.5 and +0.5 LSB after the first, +0.5 LSB after each of the others | the codes, code_err_lsb (after the first), ofs_err_lsb (code error at +0.5 LSB after the first), ends_err_lsb (at +0.5 LSB after each; R6-1); eq_start*_lsb, eq_res*_lsb, eq_inj_lsb: the plates' difference when the equaliser closes, just before it opens, and the step 200 ns after it opens, each calibration |
| power | command (benches/power.py, deck template benches/power.sp): sar10 whole, the logic as kit cells; clock and reset from kit buffers; from a supply ramp through reset, CAL_A and CAL_B at +500.5 LSB (CAL_A 1012 swaps bit 4 and stands as 980) and one measured conversion (-191.5 LSB), at reltol 1e-5 and trtol 70, in segments restarted from the last accepted point where ngspice stops (at most 20 restarts) | total_uw, vdd_uw, logic_uw (VDDD), vref_uw over that conversion; every logic output 0.4 and 0.9 of a period after each rising edge against the run's own decisions, and every control edge counted (logic_errors, logic_checks, logic_edge_errors; meas/logic_check.py); trk_wait_cycles, trk_fall_ns, cmp_first_ns; restarts, and where each was |
| cosim_check | sar_logic in d_cosim with fixed decisions, two reset sequences with their calibration, the second with CAL_A's swap (R6-1) | every output bit 0.4 and 0.9 of a period after each rising edge against the expected sequence (cosim_errors; DR1, R3-1) |
| samp_stress | both samplers on their cdac9, cmp_core in reset on the plates; three track/hold cycles with each input at 1.1 V or 0 V, jumping to the other end in hold | vmax_v: the largest voltage between any two of the four terminals of any lv MOS of sample_boot over the run |
| samp_gain | sar10_afe; samples +447.5, 0, -447.5 LSB, and after each end sample the DAC takes its ideal code's whole pattern | cp_gain_pct = 1 - 512 dVdiff / (447 dVb), signed, the side of larger magnitude; inj_lsb, the input-dependent error of the held sample |
| samp_settle | both samplers; a 0 V to full-scale step between two track phases; then 32 conversions of a coherent tone at 15/32 fs, -0.5 dBFS | settle_lsb (top plate against its source as TRK falls); hd3_dbc from a 32-point DFT of the held samples (third harmonic folded to bin 13 against bin 15); samp_uw, the samplers' own supply over the tone record |
| hold_droop | sar10_afe, the equaliser open; the bench plays the logic, one bit a cycle, through the input's own code | droop_mv over one conversion at {vid}; settle_lsb of each driver step |
| cmp_kickback | sar10_afe as sar10 has it (sample_boot on the plates, the equaliser open, both cdac9 with their drivers, cmp_core with its SR latch, the wire loads); the bench plays the logic: a decision in c0 while the plates track, the measured one in c2, 385 ns after sampling, at 0.5 V common mode with every bottom plate on VREF, the first decision of a conversion; {vid} in: 1 mV for the row kickback, +-0.999 and +-0.1 V for kickback_range. The largest step is 10 ps for 5 ns from CMPCLK's rise and for 8 ns about the decision, which a first run of the same deck finds | kick_mv: the peak of the top plates' differential excursion over CMPCLK's high half, against its value 5 ns before CMPCLK; decision_ns (CMPCLK at the core to the losing output at VDD/2, either side), bit |
| cmp_offset | top plates sampled through kit transmission gates, then floating on two cdac9 with their drivers; a first decision while tracking, the measured one 385 ns after sampling; every node started at its reset level (.ic), so the operating point converges with no transient fallback (R7-5); a 12-step search by alterparam and reset at 0.5 V and 0.05 V common mode, the last step repeated (DR2) | offset_mv at each, shift_mv, repeat_mv |
| cmp_margin | as cmp_offset; one decision on 0.25 LSB at 0.5 V, then at 0 V common mode | decision_*_ns (CMPCLK to the losing output at VDD/2; a wrong decision prints no figure); tail_vds_*_mv (VDD - V(SRC)); pair_margin_*_mv, \|Vds\| - \|Vdsat\| of the input pair at mid-integration, read on monitor copies of the devices whose terminals follow the core's nodes through controlled sources (the extracted core's devices have no stable names); energy_fj a decision from the cell's VDD pin |
| cmp_noise | an estimate (R2-2): a transient at {vcm} gives t_int (CMPCLK to the hand-over at 0.9 VDD on stage 2's nodes), A1 and the drains' and stage 2's operating points; .noise of stage 1 at mid-integration (drains and stage 2's nodes held there, doc/notes/cmp_noise-stage2-op.md), sinc^2 over t_int; .noise of stage 2 at the hand-over, sinc^2 over its own window, divided by A1; the drains' sampled reset noise 2kT/C_D, divided by A1 | noise_mv, the root sum of squares, input-referred |
| model_sndr | command: model/characterise.py at the run's corner and sample (model/char_afe.sp: the front end; model/char_samp.sp: the samplers on samp_settle's tone, the lag's fit; model/char_cmp.sp: the comparator at five common modes), then the model in Icarus on a coherent sine in bin 2039 of 4096 at -0.5 dBFS and on a ramp from -1.02 to +1.02 V, 40 conversions a code (code density over the codes the calibrated converter reaches), and on samp_settle's 32-point tone, noise off, for the held samples' third harmonic | sndr_db, enob, dnl_lsb, inl_lsb; model_hd3_dbc, samp_hd3_dbc (char_samp's transistor record), hd3_err_db |
| model_agree | command: adc_dc on transistors and the model characterised at the same corner, noise off, on the same inputs | agree_lsb |
| logic_tb | command: the self-checking bench of sar_logic around the model, Icarus: codes of known DC inputs, trk and cmp_clk against the clock, the first conversion after reset, the calibration with a live input and a known offset of either sign, the calibration with the input at or beyond full scale and the largest offsets the correction covers (R6-1), D settled half a period before EOC and held to the next c11 (R6-2), a tie, an undecided comparator (the latch holding the previous decision through one bit cycle and through three), a reset in mid-conversion (71 named checks over eleven runs) | failures, checks |
| logic_reset | command: the reset test in Icarus, sar_logic alone from unknown state and inputs, reset asserted twice, every output bit at each clock edge and a quarter period later | unknown_outputs, trk_high (TRK high in reset or the cycle after) |
| logic_flow | command: the kit's stock OpenROAD flow on sar_logic, slow and fast libraries, 5 % derate; D against EOC from arrival times (R6-2) | route_violations, setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, d_eoc_setup_slow_ns, d_eoc_setup_fast_ns |
| charge (outside CI, `make charge`) | sar10_afe, the logic played by the bench one bit a cycle through the input's own code; two conversions on a steady input {vid} | q_vip_pc, q_vin_pc, i_in_ua, e_vref_pj over the second conversion, and its code |
| vddd_levels (outside CI, `make vddd`) | the logic's output cells on VDDD into the front end's buffers on VDD with their loads, and the latch's buffer on VDD into the logic's gate on VDDD; VDDD - VDD = {dvd} | each buffer's supply current with its input high and low, its delays |

## What is not done

- The power bench runs at reltol 1e-5 with trtol 70: at reltol 1e-4 Newton accepted plate flops in
  their other state in c11 with the calibration at the swap (doc/notes/sar10-power-c11-flip.md);
  the tighter Newton held them in every run made, but that rests on those runs, not on a proof,
  and reltol 1e-5 with the default trtol (1.4 to 1.9 times the CPU) does not fit CI's 60 minutes. A
  run that flips fails logic_tran (doc/notes/sar10-power-convergence.md).
- sampler_stress is missed at fast_hot (1.342 V against 1.32 V, schematic), where the limit equals
  VDD and every edge that overshoots its rail counts; three recorded attempts (the row's
  out_of_reach, doc/notes/sampler_stress-attempt-1.md to -3.md) and, outside CI, the crossing ss 1.32 V -40 C at
  1.369 V (doc/notes/crossings.md).
- Layout exists for cmp_core alone; the other blocks are schematics with estimated wire loads, and
  the macro's area is an estimate (section Area).
- The model's SNDR rests on comparator noise estimated from .noise (no periodic noise analysis in
  ngspice); the model's trip estimate leaves out the second stage's offset (0.05 to 0.15 LSB in
  the one sample checked, doc/notes/model-characterisation.md).
- The stock OpenROAD flow synthesises the logic with its own script: the same clock gates (the
  kit cells that rtl/sar_cg_kit.sv instantiates), but 380 cells against make logic's 291; its slack
  rows hold the flow's netlist.
- CI's CPU time is over the aim of 240 minutes, and its wall time over the aim of 30 (46.8 of CI's
  60 minutes; section Verification, R3-4).

signoff/pending lists each open row with its reason.
