# Final timing at one corner

# Load the routed block with one corner's Liberty
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_spef $::env(CTRL_RESULTS)/6_final.spef

# Constrain as built
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# Refuse constraints that leave endpoints or clocks out
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
    error "check_setup is not clean at corner $::env(CTRL_CORNER)"
}

# Refuse slew, capacitance and fanout violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
if {$electrical > 0} {
    error "$electrical slew, capacitance or fanout violations at corner $::env(CTRL_CORNER)"
}

# Print the worst paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap input} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input} -digits 3
report_checks -path_delay max -from [get_clocks TLATCH] -to [get_clocks TCK] -digits 3
report_checks -path_delay max -from [get_clocks TCK] -to [get_clocks TLATCH] -digits 3

# Print the figures of this corner
puts "corner $::env(CTRL_CORNER) antenna_nets [check_antennas]"
foreach {name side} {setup max hold min} {
    puts "corner $::env(CTRL_CORNER) $name [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $side]]]"
}
