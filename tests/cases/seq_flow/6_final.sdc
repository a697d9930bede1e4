###############################################################################
# Created by write_sdc
###############################################################################
current_design lintu_seq
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9300
set_timing_derate -net_delay -late 1.0600
set_timing_derate -cell_check -early 1.0000
set_timing_derate -cell_delay -late 1.0800 [get_cells {result_reg_0}]
