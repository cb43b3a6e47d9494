# Worst setup and hold slack of the routed design at one Liberty corner

foreach name {LIBERTY RESULTS SDC} {
    if {![info exists ::env($name)]} { error "slack.tcl: $name is not set" }
}
foreach file [list {*}$::env(LIBERTY) $::env(RESULTS)/6_final.odb $::env(RESULTS)/6_final.spef $::env(SDC)] {
    if {![file readable $file]} { error "slack.tcl: $file is missing" }
}

foreach file $::env(LIBERTY) { read_liberty $file }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# An unconstrained design reports an infinite slack, which must never read as a pass.
foreach {side figure} {max setup_slack_ns min hold_slack_ns} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-3} { error "slack.tcl: no constrained $side path" }
    puts [format "%s = %.3f" $figure [sta::time_sta_ui $slack]]
}
