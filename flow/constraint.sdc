# Sequencer constraints, read by the stock flow and again by flow/run.py on the routed design

current_design sequencer

# Strobe
# A tester strobe is slow, so we time it at a round 20 ns rather than at any one tester's rate.
set period 20.0
create_clock -name strobe -period $period [get_ports strobe]
set_clock_uncertainty -setup 0.2 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# Tester inputs and outputs
# The tester moves its inputs no earlier than the strobe edge and compares the outputs at 80% of
# the period, so both budgets are a fraction of the period and the minimum delays are zero.
set io_fraction 0.2
set tester_inputs [get_ports {test_en rst_n}]
set_input_delay -clock strobe -max [expr {$period * $io_fraction}] $tester_inputs
set_input_delay -clock strobe -min 0.0 $tester_inputs
set_output_delay -clock strobe -max [expr {$period * $io_fraction}] [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]

# rst_n is an asynchronous reset on every register. We time its release like test_en because
# the tester program releases it from its own timing generator, so the recovery and removal
# checks against the strobe stay in the reports and no exception is needed.

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
