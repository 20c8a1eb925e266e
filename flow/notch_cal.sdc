#------------------------------------------------------------------------------
# notch_cal.sdc  Timing constraints of the calibration controller
#------------------------------------------------------------------------------
current_design notch_cal

set period   50.0
set io_share 0.2

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
# rst_n, track_en and ovr_en enter synchronisers. They keep the input delay
# of the other inputs, which bounds the path to each first stage.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
