SIKLO headroom: tail voltage of every differential pair
.include circuits/siklo_core.spice
.include benches/include/fixture.spice

.param idac=50u clamped=0
IDACP inp 0 {idac}
IDACN inn 0 {idac}
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 {vdd*clamped}
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load

.control
set num_threads=1
let tail_min = 10
foreach mode 0 1
  foreach dac 50u 60u 0
    alterparam clamped = $mode
    alterparam idac = $dac
    reset
    op
    * The stages are simulated as their flat extractions, whose inner nets are named xoa_tail.
    let oa1 = v(xcore.xs1.xoa_tail)
    let oa2 = v(xcore.xs2.xoa_tail)
    let cm1 = v(xcore.xs1.xcm_tail)
    let cm2 = v(xcore.xs2.xcm_tail)
    echo "tails with clamp $mode and DAC $dac: oa1 $&oa1, oa2 $&oa2, cm1 $&cm1, cm2 $&cm2"
    let tails = vector(4)
    let tails[0] = oa1
    let tails[1] = oa2
    let tails[2] = cm1
    let tails[3] = cm2
    if minimum(tails) < tail_min
      let tail_min = minimum(tails)
    end
  end
end
echo "tail_min_v = $&tail_min"
.endc
.end
