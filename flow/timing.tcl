# hokku-clock logic: the routed design's worst slack at one corner, on the
# flow's own results (6_final.odb and 6_final.spef) with flow/constraint.sdc
# and the corner's Liberty alone. benches/flow.py runs it twice:
#   TIMING_CORNER=slow (setup) and TIMING_CORNER=fast (hold)
set corner $::env(TIMING_CORNER)
set libs [expr {$corner == "slow" ? $::env(SLOW_LIB_FILES) : $::env(FAST_LIB_FILES)}]
foreach lib $libs { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(HOKKU_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
set check [expr {$corner == "slow" ? "max" : "min"}]
puts "hokku-timing $corner $check"
report_worst_slack -$check -digits 4
report_tns -$check -digits 2
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded -digits 2
puts "hokku-timing-end"
