set corner $env(TIMING_CORNER)
set results $env(FLOW_RESULTS)
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
# The flow's extraction rules are nominal. Wires are taken 11 % above them at the slow corner and
# 11 % below at the fast one, as signoff takes them for this kit.
set rc_factors {slow 1.11 fast 0.89}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set factor [dict get $rc_factors $corner]
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}

# REPORTS
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks -multiple_clock -no_clock
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -to [all_outputs] -format end
report_checks -path_delay min -to [all_outputs] -format end

# FIGURES
# worst_slack_cmd gives seconds
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]
puts "setup_slack = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "electrical_violations = $electrical"
puts "unrouted_nets = $unrouted"
