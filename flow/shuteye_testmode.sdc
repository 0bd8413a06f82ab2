# Constraints of the test-mode logic

# Clocks
# clk is the oscillator, at most 60 kHz; tck is the tester's 1 MHz clock.
create_clock -name clk -period 15000 [get_ports clk]
create_clock -name tck -period 1000 [get_ports tck]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks are unrelated. The gate reaches tck through a two-flop
# synchroniser and nothing comes back, so no path between them is timed.
set_clock_groups -asynchronous -group clk -group tck

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port electrical
# The outputs are taken to feed logic on the same die, not a pad.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Tester inputs
# rst_n and test_en are the asynchronous clears of both domains. Only with
# test_en high does either matter, and then the tester drives both, at the
# falling edge of tck within 20 ns, so their release is timed against tck
# (recovery, removal and the clock gate's enable). Against clk they are
# asynchronous, which the clock groups leave untimed.
set tester_inputs [get_ports {rst_n test_en}]
set_input_delay -clock tck -clock_fall -max 20 $tester_inputs
set_input_delay -clock tck -clock_fall -min -20 $tester_inputs

# Tester strobes
# sdo and sdo_valid leave flops on the rising edge of tck, and the tester
# strobes them at the next falling edge with 20 ns of setup and of hold.
set tester_outputs [get_ports {sdo sdo_valid}]
set_output_delay -clock tck -clock_fall -max 20 $tester_outputs
set_output_delay -clock tck -clock_fall -min -20 $tester_outputs
