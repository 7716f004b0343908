# cal_sar constraints, times in ns and loads in pF

# Clock
create_clock -name clk -period 10000 [get_ports clk]

# Drivers and loads
# Every port meets a transistor inverter of the analog blocks, about 5 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port delays count from the mean clock arrival at the registers once the tree
# is built, and from the clock port before that.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision
# cmp settles 55 to 115 ns after the falling edge and holds through the rising
# edge that reads it. The same edge lowers cmp_en, and only then does the
# comparator clear cmp. We take no credit for that clear delay, so -min is 0
# and the hold slack of cmp is a lower bound.
set_input_delay -min 0 {*}$outside [get_ports cmp]
set_input_delay -max 115 {*}$outside -clock_fall -add_delay [get_ports cmp]

# Enable
# en is asynchronous. It clears every flop at once and its release enters the
# two-edge synchroniser, so it gets a bound of 10 ns to the clear pins instead
# of a clocked check, and no removal check.
set_input_delay 0 {*}$outside [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Outputs
# The analog blocks act on these levels at the next clock edge of either
# polarity, and the DAC and gain stage need most of the half period to settle.
# An output delay of 4800 ns at both edges leaves 200 ns from the launching edge.
set analog_outputs [get_ports {rstb cmp_en trim[*] done}]
set_output_delay -max 4800 {*}$outside $analog_outputs
set_output_delay -max 4800 {*}$outside -clock_fall -add_delay $analog_outputs
set_output_delay -min 0 {*}$outside -add_delay $analog_outputs
set_output_delay -min 0 {*}$outside -clock_fall -add_delay $analog_outputs
