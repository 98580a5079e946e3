SIKLO tone: THD of a 100 kHz staircase at 1.00 Vppd
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

.param icm=50u ia=0 idc=0

* DAC
BDACP inp 0 I = {icm + idc/2} + {ia}*dac_stair(time, 100k)
BDACN inn 0 I = {icm - idc/2} - {ia}*dac_stair(time, 100k)
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 0
* TRIM
* Code 3, the nominal one, at every corner, not the code that the trim search picks.
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
save outp outn vdd vdd#branch

* TRANSIMPEDANCE
op
let v0 = v(outp) - v(outn)
set v0 = "$&v0"
alterparam idc = 10u
reset
op
let rt = (v(outp) - v(outn) - $v0)/10u
let id = 0.5/rt
let half = id/2

* DAC COMMON MODE
* Where RFB is low (fast) 1 Vppd needs more than 50 uA of amplitude a side, so the common
* mode is raised to the amplitude to keep each side's sink current from going negative.
let cm = 50u
if half > cm
  let cm = half
end
let drive_ua = id*1e6
echo "drive_ua = $&drive_ua"
echo "rt_ohm = $&rt"

* TONE
alterparam idc = 0
alterparam ia = $&half
alterparam icm = $&cm
reset
tran 2n 40u 0 5n
let vd = v(outp) - v(outn)
meas tran isupply avg vdd#branch from=20u to=40u
meas tran vsupply avg v(vdd) from=20u to=40u
let power_mw = -isupply*vsupply*1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata tone.txt vd
.endc
.end
