SIKLO startup: supply ramp from 0 V, state at clamp release
.include circuits/siklo_core.spice
.include benches/include/fixture.spice
.include benches/include/sequencer_cosim.spice

* DAC at its common mode
IDACP inp 0 50u
IDACN inn 0 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* SUPPLY, REFERENCE AND LOGIC
* VDD ramps over 20 us, EN follows it and RST_N rises 1 us after the ramp.
VDD vdd 0 pwl(0 0 20u {vdd})
XREF iref 0 reference
VEN en 0 pwl(0 0 20u {vdd})
VRST rst_n 0 pwl(0 0 21u 0 21.001u {vdd})
VCLK clk 0 pulse(0 {vdd} 0.1u 1n 1n 30.25n 62.5n)
XSEQ vdd 0 clk en rst_n bias_on clamp ready sequencer_cosim
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
save vdd vdd#branch clamp ready outp outn xcore.v1p xcore.v1n
tran 5n 32u 0 20n
meas tran t_release when v(clamp)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1

* SUPPLY CURRENT
let to = t_release + 62.5n
meas tran i_release avg vdd#branch from=$&t_release to=$&to
meas tran i_settled avg vdd#branch from=30u to=32u
let supply_pct = 100*i_release/i_settled
echo "supply_pct = $&supply_pct"

* COMMON MODE AGAINST 0.55 VDD
let cm1 = abs((v(xcore.v1p) + v(xcore.v1n))/2 - 0.55*v(vdd))
let cm2 = abs((v(outp) + v(outn))/2 - 0.55*v(vdd))
meas tran cm1_release find cm1 at=$&t_release
meas tran cm2_release find cm2 at=$&t_release
let cm_mv = 1e3*cm1_release
if cm2_release > cm1_release
  let cm_mv = 1e3*cm2_release
end
echo "cm_mv = $&cm_mv"
.endc
.end
