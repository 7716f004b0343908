# Final timing of the routed cal_sar at one corner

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

# Figures
proc figure {name value} {
    puts "FIGURE $name $value"
}

figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]

set cmp_slacks {}
foreach path_end [find_timing_paths -from [get_ports cmp] -path_delay min \
                      -group_path_count 1000 -endpoint_path_count 1] {
    lappend cmp_slacks [sta::time_sta_ui [$path_end slack]]
}
if {[llength $cmp_slacks]} {
    figure cmp_hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$cmp_slacks]]
    figure cmp_hold_paths [llength $cmp_slacks]
}
