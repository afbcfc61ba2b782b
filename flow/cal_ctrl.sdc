current_design cal_ctrl

set period 20.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# A 1 mV decision of the drawn comparator takes up to 4.93 ns (slow_hot), and its
# inverter follows, so cmp gets half the period.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
