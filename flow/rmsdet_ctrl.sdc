# ==============================================================================
# rmsdet_ctrl.sdc -- virtual clock and port budgets of the control logic
# ==============================================================================

current_design rmsdet_ctrl

# The inputs are static pins, so the period only bounds the enable's path. At
# 100 ns it stays within 2 % of the 5 us wake time of the detector.
set period 100.0
create_clock -name trim_clock -period $period

set_input_delay  [expr {0.2 * $period}] -clock trim_clock [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock trim_clock [all_outputs]

# Port loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
