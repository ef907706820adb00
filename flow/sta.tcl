# sar_logic: worst slacks of the routed design at one library (SAR_STA_LIB), with the flow's
# extraction (6_final.spef), propagated clocks and the SDC's 5 % derate. flow/run.sh runs it once
# for the slow library and once for the fast. Prints setup_ns and hold_ns; any error exits non-zero.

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
puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
