SIKLO loop gain of each amplifier in place, differential and common mode

.include circuits/siklo_core.spice
.include benches/include/fixture.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
XREF iref 0 reference

* DAC
* Common mode only, 50 uA a pin: the loops are measured about the idle operating point.
IDACP inp 0 dc 50u
IDACN inn 0 dc 50u
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port

* CORE
XBIAS vdd 0 iref vdd vcm ib_oa1 ib_cm1 ib_oa2 ib_cm2 bias
XS1 vdd 0 inp inn v1p v1n oa1p oa1n outp outn vcm ib_oa1 ib_cm1 clamp trim0 trim1 trim2 stage1
XS2 vdd 0 v1p v1n outp outn oa2p oa2n vcm ib_oa2 ib_cm2 clamp trim0 trim1 trim2 stage2

* LOOP BREAKS
* Each amplifier output reaches its network through a 0 V source, and a current source
* drives the amplifier side. Both are idle except during their own injection runs.
VBREAKP1 v1p oa1p dc 0
VBREAKN1 v1n oa1n dc 0
IBREAKP1 0 oa1p dc 0
IBREAKN1 0 oa1n dc 0
VBREAKP2 outp oa2p dc 0
VBREAKN2 outn oa2n dc 0
IBREAKP2 0 oa2p dc 0
IBREAKN2 0 oa2n dc 0

* LOAD
XLOAD outp outn 0 load

* MODE AND TRIM
* The clamp step serves only the settling run. Operating points take the dc value. The trim
* sources start at code 0, and the control section sets codes 0, 7 and 3 in turn.
VCLAMP clamp 0 dc 0 pwl(0 0 100n 0 110n {vdd})
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0

* OPERATING POINT GUESSES
* Newton from the default start does not converge on this circuit. The control section
* replaces the nominal 0.55 VDD with settled values, one mode at a time, and resets.
* A guess helps only within a few mV. The settling run starts from the nominal ones, because
* .if cannot leave them out without breaking the kit's parameters.
.param guess_outp={0.55*vdd} guess_outn={0.55*vdd} guess_v1p={0.55*vdd} guess_v1n={0.55*vdd}
.param guess_inp={0.55*vdd} guess_inn={0.55*vdd} guess_vcm={0.55*vdd}
.nodeset v(outp)={guess_outp} v(outn)={guess_outn} v(v1p)={guess_v1p} v(v1n)={guess_v1n}
.nodeset v(inp)={guess_inp} v(inn)={guess_inn} v(vcm)={guess_vcm}
.options keepopinfo noinit

.control
set num_threads=1
save v(v1p) v(v1n) v(outp) v(outn) v(inp) v(inn) v(vcm) vbreakp1#branch vbreakn1#branch vbreakp2#branch vbreakn2#branch

* WORST CASES
* These live in the constant plot, so every later analysis sees and updates the same vectors.
setplot const
let supply = @vdd[dc]
let pm_oa1_deg = 1000
let pm_oa2_deg = 1000
let pm_cm1_deg = 1000
let pm_cm2_deg = 1000
let ugf_oa1_mhz = 0
let ugf_oa2_mhz = 0
let ugf_cm1_mhz = 0
let ugf_cm2_mhz = 0
let cases_oa1 = 0
let cases_oa2 = 0
let cases_cm1 = 0
let cases_cm2 = 0
foreach mode filter clamp
  let cm_out_{$mode}_mv = 0
  let cm_v1_{$mode}_mv = 0
  let reads_{$mode} = 0
end

* SETTLING RUN
* In clamp mode at the slow corner, gmin and source stepping stall where the outputs leave VDD,
* and ngspice falls back to a transient that ends some uV off the solution. The filter-mode
* operating point and the end of a clamp step become the guesses of each mode's ac runs, from
* which Newton converges at the slow corner. At the other corners gmin stepping completes them.
tran 10n 1u
set settling = $curplot

