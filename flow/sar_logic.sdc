# sar_logic: constraints. Read by the flow (synthesis to routing; again after the tree, with
# ::clock_tree_built set) and by flow/sta.tcl at each library alone.

set clk_period 769.23

# conversion clock, 1.3 MHz; the logic works on both edges. Each register group has its clock
# gate on clk (rtl/sar_cg.sv); OpenSTA times each NAND's and AND's enable against clk as a
# clock-gating check (setup to clk's rise, hold to its fall). It infers none on the reset
# synchroniser's OR, whose other input is the synchroniser's own output: that rises only through
# this gate's rising edge, a flop's delay after it, while clk is high.
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on-chip variation, cells and wires: early paths faster, late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: the macro's and the front end's kit buffers (clk buf_1, spice/sar10.spice; rst_n buf_1;
# cmp_p, cmp_n buf_1 behind the SR latch)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp_p cmp_n}]

# cmp_p, cmp_n: the SR latch settles about 100 ns after cmp_clk (= clk) rises; max 150 ns with margin.
# min: the latch moves no sooner than cmp_clk's AND gate, the comparator and its buffer after that rise
set_input_delay -clock clk -max 150.0 [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -min 2.0   [get_ports {cmp_p cmp_n}]

# rst_n: asynchronous; it reaches only the clear pins of the two-flop synchroniser (rst_meta,
# rst_sync), whose output is the timed reset of every other flop and holds the synchroniser's own
# clock gate (OR) high. The delay only completes the
# port's constraints; the false path removes its paths.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs: kit buffers in the front end (buf_1, buf_2: a few fF with their wires), taken within a few ns
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
