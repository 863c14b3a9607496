# ==============================================================================
#  posta_ctrl.sdc    Timing constraints of the controller
# ==============================================================================

current_design posta_ctrl

# 20 kHz sampling clock
set period 50000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# rst_n and mode are asynchronous and enter through synchronisers. They get
# an input delay of a fifth of the period like any other port.
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {rst_n mode}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n mode}]
set_load 0.02 [all_outputs]

# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late  1.05
