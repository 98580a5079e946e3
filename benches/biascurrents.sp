SIKLO bias currents: the four outputs of the bias block into the op amps and CMFB amplifiers

.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
XREF iref_source 0 reference
VIREF iref_source iref dc 0

* DAC
IDACP inp 0 dc 50u
IDACN inn 0 dc 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* CORE
* Each bias output reaches its stage through a 0 V source that reads its current.
XBIAS vdd 0 iref vdd vcm ib_oa1 ib_cm1 ib_oa2 ib_cm2 bias
VOA1 load_oa1 ib_oa1 dc 0
VCM1 load_cm1 ib_cm1 dc 0
VOA2 load_oa2 ib_oa2 dc 0
VCM2 load_cm2 ib_cm2 dc 0
XS1 vdd 0 inp inn v1p v1n v1p v1n outp outn vcm load_oa1 load_cm1 clamp trim0 trim1 trim2 stage1
XS2 vdd 0 v1p v1n outp outn outp outn vcm load_oa2 load_cm2 clamp trim0 trim1 trim2 stage2
XLOAD outp outn 0 load

* MODE AND TRIM
VCLAMP clamp 0 dc 0
VTRIM0 trim0 0 dc {vdd}
VTRIM1 trim1 0 dc {vdd}
VTRIM2 trim2 0 dc 0

.control
set num_threads=1
op
let reference = viref#branch
let outputs = vector(4)
let outputs[0] = voa1#branch
let outputs[1] = vcm1#branch
let outputs[2] = voa2#branch
let outputs[3] = vcm2#branch
let errors = 100 * abs(outputs / reference - 1)
let iref_ua = reference * 1e6
let ib_oa1_ua = outputs[0] * 1e6
let ib_cm1_ua = outputs[1] * 1e6
let ib_oa2_ua = outputs[2] * 1e6
let ib_cm2_ua = outputs[3] * 1e6
let error_pct = maximum(errors)
print iref_ua ib_oa1_ua ib_cm1_ua ib_oa2_ua ib_cm2_ua error_pct
.endc

.end
