# LINTU sequencer: 10 MHz tester clock

current_design lintu_seq

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Budgets are wide because the tester and the analog blocks are slow. The
# asynchronous reset and test are timed like the other inputs so that their
# recovery, removal and synchroniser paths stay constrained.
set_input_delay -clock clk -max 30.0 $inputs
set_input_delay -clock clk -min 2.0 $inputs
set_output_delay -clock clk -max 30.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
