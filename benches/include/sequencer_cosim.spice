.subckt sequencer_cosim VDD VSS CLK EN RST_N BIAS_ON CLAMP READY

* INPUT BRIDGES
Ainput [RST_N EN CLK] [rst_n_digital en_digital clk_digital] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* VERILATED RTL
* d_cosim maps the first node of each list to the most significant bit of the vector,
* so the lists follow din = {rst_n, en, clk} and dout = {ready, clamp, bias_on}.
* The output delay stands for the clock-to-output time of the flops.
Asequencer [rst_n_digital en_digital clk_digital] [ready_digital clamp_digital bias_on_digital] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/seq/sequencer_cosim.so" delay=0.3n

* OUTPUT BRIDGES
Aoutput [bias_on_digital clamp_digital ready_digital] [bias_on_bridge clamp_bridge ready_bridge] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* KIT BUFFERS
Xbias_on bias_on_bridge VSS VSS VDD VDD BIAS_ON sky130_fd_sc_hd__buf_2
Xclamp clamp_bridge VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xready ready_bridge VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends sequencer_cosim
