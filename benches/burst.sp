SIKLO burst: half-scale DC until READY, then a full-scale 200 kHz tone
.include circuits/siklo_core.spice
.include benches/include/fixture.spice
.include benches/include/sequencer_cosim.spice

* DAC
* The SoC starts the burst when READY rises, so the tone is gated by READY.
BDACP inp 0 I = 50u + (v(ready) > {vdd/2} ? 50u*dac_stair(time, 200k) : 25u)
BDACN inn 0 I = 50u - (v(ready) > {vdd/2} ? 50u*dac_stair(time, 200k) : 25u)
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* SUPPLY, REFERENCE AND LOGIC
VDD vdd 0 {vdd}
XREF iref 0 reference_from delay=0.5u
VRST rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
VEN en 0 pwl(0 0 1.5u 0 1.501u {vdd})
VCLK clk 0 pulse(0 {vdd} 0.1u 1n 1n 30.25n 62.5n)
XSEQ vdd 0 clk en rst_n bias_on clamp ready sequencer_cosim
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
save outp outn ready
tran 2n 18u 0 5n
let vd = v(outp) - v(outn)
meas tran t_ready when v(ready)=0.9 rise=1
let ready_us = (t_ready - 1.5u)*1e6
echo "ready_us = $&ready_us"

* One whole tone period, 3 us after READY
let from = t_ready + 3u
let to = t_ready + 8u
meas tran vmax max vd from=$&from to=$&to
meas tran vmin min vd from=$&from to=$&to
let vout_vppd = vmax - vmin
echo "vout_vppd = $&vout_vppd"
.endc
.end
