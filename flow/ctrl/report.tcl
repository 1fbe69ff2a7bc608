set results $::env(CTRL_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay min_max -format end -digits 3
}

# an unconstrained design reports an infinite slack
foreach {name check} {worst_setup_ns max worst_hold_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $check]]
    if {abs($slack) > 1000} {
        error "no constrained $check path"
    }
    puts "$name = [format %.4f $slack]"
}
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "antenna_violations = [check_antennas]"
