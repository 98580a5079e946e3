SIKLO macrowake: settling from clamp release on the drawn macro, half-scale DC input
.include benches/include/fixture.spice

* DAC at half scale: 50 uA differential
IDACP inp 0 75u
IDACN inn 0 25u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* SUPPLY, REFERENCE AND LOGIC
* The reference starts from zero 1 us before EN. The logic inputs come from kit buffers, as
* from the SoC's flops, so the sequencer's input pins see real edges.
VDD vdd 0 {vdd}
XREF iref 0 reference_from delay=0.5u
VRST rst_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
VEN en_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
VCLK clk_src 0 pulse(0 {vdd} 0.1u 1n 1n 30.25n 62.5n)
XBUFR rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
XBUFE en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XBUFC clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XMACRO vdd 0 inp inn outp outn iref t0 t1 t2 en clk rst_n ready siklo_macro
XLOAD outp outn 0 load
CREADY ready 0 5f

* At the default tolerance ngspice can step over a whole clock edge of the sequencer, whose
* flops then sample data from the same edge. The count row catches a count that slips.
.options reltol=3e-4

.control
set num_threads=1
save outp outn ready en xmacro.clamp
* The post averages the last 10 % of the record for the final value, so the record runs
* about 5 us past the release.
tran 2n 8u 0 10n
let vd = v(outp) - v(outn)
meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
let en_to_ready_us = (t_ready - t_en)*1e6
echo "en_to_ready_us = $&en_to_ready_us"
set wr_singlescale
set wr_vecnames
let release = v(xmacro.clamp)
wrdata macrowake.txt vd release ready
.endc
.end
