# sar_logic: worst slacks of the routed design at one library (SAR_STA_LIB), with the flow's
# extraction (6_final.spef), propagated clocks and the SDC's 5 % derate. flow/run.sh runs it once
# for the slow library and once for the fast. Prints setup_ns, hold_ns and d_eoc_setup_ns; any
# error exits non-zero.

set results $::env(SAR_STA_RESULTS)
read_liberty $::env(SAR_STA_LIB)
read_db      $results/6_final.odb
set ::clock_tree_built 1
read_sdc     $::env(SAR_LOGIC_SDC)
read_spef    $results/6_final.spef

# unclocked registers, unconstrained endpoints, loops cut by the timer: listed in the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no $name path timed (worst slack $value)"
  }
}

# D against EOC (R6-2): D0..D9 must be settled when EOC rises. Timed from arrival times rather
# than as an SDC data check, whose zero-cycle relation would pair a D launched at a falling edge
# with the rising edge before it. D launched at a falling edge is due before the EOC rise at the
# next rising edge, half a period later; D launched at a rising edge is due before the EOC rise
# of that same edge. D's latest arrival (late derate) against EOC's earliest rise (early derate),
# both in propagated clock time; a D with no timed path fails.
set period [[lindex [all_clocks] 0] period]
set eoc_rise {}
foreach pe [find_timing_paths -path_delay min -rise_from [all_clocks] -rise_to [get_ports eoc]] {
  set eoc_rise [$pe data_arrival_time]
}
if {$eoc_rise eq ""} { error "no timed path to eoc's rise" }
set d_eoc {}
set d_paths 0
foreach {edge due} [list fall [expr {$period + $eoc_rise}] rise $eoc_rise] {
  foreach pe [find_timing_paths -path_delay max -${edge}_from [all_clocks] -to [get_ports {dout[*]}] \
                -group_path_count 100 -endpoint_path_count 1] {
    set m [expr {$due - [$pe data_arrival_time]}]
    if {$d_eoc eq "" || $m < $d_eoc} { set d_eoc $m }
    incr d_paths
  }
}
if {$d_paths < 10} { error "D0..D9: $d_paths timed paths, not 10 or more" }
puts [format "d_eoc_detail: eoc rises %.4f ns after its edge; D settles %.4f ns before it" \
        [expr {$eoc_rise * 1e9}] [expr {$d_eoc * 1e9}]]

puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
puts [format "d_eoc_setup_ns = %.4f" [expr {$d_eoc * 1e9}]]
