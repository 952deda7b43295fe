current_design cal_sar

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on every cell and net, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports dout]
set_load 0.005 [all_outputs]

# INPUTS
# Every budget counts from CLK at the port, because the comparator's latch is clocked from there and
# not through this block's tree.

# The StrongARM latch evaluates while CLK is low and its set-reset latch holds DOUT through the high
# half period, so DOUT moves only after a falling edge. A decision may take 30 ns of the low half.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dout]
# rst_n is released by a register on the rising edge.
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# OUTPUTS
# The trim array, the rounding unit and the CAL switch must settle before the latch decides at the
# falling edge, so every output is due 5 ns after the rising edge.
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
