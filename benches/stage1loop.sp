SIKLO stage1 loop: OA1's differential loop with the drawn first stage in place

.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
XREF iref 0 reference

* DAC
IDACP inp 0 dc 50u
IDACN inn 0 dc 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* CORE
XBIAS vdd 0 iref vdd vcm ib_oa1 ib_cm1 ib_oa2 ib_cm2 bias
XS1 vdd 0 inp inn v1p v1n oa1p oa1n outp outn vcm ib_oa1 ib_cm1 clamp trim0 trim1 trim2 stage1
XS2 vdd 0 v1p v1n outp outn outp outn vcm ib_oa2 ib_cm2 clamp trim0 trim1 trim2 stage2

* LOOP BREAK
* OA1's outputs reach V1 through 0 V sources, and a current source drives the amplifier side.
VBREAKP v1p oa1p dc 0
VBREAKN v1n oa1n dc 0
IBREAKP 0 oa1p dc 0
IBREAKN 0 oa1n dc 0

* LOAD
XLOAD outp outn 0 load

* MODE AND TRIM
VCLAMP clamp 0 dc 0
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0

.control
set num_threads=1
save v(v1p) v(v1n) vbreakp#branch vbreakn#branch

* WORST CASE
* Kept in the constant plot, so every later analysis sees and updates it.
setplot const
let supply = @vdd[dc]
let pm_deg = 1000
let ugf_mhz = 0
let cases = 0

foreach clamped 0 1
  let level = $clamped * supply
  alter vclamp dc = $&level
  foreach code 0 7
    let level = ($code - 2 * floor($code / 2)) * supply
    alter vtrim0 dc = $&level
    let level = (floor($code / 2) - 2 * floor($code / 4)) * supply
    alter vtrim1 dc = $&level
    let level = floor($code / 4) * supply
    alter vtrim2 dc = $&level
    set usable = 1

    * VOLTAGE INJECTION
    set before = $curplot
    alter vbreakp acmag = 0.5
    alter vbreakn acmag = 0.5
    alter vbreakn acphase = 180
    ac dec 40 1k 3g
    alter vbreakp acmag = 0
    alter vbreakn acmag = 0
    set voltage_run = $curplot
    strcmp same $voltage_run $before
    if $same = 0
      set usable = 0
    else
      let network_voltage = v(v1p) - v(v1n)
    end

    * CURRENT INJECTION
    alter ibreakp acmag = 0.5
    alter ibreakn acmag = 0.5
    alter ibreakn acphase = 180
    ac dec 40 1k 3g
    alter ibreakp acmag = 0
    alter ibreakn acmag = 0
    set current_run = $curplot
    strcmp same $current_run $voltage_run
    if $same = 0
      set usable = 0
    end

    * RETURN RATIO
    * Middlebrook's double injection, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
    set crossed = 0
    if $usable = 1
      let network_current = -(vbreakp#branch - vbreakn#branch)
      let t = 1 / ({$voltage_run}.network_voltage + network_current) - 1
      let tdb = db(t)
      let tre = real(t)
      let tim = imag(t)
      let points = length(tdb)
      let above = tdb gt 0
      let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
      let first = tdb[0]
      let last = tdb[points-1]
      if crossings > 0.5 and first > 0 and last < 0
        set crossed = 1
      end
    end

    * PHASE MARGIN AT EVERY CROSSOVER
    if $crossed = 1
      let pm = 1000
      let ugf = 0
      let number = 1
      while number < crossings + 0.5
        meas ac crossover when tdb=0 cross=$&number > /dev/null
        meas ac real_part find tre at=$&crossover > /dev/null
        meas ac imaginary_part find tim at=$&crossover > /dev/null
        let margin = 180 + 180 / pi * ph(real_part + j(imaginary_part))
        if margin > 180
          let margin = margin - 360
        end
        if margin < pm
          let pm = margin
          let ugf = crossover / 1e6
        end
        let number = number + 1
      end
      echo "pm_clamp{$clamped}_code{$code}_deg = $&pm"
      if pm < pm_deg
        let pm_deg = pm
        let ugf_mhz = ugf
      end
      let cases = cases + 1
    else
      echo "Error: no crossover of OA1 with clamp $clamped at code $code between 1 kHz and 3 GHz"
    end
  end
end

* FIGURE
if cases = 4
  print pm_deg ugf_mhz
else
  echo "Error: pm_deg is missing a case"
end
.endc

.end
