# ROUTED DESIGN AT ONE CORNER
read_liberty $env(SLACK_LIB)
read_db $env(SLACK_RESULTS)/6_final.odb
read_spef $env(SLACK_RESULTS)/6_final.spef
read_sdc $env(SLACK_SDC)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -violators

# WORST SLACK
# A design with no timed path reads as infinite slack, which is refused.
foreach {name limit} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $limit]]
    if {abs($slack) > 1e3} {
        puts stderr "no $name path was timed"
        exit 1
    }
    puts [format "worst %s %.3f" $name $slack]
}
