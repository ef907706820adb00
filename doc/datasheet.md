# sar10 datasheet

10-bit, 100 kS/s SAR ADC macro, IHP SG13G2, sg13_lv devices. First circuit: every block as
transistors (schematic, with estimated wire loads), the logic synthesised onto the kit's cells.
Nothing is drawn yet, so no figure here is extracted; the model is not built yet, so no figure
here is from the model. Each figure names its run. "Schematic" means the xschem leaves netlisted
by `make`, with the kit's models at the named corner, simulated by ngspice under signoff.

## Operating conditions

| quantity | value |
|---|---|
| VDD | 1.2 V (1.08 to 1.32 V) |
| VREF | 1.0 V from outside through about 10 ohm; on-chip 2.4 pF of cap_cmim beside the drivers |
| temperature | -40 to 125 C |
| CLK | 1.3 MHz, 13 cycles a conversion: 100 kS/s |
| input | VIP, VIN 0 to 1.0 V each, 0.5 V common mode, 2.0 Vpp differential full scale; keep both at or above VSS |
| code | D[9:0] = floor(Vid / LSB) + 512, LSB = 1.953 mV; a comparator that has not decided reads as 1 |

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground, analog and logic |
| VREF | supply | reference for the bottom-plate drivers: the DAC's full scale |
| VIP, VIN | in | differential input, sampled on the top plates |
| CLK | in | conversion clock |
| RST_N | in | asynchronous reset, active low; synchronised inside; TRK stays low through reset and at least one cycle after |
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
| cdac9 | xschem | 512 identical cap_cmim units of 4.2 x 4.2 um a side (27.1 fF, 13.9 pF), each its own instance, dummy unit on VREF |
| bp_drv | xschem | nine inverters on VREF, sized with their bit (bit 8: NMOS 2 um, PMOS 4 um) |
| cmp_core | xschem | PMOS-input double-tail: the first stage's drains rise together and hand over to a second-stage latch; pair 4/0.5 um with its n-well on VDD (the plan had it on the source; the body effect gives the headroom at a low common mode, doc/notes/cmp_core-fast-handover.md); tail shut-off once decided |
| sar10_afe | SPICE | the blocks above, kit buffers on the logic's controls, NAND SR latch on the comparator |
| sar_logic | SystemVerilog | 36 flops, 20 of them behind three of the kit's clock gates (sg13g2_lgcp_1), synthesised onto 268 sg13g2 cells by `make logic`; offset calibration after reset, in the code domain |

## Code-accuracy budget at +-447.5 LSB (the codes row: 2 LSB; levels are mid-code, so 2.5 LSB of analog error)

| term | budget | measured (run, schematic) |
|---|---|---|
| gain error Cp/Ctot | 0.9 LSB (0.2 %) | 0.116 / 0.107 / 0.154 % at typ / slow_cold / fast_hot (samp_gain) |
| input-dependent channel charge | 0.2 LSB | 0.020 / 0.032 / 0.029 LSB (samp_gain) |
| systematic offset | 0.3 LSB | comparator nominal trip within 0.004 mV (cmp_offset, typ, no mismatch) |
| random comparator offset, untrimmed | not in the plan's budget (R2-1) | 2.38 mV sigma, 1.2 LSB (cmp_offset, ten samples, typ) |
| DAC nonlinearity and settling | 0.1 LSB | driver settling 0.011 LSB at typ (hold_droop, vid 0.998) |
| droop by the last decision | 0.3 LSB | 0.40 to 0.47 mV over a whole conversion at fast_hot (hold_droop) |

The random offset of the comparator, at 1.2 LSB sigma, takes most of the margin at one end of the
range: the plan now carries it as its own term, and an offset trim (TRIM[5:0], +-8 mV in 0.25 mV
steps on the first stage's drains, found by a command bench's search, held to 0.25 LSB in every
mismatch sample) is planned and not built; the offset_shift row is stated without trim and stays so.

## Results

The specification's rows and the project's own, from the sign-off run named below the table.

RESULTS_TABLE

## What is not done

signoff/pending lists every row not met and every part not built: the model (so SNDR, DNL and the
model's agreement have no figure yet), the logic's Icarus bench, reset test and OpenROAD flow, the
cmp_core layout (so kickback and offset shift are schematic figures, not extracted), the offset
trim, and three of the four planted faults.
