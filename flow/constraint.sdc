# ----------------------------------------------------------------------
# constraint.sdc    Timing constraints of annec_cal
# ----------------------------------------------------------------------
current_design annec_cal

set period   1000.0
set io_delay [expr {0.2 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs and outputs
# Inputs may change right at the clock edge, so their earliest arrival
# is the edge itself and the flow repairs hold on the ports.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -max $io_delay -clock clk $inputs
set_input_delay  -min 0.0       -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Derate
# OpenSTA keeps one SDC for every scene, so the derate holds at both
# the slow and the fast corner.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
