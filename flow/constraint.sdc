# -----------------------------------------------------------------------------------------------
# constraint.sdc  Calibration logic at 500 kHz, 5 % on-chip variation
# -----------------------------------------------------------------------------------------------

current_design cal_sar

# Clocks
set period 2000
create_clock -name clk  -period $period [get_ports clk]
create_clock -name tout -period $period [get_ports tout]

# tout gates the clock-lost latch, whose output stops the gated clock and forces every output at
# once. tout and rst_n, which clears the latch, both come without regard to clk, so the two
# clocks are not timed against each other.
set_clock_groups -asynchronous -group clk -group tout

# Ports: the analog blocks around the logic take a fifth of the period each way
set budget [expr {$period * 0.2}]
set inputs [delete_from_list [all_inputs] [get_ports {clk tout}]]
set_input_delay  $budget -clock clk $inputs
set_output_delay $budget -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $inputs [get_ports tout]]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
