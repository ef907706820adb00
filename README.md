# sar10

A 10-bit, 100 kS/s successive-approximation ADC macro on IHP SG13G2 for an industrial sensor hub:
56 dB SNDR from under 10 uW. Fully differential, top-plate bootstrapped sampling, a binary
cap_cmim DAC with monotonic set-down switching, inverter bottom-plate drivers on the 1.0 V
reference, and a PMOS-input double-tail dynamic comparator whose input pair is kept small (the
offset calibration takes its offset), so that the charge it kicks back onto the floating top
plates stays small even when a full-scale input steers the pair wholly to one side.

| quantity | value |
|---|---|
| supply | 1.2 V (1.08 to 1.32 V), -40 to 125 C, sg13_lv devices only |
| reference | 1.0 V, from outside, through 10 ohm |
| clock | 1.3 MHz, 13 cycles a conversion, 100 kS/s |
| input | 2.0 Vpp differential full scale, 0.5 V common mode; LSB 1.953 mV |
| transfer | code = floor(Vid / LSB) + 512, after an offset calibration that follows each reset; the correction is clipped to 0..1023, so an offset whose floor is k LSB leaves k codes unreached at the top for k > 0, -k at the bottom for k < 0 (cmp_offset in the make check below, the extracted core's 30 samples: -1.8 to +3.9 LSB) |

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

sample_boot: bootstrapped top-plate switch; cdac9: 511 unit cap_cmim and a reduced dummy a side;
bp_drv: bottom-plate inverters on VREF; cmp_core: PMOS-input double-tail comparator (drawn);
EQ: the calibration's equaliser between the plates; sar_logic: synthesised onto the kit's cells.

Results of `make check` on a clean clone (2026-12-22; 46.8 minutes on 8 cores): transistors with
cmp_core and the kit cells extracted, the other leaves schematic; noise an estimate from .noise; SNDR and the
agreement from the real-number model, its parameters from block runs at the same corner and
mismatch sample. sar10: SIGNOFF OPEN (one open row, sampler_stress, out of reach, in signoff/pending);
cmp_core: SIGNOFF PASS.
Only SIGNOFF PASS is signed off.

| run | codes, LSB | kickback at 1 mV / at full scale (+-0.999 V) in, mV | noise at 0.5 / 0.05 V, mV rms | offset shift, mV | hold droop, mV | power, uW | SNDR, dB (model) | model vs transistors, LSB |
|---|---|---|---|---|---|---|---|---|
| spec | <= 2 | <= 0.5 | <= 0.7 | <= 1 | <= 1 | <= 10 | >= 56 | <= 1 |
| typ | 1 | 0.011 / 0.211 | 0.320 / 0.318 | 0.096 | - | 2.02: VDD 0.35, logic (VDDD) 0.87, VREF 0.79; the whole macro as transistors (power) | 60.30 | 0 |
| slow_cold | 1 | 0.009 / 0.160 | 0.249 / 0.250 | 0.171 | - | - | - | 0 |
| fast_hot | 1 | 0.012 / 0.266 | 0.413 / 0.407 | 0.072 | 0.56 / 0.66 | - | - | 0 |
| mismatch, 5 or 10 samples a corner | 1 (adc_cal) | - | - | 0.171 | - | - | 59.28 (fast_hot) to 60.71 | - |

Kickback: the first decision of a conversion, 0.5 V common mode; it grows with the input's
magnitude, so full scale is the largest (rows kickback and kickback_range, the latter also at
+-0.1 V).

What is built, what it measured and what is still open: [doc/datasheet.md](doc/datasheet.md)
(every figure with its run, and whether it is schematic, extracted or model) and
[signoff/pending](signoff/pending), the one list of what is not met or not built yet.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the four leaf cells as xschem schematics: sample_boot, cdac9, bp_drv, cmp_core |
| `layout/` | cmp_core.tcl, the comparator core drawn by Magic with the kit's device generators; cmp_core_png.py, its plot |
| `spice/` | sar10_afe (the analog front end with its kit-cell glue) and sar10 (afe + synthesised logic) |
| `rtl/` | sar_logic.sv (the SAR controller), sar_cg.sv (its clock gates, behavioural) and sar_cg_kit.sv (the same on the kit's cells, for synthesis), sar_cosim.sv (its one-vector wrapper for d_cosim) |
| `flow/` | sar_logic through the kit's stock OpenROAD flow (`$FLOW_HOME`): config.mk, sar_logic.sdc, the tracks, routing and post-tree Tcl, sta.tcl, and run.sh, the logic_flow bench; logic_power.sv, logic_power.tcl and sar10_vddd.v, the Liberty estimate of the logic's power (`make logic-power`) |
| `model/` | sar10_model.sv (the converter in real numbers around sar_logic), tb_model.sv (its harness), sar10_clock.sv (the benches' clock), characterise.py with char_afe.sp, char_samp.sp and char_cmp.sp (its parameters from the run's corner and mismatch sample), icarus.py |
| `benches/` | plain ngspice decks, one a bench; the command benches model_sndr.py, model_agree.py (the model), logic_tb and logic_reset (the logic in Icarus), power.py (the whole macro's transient in segments from the deck template power.sp); charge.sp and vddd_levels.sp run outside CI (sweeps/pins.toml) |
| `sweeps/` | the configurations of the runs outside CI: crossings.toml (`make crossings`, the benches at the corners that the ranges allow beyond the three of CI; doc/notes/crossings.md); model_long.toml (`make model-long`, the model's 16384-point spectra and 256-hit code density; doc/notes/model-long.md); converge.toml (`make converge`, adc_cal at reltol 1e-5; doc/notes/d_cosim-benches-trtol.md); pins.toml (`make vddd` and `make charge`; doc/notes/vddd-bound.md, charge-a-conversion.md) |
| `signoff/` | sar10.toml (the sign-off configuration), cmp_core.toml (the drawn comparator core alone: DRC, LVS, its noise row), the copies of the locked limits, pending |
| `doc/` | datasheet, design review table (design_review.rst), design notes (doc/notes/), plots; plots.py draws the spectrum, DNL/INL and comparator plots from the files that the runs leave |
| `meas/` | the measurement package (numpy, scipy): codes files, coherent SNDR, code-density DNL and INL, small fits, model-to-transistor agreement, ngspice figures and raw files, waveforms, the logic's outputs against the conversion timing, a long transient in restarted segments |
| `tests/` | pytest on synthetic signals with known answers (`python -m pytest -q tests`); `tests/cases/` the inputs that the project writes, made by `tests/cases/make_cases.py` |
| `tests/faults/` | planted faults: patches that signoff applies to a copy, each starting with the words "deliberate test bug" |

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command; its last line is the
verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with XSPICE and its `vlnggen` script,
Verilator, xschem, Yosys, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`)
and KLayout, GNU make, python3 with venv and pip (numpy, scipy, pytest and matplotlib come pinned from
PyPI by requirements.txt into build/venv), and the IHP SG13G2 kit under `$PDK_ROOT` (default
/opt/pdk). `.ci/run` installs what a clean machine lacks.

## Build and test

    make            # netlists the leaves, builds the d_cosim library, synthesises the logic,
                    # draws cmp_core (build/layout/cmp_core.gds), makes build/venv
    make convert    # the main job: the macro converts the eight DC levels at typ (adc_dc,
                    # transistors with the logic in d_cosim) and prints the codes
    make check      # the test command: pytest on tests/, then `signoff run` on signoff/sar10.toml
                    # and on signoff/cmp_core.toml
    make test       # pytest alone
    make plots      # redraws the model's and the comparator's plots in doc/ from the last make check
    make layout-png # redraws doc/cmp_core_layout.png from the GDS
    make flow       # sar_logic through the stock OpenROAD flow alone (build/flow/)
    make logic-power # Liberty estimate of what sar10 draws from VDDD (build/logic_power/)
    make model-long # the model's long records at the three corners, outside CI
    make crossings  # the transistor benches at the crossings of the ranges, outside CI
    make supply-offset # the comparator's offset at 1.08, 1.2 and 1.32 V, outside CI
    make duty       # the codes at CLK's duty-cycle ends, outside CI
    make converge   # adc_cal's codes at reltol 1e-5 with a 5 ns step beside CI's settings, outside CI
    make vddd       # the front end's buffers with VDDD apart from VDD, outside CI
    make charge     # the charge of VIP, VIN and VREF a conversion against the code, outside CI

`make check` ends with signoff's verdict and prints signoff/pending. While designing, run one bench
at one corner:

    signoff sim signoff/sar10.toml BENCH --corner typ
