SIKLO idle: power-down current with EN low, with the routed sequencer and its clock tree
.include circuits/siklo_core.spice
.include benches/include/fixture.spice
.include circuits/sequencer_routed.spice

* DAC and reference off
.param idac=0
IDACP inp 0 {idac}
IDACN inn 0 {idac}
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port
RREF iref 0 10meg
CREF iref 0 1p

* SUPPLY AND LOGIC
.param clock=1
VDD vdd 0 {vdd}
VRST rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
VEN en 0 0
VCLK clk 0 pulse(0 {vdd*clock} 0.1u 1n 1n 30.25n 62.5n)
XSEQ bias_on clamp clk en ready rst_n vdd 0 sequencer_routed
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
save vdd#branch bias_on clamp ready inp

* CLOCK RUNNING
* Averaged over 32 whole clock periods, well after the reset.
tran 1n 3u 0 5n
meas tran i_run avg vdd#branch from=1u to=3u
let i_pd_ua = -1e6*i_run
echo "i_pd_ua = $&i_pd_ua"

* CLOCK STOPPED
alterparam clock = 0
reset
tran 1n 3u 0 5n
meas tran i_stop avg vdd#branch from=1u to=3u
let i_pd_stopped_ua = -1e6*i_stop
echo "i_pd_stopped_ua = $&i_pd_stopped_ua"

* DAC LEFT ON
alterparam clock = 1
alterparam idac = 50u
reset
tran 1n 3u 0 5n
meas tran i_dac avg vdd#branch from=1u to=3u
meas tran v_inp_dac_on avg v(inp) from=1u to=3u
let i_pd_dac_on_ua = -1e6*i_dac
echo "i_pd_dac_on_ua = $&i_pd_dac_on_ua"
.endc
.end
