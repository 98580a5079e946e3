SIKLO wakeup: settling from clamp release, half-scale DC input, with the sequencer
.include circuits/siklo_core.spice
.include benches/include/fixture.spice
.include benches/include/sequencer_cosim.spice

* DAC at half scale: 50 uA differential
IDACP inp 0 75u
IDACN inn 0 25u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* SUPPLY, REFERENCE AND LOGIC
* The reference starts from zero 1 us before EN, the lead that the pin table asks of the SoC.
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
save outp outn clamp ready en
* The post averages the last 10 % of the record for the final value, so the record runs
* about 5 us past the release.
tran 2n 8u 0 10n
let vd = v(outp) - v(outn)
meas tran t_release when v(clamp)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_en when v(en)=0.9 rise=1
let en_to_ready_us = (t_ready - t_en)*1e6
echo "en_to_ready_us = $&en_to_ready_us"
set wr_singlescale
set wr_vecnames
let release = v(clamp)
wrdata wakeup.txt vd release ready
.endc
.end
