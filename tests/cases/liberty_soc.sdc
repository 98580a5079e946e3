# CLOCK
create_clock -name clk -period 62.5 [get_ports clk] ;# 16 MHz
set_propagated_clock [all_clocks]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay 12.5 -clock clk [get_ports {en_request trim[*]}]
set_output_delay 12.5 -clock clk [get_ports ready_sync]
set_load 0.005 [get_ports ready_sync]

# ASYNCHRONOUS MACRO INPUTS
# The macro takes EN and RST_N through its own reset synchroniser, so no path into them is
# timed. RST_N also clears the SoC's own flops asynchronously.
set_false_path -through [get_pins macro/EN]
set_false_path -from [get_ports rst_n]
