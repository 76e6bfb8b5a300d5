set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set view $::env(FLOW_VIEW)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CONSTRAINTS
# An unclocked register or an unconstrained port would leave its paths out of the slack.
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths at $view"
}

# PATHS
report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 3 \
    > $reports/sta_${view}_setup.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3 \
    > $reports/sta_${view}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/sta_${view}_electrical.rpt

# SLACK
foreach {side name} {max setup min hold} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no $name path was timed at $view"
    }
    puts [format "%s_ns %.3f" $name $slack]
}

# DAC LINES
# Routed delay from the falling edge of clk at its port to the latest DAC line, which the settling
# bench assumes at the slow corners.
if {$view ne "fast"} {
    set fall [expr {[lindex [[get_clocks clk] waveform] 1] * 1e9}]
    set latest 0.0
    set lines [get_ports {dac_p_rp[*] dac_p_rn[*] dac_n_rp[*] dac_n_rn[*]}]
    foreach path [find_timing_paths -to $lines -path_delay max -group_path_count 28] {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        set latest [expr {max($latest, $arrival - $fall)}]
    }
    puts [format "dac_delay_ns %.3f" $latest]
}

# ANTENNAS
if {$::env(FLOW_ANTENNAS)} {
    puts "antenna_nets [check_antennas -report_file $reports/sta_antennas.rpt]"
}
