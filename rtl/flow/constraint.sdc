# firmax_cal constraints

current_design firmax_cal

# clock at 500 kHz
set period 2000.0
create_clock -name clk -period $period [get_ports clk]

# inputs and outputs
# en, hold, cmp, refok and rst_n are asynchronous to clk, and the outputs go to
# the analog core. Budgeting a fifth of the period at each side keeps every path
# timed without a false path.
# refok also reaches the asynchronous set of the lost-reference flag through a
# gate with the armed flop, and the recovery and removal checks of that pin are
# kept within the same budget. A set released near an edge can only meet a flag
# that already holds 1, or its clear at a start edge, and either is read through
# two stages, so no exception is needed there.
set io_delay [expr {$period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
