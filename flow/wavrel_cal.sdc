current_design wavrel_cal

# 8 MHz bench reference clock
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# osc and start have no phase relation to clk, and only their two-stage
# synchronisers sample them
set_false_path -from [get_ports osc]
set_false_path -from [get_ports start]
