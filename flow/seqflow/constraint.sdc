current_design sequencer

# CLOCK
set period 62.5 ;# 16 MHz
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en rst_n}]

# EN and RST_N are asynchronous by design: the two-flop reset synchroniser takes them, and at
# EN's rising edge only its first stage has D unlike its reset value. This also removes the
# clock-gating check that OpenSTA infers on the clock gate's EN pin.
set_false_path -from [get_ports {en rst_n}]

# OUTPUTS
# The analog core is not clocked, so each output only has to settle within half a period.
set_output_delay -max [expr {0.5 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs] ;# buf_2 input of 1.7 fF and its wire into the core
