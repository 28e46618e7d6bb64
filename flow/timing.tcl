# DESIGN AND PARASITICS
foreach library $::env(TIMING_LIBS) { read_liberty $library }
read_db $::env(RESULTS_DIR)/6_final.odb

proc read_parasitics {} {
    set spef $::env(RESULTS_DIR)/6_final.spef
    sta::set_path_divider [lindex [exec grep -m1 DIVIDER $spef] 1]
    read_spef $spef
    sta::set_path_divider /
}
read_parasitics

# CONSTRAINTS
# Port budgets count from this corner's own clock arrival. The parasitics are read again
# because a port load set after them is timed wrongly until then.
set ::clock_tree_built 1
source $::env(MITE_SDC)
set_propagated_clock [all_clocks]
read_parasitics

# REPORTS
proc report_to {name script} {
    sta::redirect_file_begin $::env(TIMING_REPORTS)/$name.rpt
    uplevel 1 $script
    sta::redirect_file_end
}
report_to annotation { report_parasitic_annotation }
report_to clocks { report_clock_properties }
report_to check_setup { check_setup -verbose }
report_to setup { report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 2 }
report_to hold { report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 2 }

# FIGURES
foreach {side name} {max setup min hold} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-6} { error "no constrained $name path at $::env(TIMING_CORNER)" }
    puts [format "SLACK %s %s %.4f" $name $::env(TIMING_CORNER) [expr {$slack * 1e9}]]
}
