# -----------------------------------------------------------------------------------------------
# constraint.sdc  Calibration logic at 500 kHz, 5 % on-chip variation
# -----------------------------------------------------------------------------------------------

current_design cal_sar

# Clock
set period 2000
create_clock -name clk -period $period [get_ports clk]

# Ports: the analog blocks around the logic take a fifth of the period each way
set budget [expr {$period * 0.2}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  $budget -clock clk $inputs
set_output_delay $budget -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
