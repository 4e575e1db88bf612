current_design empico_cal

set period 20.0
create_clock -name clk -period $period [get_ports clk]

# ports
set inputs [get_ports {rst_n start fout}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# Every input is asynchronous to clk and reaches only its own synchroniser, so the paths from
# the ports are false. rst_n drives only the asynchronous resets of the reset synchroniser,
# whose output is timed for recovery and removal.
set_false_path -from [get_ports {rst_n start fout}]

# design rules
set_max_fanout 16 [current_design]

# 5% on-chip variation at both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
