SIKLO overload: output levels past full scale and recovery from them
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* DAC OVERLOAD
* Half scale (50 uA differential), then twice full scale (200 uA differential) from 2 us to 7 us.
* The common mode stays at 50 uA, so INN sources current during the overload.
IDACP inp 0 pwl(0 75u 2u 75u 2.001u 150u 7u 150u 7.001u 75u)
IDACN inn 0 pwl(0 25u 2u 25u 2.001u -50u 7u -50u 7.001u 25u)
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
save outp outn
tran 2n 17u 0 5n
let vd = v(outp) - v(outn)
meas tran outp_high max v(outp)
meas tran outn_high max v(outn)
meas tran outp_low min v(outp)
meas tran outn_low min v(outn)
meas tran vd_high max vd
meas tran vd_low min vd
let vout_max_v = outp_high
if outn_high > outp_high
  let vout_max_v = outn_high
end
let vout_min_v = outp_low
if outn_low < outp_low
  let vout_min_v = outn_low
end
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
echo "vd_max_v = $&vd_high"
echo "vd_min_v = $&vd_low"
* The post takes the settling from the end of the overload.
set wr_singlescale
set wr_vecnames
wrdata overload.txt vd
.endc
.end
