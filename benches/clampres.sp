SIKLO clampres: charge left on C1 and C2 just before release
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* DAC at full scale: 100 uA differential
IDACP inp 0 100u
IDACN inn 0 0
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* BIAS STATE
* Bias on and clamp closed for the 16 cycles of the sequencer's BIAS state.
VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

* Both capacitor pairs start charged as at the end of a full-scale burst, with the virtual
* grounds at mid-supply, where the clamp's devices have the least gate drive.
.ic v(xcore.v1p)={0.55*vdd+0.4} v(xcore.v1n)={0.55*vdd-0.4} v(outp)={0.55*vdd+0.3} v(outn)={0.55*vdd-0.3}
+ v(inp)={0.55*vdd} v(inn)={0.55*vdd} v(xcore.xs2.bp)={0.55*vdd} v(xcore.xs2.bn)={0.55*vdd}

.control
set num_threads=1
save inp inn outp outn xcore.v1p xcore.v1n xcore.xs2.bp xcore.xs2.bn
tran 1n 1u 0 5n uic
let c1p = abs(v(inp) - v(xcore.v1n))
let c1n = abs(v(inn) - v(xcore.v1p))
let c2p = abs(v(xcore.xs2.bp) - v(outn))
let c2n = abs(v(xcore.xs2.bn) - v(outp))
meas tran start_c1 find c1n at=1n
meas tran left_c1p find c1p at=0.99u
meas tran left_c1n find c1n at=0.99u
meas tran left_c2p find c2p at=0.99u
meas tran left_c2n find c2n at=0.99u
let left = vector(4)
let left[0] = left_c1p
let left[1] = left_c1n
let left[2] = left_c2p
let left[3] = left_c2n
let vc_max_mv = 1e3*maximum(left)
echo "vc_max_mv = $&vc_max_mv"
.endc
.end
