SIKLO offset: differential output offset with mismatch
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* DAC at its common mode, no differential current
IDACP inp 0 50u
IDACN inn 0 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 0
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
