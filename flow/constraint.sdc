source /opt/signoff/sdc.tcl

current_design shrike_logic

# CLOCK
# Tester clock of 100 kHz, in ns.
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every input is driven by a shrike_receiver from the tester's pin. Its worst 20-80 % edge is
# 0.47 ns (ss_cold), printed as slew_ns by the bench receiver under the row receiver_slew, and
# is taken as 0.5 ns. The outputs drive the shifters of the channels (inj, trim_x, trim_y)
# and the tester's pads (busy, done). trim_out drives the next cell's trim_data or a pad,
# so it takes the pad load.
set inputs [all_inputs -no_clocks]
set tester_outputs [get_ports {busy done trim_out}]
set channel_outputs [get_ports {inj[*] trim_x[*] trim_y[*]}]

set_input_transition 0.5 [all_inputs]
set_load 0.03 $channel_outputs
set_load 0.05 $tester_outputs

# The tester changes its inputs and samples the outputs within 40 % of a period of the edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
