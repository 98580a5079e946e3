SIKLO sequencer gate-level netlist on kit cells, power-up and wake-up start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/sequencer_gl.spice
.param vdd=1.8

* SUPPLY AND INPUTS
* VDD ramps from 0 V with RST_N low, RST_N rises 100 ns after the ramp, then the clock starts.
VDD vdd 0 PWL(0 0 200n {vdd})
VRST rst_n 0 PWL(0 0 300n 0 301n {vdd})
VCLK clk 0 PULSE(0 {vdd} 406n 1n 1n 30.25n 62.5n)
VEN en 0 PWL(0 0 1u 0 1.001u {vdd})

* SEQUENCER AND LOADS
Xsequencer clk en rst_n bias_on clamp ready vdd 0 sequencer_gl
Cbias_on bias_on 0 20f
Cclamp clamp 0 20f
Cready ready 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 1.4u
wrdata sequencer_gl.txt v(vdd) v(en) v(clk) v(bias_on) v(clamp) v(ready)
.endc
.end
