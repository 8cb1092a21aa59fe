# gain_sequencer: 200 MHz on clk
current_design gain_sequencer

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# table writes and the reset release come from registers on clk
set table_inputs [get_ports {table_write table_step* table_code* table_dwell* rst_n}]
set_input_delay -clock clk -max 2.0 $table_inputs
set_input_delay -clock clk -min 0.2 $table_inputs

# The laser shot has no clock and its only load is the synchroniser's first
# stage. Its wire to that flop keeps a bound, and it has no hold check.
set_max_delay -ignore_clock_latency 1.5 -from [get_ports shot]
set_false_path -hold -from [get_ports shot]

# the DAC's code register samples on clk
set_output_delay -clock clk -max 1.0 [get_ports {code* busy}]
set_output_delay -clock clk -min 0.0 [get_ports {code* busy}]
