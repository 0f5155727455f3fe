# Decimator timing, fast mode
current_design decimator

# Clock at 4.096 MHz
set period 244.140625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparators decide after the rising edge and the logic samples on the falling one,
# so the inputs count from the rising edge with the 50 ns comparator budget and some slack for the buffer.
set inputs [list [get_ports c1] [get_ports c2] [get_ports rst_n]]
set_input_delay -max 60 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# Outputs are read by the next rising edge
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
