# Sequencer constraints

current_design dac_logic

# Tester clock, 250 kHz
create_clock -name tclk -period 4000 [get_ports tclk]
set_clock_uncertainty 0.5 [get_clocks tclk]

# Port budgets at a fifth of the period
set io_budget 800
set_input_delay $io_budget -clock tclk [get_ports {en test_en code[*]}]
set_output_delay $io_budget -clock tclk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en test_en code[*]}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
