SIKLO sequencer through d_cosim, EN pulse with the clock stopped before EN falls
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/sequencer_cosim.spice
.param vdd=1.8

* SUPPLY AND INPUTS
* EN rises half a clock period after a CLK edge, and the clock stops low after 80 periods.
VDD vdd 0 {vdd}
VRST rst_n 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 31n 1n 1n 30.25n 62.5n 80)
VEN en 0 PWL(0 0 1u 0 1.001u {vdd} 5.5u {vdd} 5.501u 0)

* SEQUENCER AND LOADS
Xsequencer vdd 0 clk en rst_n bias_on clamp ready sequencer_cosim
Cbias_on bias_on 0 20f
Cclamp clamp 0 20f
Cready ready 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 6u
wrdata sequencer_cosim.txt v(en) v(clk) v(bias_on) v(clamp) v(ready)
.endc
.end
