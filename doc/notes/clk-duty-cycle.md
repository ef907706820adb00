# CLK's duty cycle: the range and what sets each end

**What moves with the duty cycle d.** Every event of a conversion sits on a CLK edge
(doc/datasheet.md, timing): the comparator evaluates in the high half of c2..c11 and the logic
takes its decision at the falling edge; the DAC settles in the low half; tracking lasts c0 and the
high half of c1, (1 + d) periods; the first decision comes (1 - d) periods after TRK falls.

- Short high half (low d): the comparator must decide within it, and tracking shortens. The
  decision takes 63.5 ns for 0.25 LSB at 0.5 V common mode at slow_cold (cmp_margin, row
  cmp_decision_high, at most 100 ns); the sampler settles to 0.1 LSB after about 0.87 us of
  tracking at slow_cold (architecture's R5-3 reading of samp_settle).
- Short low half (high d): the DAC must settle within it (the drivers to 0.1 LSB in 100 ns, row
  drv_settle), and the first decision must stay clear of the sampling edge: at least 350 ns from
  TRK's fall (row first_decision_delay, DR11).

**Range: 30 % to 54 %.**
- High end, 54 %: set by first_decision_delay. At 54 % the first CMPCLK comes 354 ns after TRK
  falls at the front end's buffered nets (350 ns at least); at 55 % it would be 346 ns. The low
  half, 354 ns, is 3.5 times the drivers' 100 ns.
- Low end, 30 %: set by the sampler's settling with the shorter tracking, 1.3 periods (1.0 us):
  0.042 LSB at slow_cold against the row's 0.1 LSB. The high half, 231 ns, is 3.6 times the
  comparator's decision at slow_cold.

**Runs.** `make duty`, 2026-12-21, schematic leaves with cmp_core extracted, the reworked logic in
d_cosim:
- adc_dc at slow_cold (ss, 1.08 V, -40 C) with CLK high 30 % and 54 % of the period
  (`--at duty=0.30,0.54`): code_first 960 and codes 65 193 321 449 576 704 832 960 at both, the
  same as at 50 % (code_err_lsb = 1, row 2); trk_to_cmpclk_ns 538.5 and 353.9.
- samp_settle at slow_cold with 1.0 us of tracking (`--at ttrk=1.0e-6`): settle_lsb 0.042 (row
  0.1), hd3_dbc -90.5 (row -70).

Not run: the ends at typ and fast_hot (the comparator and the sampler are faster there, and the
droop depends on the conversion's length, which the duty cycle does not change); a duty cycle
outside the range.
