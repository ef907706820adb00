# logic_power: Liberty estimate of what sar10 draws from VDDD (flow/sar10_vddd.v: sar_logic and the
# VDDD buffers) at typ, 1.20 V, 25 C, from the activity of one converting conversion in Icarus
# (flow/logic_power.sv). Kit cells' pin capacitance and spice/sar10.spice's wire estimates; no
# layout. Prints the report and vddd_uw, logic_uw, buffers_uw; any error exits non-zero.
# Environment: SAR_POWER_LIB (Liberty), SAR_POWER_NETLIST (sar_logic.v), SAR_POWER_VCD.

read_liberty $::env(SAR_POWER_LIB)
read_verilog $::env(SAR_POWER_NETLIST)
read_verilog [file dirname [info script]]/sar10_vddd.v
link_design sar10_vddd

# A virtual clock: read_vcd needs a clock, and a clock on CLK would make OpenSTA price every pin of
# the clock network, the gated ones too, at the clock's own activity instead of the record's.
create_clock -name clk -period 769.23

# spice/sar10.spice's wire estimates, and what each output drives: the front end's kit buffers
# (buf_2 on trk and cmp_clk, buf_1 on eq and on each plate control), the bench's inv_1 on D and EOC
set_load 0.020 [get_nets clk_i]
set_load [expr {0.010 + 0.0026}] [get_ports {trk cmpclk}]
set_load [expr {0.010 + 0.0023}] [get_ports eq]
set_load 0.0023 [get_ports {dp[*] dn[*]}]
set_load 0.0029 [get_ports {D[*] EOC}]

read_vcd -scope logic_power/u_dut $::env(SAR_POWER_VCD)
report_activity_annotation

report_power -digits 4
report_power -instances [get_cells {XBCK XBRS XBO*}] -digits 4

set scene [sta::cmd_scene]
set total [lindex [sta::design_power $scene] 3]
set logic [lindex [sta::instance_power [get_cells XLOGIC] $scene] 3]
foreach v [list $total $logic] {
  if {![string is double -strict $v] || $v <= 0.0} { error "no power figure ($v)" }
}
puts [format "vddd_uw = %.4f" [expr {$total * 1e6}]]
puts [format "logic_uw = %.4f" [expr {$logic * 1e6}]]
puts [format "buffers_uw = %.4f" [expr {($total - $logic) * 1e6}]]
