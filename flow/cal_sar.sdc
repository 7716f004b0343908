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
# The comparator precharges for 29 to 84 ns after every clock edge and then
# decides, so cmp settles within 140 ns of each edge at 1 mV overdrive (300 ns
# allowed here) and holds until the next decision. Both banks of the search
# register read it, and trim follows it through logic alone. We take no credit
# for the precharge, so -min is 0 and the hold slack of cmp is a lower bound.
set_input_delay -max 300 {*}$outside [get_ports cmp]
set_input_delay -max 300 {*}$outside -clock_fall -add_delay [get_ports cmp]
set_input_delay -min 0 {*}$outside -add_delay [get_ports cmp]
set_input_delay -min 0 {*}$outside -clock_fall -add_delay [get_ports cmp]

# Enable
# en is asynchronous. It clears every flop at once and its release enters the
# two-edge synchroniser, so it gets a bound of 10 ns to the clear pins instead
# of a clocked check, and no removal check. The clears of the search register
# come from the synchroniser, each from a flop of the opposite edge, and are
# timed as recovery and removal.
set_input_delay 0 {*}$outside [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Outputs
# The analog blocks act on these levels at the next clock edge of either
# polarity, and the DAC and gain stage need most of the half period to settle.
# An output delay of 4500 ns at both edges asks trim to follow cmp within
# 500 ns of the edge that started the decision.
set analog_outputs [get_ports {rstb cmp_en trim[*] done}]
set_output_delay -max 4500 {*}$outside $analog_outputs
set_output_delay -max 4500 {*}$outside -clock_fall -add_delay $analog_outputs
set_output_delay -min 0 {*}$outside -add_delay $analog_outputs
set_output_delay -min 0 {*}$outside -clock_fall -add_delay $analog_outputs