foreach clamped 0 1
  let point = $clamped * (length({$settling}.time) - 1)
  foreach node outp outn v1p v1n inp inn vcm
    let guess = {$settling}.v({$node})[point]
    alterparam guess_{$node} = $&guess
  end
  reset

  let level = $clamped * supply
  alter vclamp dc = $&level
  if $clamped = 0
    set mode = filter
  else
    set mode = clamp
  end

  * DIFFERENTIAL LOOPS AT CODES 0 AND 7, COMMON MODE AT CODE 3
  foreach code 0 7 3
    let level = ($code - 2 * floor($code / 2)) * supply
    alter vtrim0 dc = $&level
    let level = (floor($code / 2) - 2 * floor($code / 4)) * supply
    alter vtrim1 dc = $&level
    let level = floor($code / 4) * supply
    alter vtrim2 dc = $&level
    if $code = 3
      set loop = cm
      set case = {$mode}
      set sign = 1
      set phase = 0
    else
      set loop = oa
      set case = {$mode}_code{$code}
      set sign = -1
      set phase = 180
    end

    foreach amp 1 2
      if $amp = 1
        set netp = v1p
        set netn = v1n
      else
        set netp = outp
        set netn = outn
      end
      set usable = 1

      * VOLTAGE INJECTION
      set before = $curplot
      alter vbreakp{$amp} acmag = 0.5
      alter vbreakn{$amp} acmag = 0.5
      alter vbreakn{$amp} acphase = $phase
      ac dec 40 1k 3g
      alter vbreakp{$amp} acmag = 0
      alter vbreakn{$amp} acmag = 0
      set voltage_run = $curplot
      strcmp same $voltage_run $before
      if $same = 0
        set usable = 0
      else
        let network_voltage = v({$netp}) + $sign * v({$netn})
      end

      * CURRENT INJECTION
      alter ibreakp{$amp} acmag = 0.5
      alter ibreakn{$amp} acmag = 0.5
      alter ibreakn{$amp} acphase = $phase
      ac dec 40 1k 3g
      alter ibreakp{$amp} acmag = 0
      alter ibreakn{$amp} acmag = 0
      set current_run = $curplot
      strcmp same $current_run $voltage_run
      if $same = 0
        set usable = 0
      end

      * COMMON MODE OF BOTH RUNS
      * keepopinfo puts each run's operating point, a plot of one point, just before the run.
      if $usable = 1
        foreach run $voltage_run $current_run
          setplot $run
          setplot previous
          if length(v(outp)) = 1
            let out_error = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
            let v1_error = 1000 * abs((v(v1p) + v(v1n)) / 2 - v(vcm))
            let worst = cm_out_{$mode}_mv
            if out_error > worst
              let cm_out_{$mode}_mv = out_error
            end
            let worst = cm_v1_{$mode}_mv
            if v1_error > worst
              let cm_v1_{$mode}_mv = v1_error
            end
            let count = reads_{$mode}
            let reads_{$mode} = count + 1
          end
        end
        setplot $current_run
      end

      * RETURN RATIO
      * Middlebrook's double injection, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). With unit injections
      * the two terms are the network side's voltage and the network side's share of the current.
      set crossed = 0
      if $usable = 1
        let network_current = -(vbreakp{$amp}#branch + $sign * vbreakn{$amp}#branch)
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
      * The crossings were counted first, so these measures cannot fail. Their output is
      * discarded to keep the log to the figures.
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
        let pm_{$loop}{$amp}_{$case}_deg = pm
        let ugf_{$loop}{$amp}_{$case}_mhz = ugf
        print pm_{$loop}{$amp}_{$case}_deg ugf_{$loop}{$amp}_{$case}_mhz
        let worst = pm_{$loop}{$amp}_deg
        if pm < worst
          let pm_{$loop}{$amp}_deg = pm
          let ugf_{$loop}{$amp}_mhz = ugf
        end
        let count = cases_{$loop}{$amp}
        let cases_{$loop}{$amp} = count + 1
      else
        if $usable = 1
          echo "Error: no crossover of {$loop}{$amp} in {$case} between 1 kHz and 3 GHz"
        else
          echo "Error: an injection run of {$loop}{$amp} in {$case} gave no analysis"
        end
      end
    end
  end
end

* FIGURES
* A loop prints its worst case only when every one of its cases gave a margin.
foreach name oa1 oa2
  let count = cases_{$name}
  if count = 4
    print pm_{$name}_deg ugf_{$name}_mhz
  else
    echo "Error: pm_{$name}_deg is missing a case"
  end
end
foreach name cm1 cm2
  let count = cases_{$name}
  if count = 2
    print pm_{$name}_deg ugf_{$name}_mhz
  else
    echo "Error: pm_{$name}_deg is missing a case"
  end
end

* Output and first-stage common mode against VCM, largest over the mode's 12 ac runs
foreach mode filter clamp
  let count = reads_{$mode}
  if count = 12
    print cm_out_{$mode}_mv cm_v1_{$mode}_mv
  else
    echo "Error: cm_out_{$mode}_mv is missing a run"
  end
end
.endc

.end
