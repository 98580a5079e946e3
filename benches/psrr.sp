SIKLO psrr: rejection of a ripple on VDD in the burst state
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* DAC at its common mode
IDACP inp 0 50u
IDACN inn 0 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* SUPPLY WITH RIPPLE
* BIAS_ON and the high trim bits come from logic on the same supply, so they carry the ripple too.
VDD vdd 0 dc {vdd} ac 1
XREF iref 0 reference
XCORE vdd 0 inp inn outp outn iref vdd 0 vdd vdd 0 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
save outp outn
ac dec 20 10k 100meg
let rejection = -db(v(outp) - v(outn))
let common = mag((v(outp) + v(outn))/2)
meas ac rejection_low find rejection at=100k
meas ac rejection_high find rejection at=16meg
meas ac common_low find common at=100k
meas ac common_high find common at=16meg
echo "psrr_100k_db = $&rejection_low"
echo "psrr_16meg_db = $&rejection_high"
echo "vcm_gain = $&common_low"
echo "vcm_gain_16meg = $&common_high"
.endc
.end
