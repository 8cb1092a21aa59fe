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

# Port delays count from the registers' mean clock arrival once the tree is
# built, because the registers that drive the table inputs and read the code sit
# on the same clock at the macro's user. Before the tree they count from clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# table writes come from registers on clk
set table_inputs [get_ports {table_write table_step* table_code* table_dwell*}]
set_input_delay {*}$outside -max 2.0 $table_inputs
set_input_delay {*}$outside -min 0.2 $table_inputs

# The laser shot and rst_n have no clock. The shot sets the capture flop and
# rst_n clears the reset synchroniser, so each wire keeps a bound and has no
# hold or removal check.
set_max_delay -ignore_clock_latency 1.5 -from [get_ports {shot rst_n}]
set_false_path -hold -from [get_ports {shot rst_n}]

# The DAC takes the code bits without a clock, so they must all arrive between
# the edge and 2.0 ns after it.
set code_outputs [get_ports {code* busy}]
set_output_delay {*}$outside -max [expr {$period - 2.0}] $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs
