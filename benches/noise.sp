SIKLO noise: differential output noise from 10 kHz to 1 MHz, worst trim code
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* DAC
IDACP inp 0 dc 50u ac 1
IDACN inn 0 dc 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 0
.param code=0
VT0 t0 0 {vdd*(code - 2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
let worst = 0
let worst_code = -1
let code = 0
while code < 8
  alterparam code = $&code
  reset
  noise v(outp,outn) IDACP dec 20 10k 1meg
  let vn = onoise_total*1e6
  echo "vn_code$&code = $&vn"
  if vn > worst
    let worst = vn
    let worst_code = code
  end
  let code = code + 1
end

* The band's thermal floor of RFB alone, 8kT*RFB over 10 kHz to 1 MHz
let floor_uv = sqrt(8*1.380649e-23*300*5000*990e3)*1e6
echo "rfb_floor_uvrms = $&floor_uv"
if worst > floor_uv
  echo "vn_uvrms = $&worst"
  echo "worst_code = $&worst_code"
else
  echo "error: total noise below the RFB floor, the resistors are silent"
end

* DENSITY AT THE WORST CODE
* The spectrum is the plot before the integrated noise that .noise leaves current.
alterparam code = $&worst_code
reset
noise v(outp,outn) IDACP dec 20 10k 10meg
setplot previous
let density_nv = onoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_nv
.endc
.end
