# Final timing of the routed cal_sar at one corner

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(CAL_SAR_LIB)
read_db $::env(CAL_SAR_ODB)

# The SDC places its port delays on the built tree, and its set_load is only
# timed right once the parasitics are read again after it.
read_spef $::env(CAL_SAR_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)
read_spef $::env(CAL_SAR_SPEF)

# Checks of the setup
# Outputs left open (the spare side of conb_1, the CTS dummy load) carry no
# parasitics, so they are listed for the caller to tell apart.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -quiet -hierarchical * -filter "direction == output"] {
    if {[$pin net] eq "NULL"} {
        puts "FLOATING [get_full_name $pin]"
    }
}
puts "CHECK_SETUP_BEGIN"
check_setup -verbose
puts "CHECK_SETUP_END"

# Path reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -from [get_ports cmp] -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -through [get_ports cmp] -to [get_ports {trim[*]}] -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -path_group asynchronous -group_path_count 5 -digits 3
report_checks -path_delay min -path_group asynchronous -group_path_count 5 -digits 3

# Figures
proc figure {name value} {
    puts "FIGURE $name $value"
}

figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]

# recovery and removal of the search register's clears
proc async_slack {min_max name} {
    set slacks {}
    foreach path_end [find_timing_paths -path_group asynchronous -path_delay $min_max \
                          -group_path_count 1000 -endpoint_path_count 1] {
        lappend slacks [sta::time_sta_ui [$path_end slack]]
    }
    if {[llength $slacks]} {
        figure ${name}_paths [llength $slacks]
        return [tcl::mathfunc::min {*}$slacks]
    }
}
set recovery [async_slack max recovery]
set removal [async_slack min removal]
if {$recovery ne ""} { figure recovery_slack_ns [format %.4f $recovery] }
if {$removal ne ""} { figure removal_slack_ns [format %.4f $removal] }

# cmp through to trim
set through {}
foreach path_end [find_timing_paths -from [get_ports cmp] -to [get_ports {trim[*]}] -path_delay max \
                      -group_path_count 1000 -endpoint_path_count 1] {
    lappend through [sta::time_sta_ui [$path_end slack]]
}
if {[llength $through]} {
    figure cmp_trim_slack_ns [format %.4f [tcl::mathfunc::min {*}$through]]
}

set cmp_slacks {}
foreach path_end [find_timing_paths -from [get_ports cmp] -path_delay min \
                      -group_path_count 1000 -endpoint_path_count 1] {
    lappend cmp_slacks [sta::time_sta_ui [$path_end slack]]
}
if {[llength $cmp_slacks]} {
    figure cmp_hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$cmp_slacks]]
    figure cmp_hold_paths [llength $cmp_slacks]
}
