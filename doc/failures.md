# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix. Every figure is from a schematic simulation. Where an entry names the design deck, that was a working deck with the op amps, their CMFB and plain R and C in place of the kit's passives, run once per corner with `signoff sim` and not kept. The block decks of the clamp were kept outside the repository too.

## CMFB error amplifier with no drain voltage

The first CMFB used pfet_01v8 diodes as loads of its native pair. At tt the diode sat at VDD - 1.08 V = 0.72 V, below VCM (0.99 V), so the pair's source followed the sense node up to the diode voltage and the sense device had no drain voltage left. The error amplifier saturated, and the whole filter settled with both outputs at the positive rail (plain-passive filter deck, all three corners).

We made the CMFB diodes and the op amps' CM control devices pfet_01v8_lvt. The lvt diode at 10 uA sits near 0.9 V at the slow corner and 1.27 V at tt, which leaves the native pair 0.2 V or more of drain voltage.

## Folded cascode latched by a starved input pair

With 60 uA of fixed folding current against 40 uA of cascode sinks, an input pair cut off at a rail left a surplus of 20 uA into the first-stage output even with the CMFB's share at zero. At the slow corner the DC solution had both stages at VSS with the pairs off, and it was a stable state.

The fixed folding source is now 30 uA, below the 40 uA sinks, and the CMFB-controlled share is 60 uA, more than the pair's 50 uA. A starved pair then pulls the first-stage output down and the outputs recover, and a saturated pair still leaves the CMFB enough range to pull them back.

## Mirror errors in the op amp bias

The first op amp biased its tail from the cascoded NMOS reference, whose diode sat at 0.1 V of drain voltage. The tail, at 0.9 V, ran 148 uA instead of 100 uA, and the CMFB needed 80 mV of error to balance it. The same deck showed the PMOS control devices giving only 22 uA of a planned 60 uA, because the reference diode and the mirror had different finger widths.

We gave every mirror 4 um fingers, biased the tail from a plain diode whose drain voltage is near the tail's, and kept the cascoded reference for the folding sinks, whose drain voltage it copies. The NMOS cascode bias diode went from W/L = 1 to 0.5 so the sinks keep 0.2 V or more. The CM error at the three corners is now 1 mV (tt), 31 mV (slow) and 16 mV (fast) in the same deck.

## Native switches at L = 0.5 um

The first clamp used nfet_03v3_nvt at w = 10, l = 0.5. Off at the fast corner with 0.55 V and 1.25 V on its two sides it leaked 37 nA. The 0.5 um bin of the native model has a much lower threshold than the bins from 0.6 um up. Every native switch (clamp and capacitor trim) is now at l = 0.6 um, and the clamp leaks 3 pA.

## Clamp on resistance after the length change

At l = 0.6 with w = 12 and a PMOS of w = 10, the clamp reached 758 Ohm at 1.3 V at the slow corner. With body effect the native device nearly turns off above 1.2 V, and the PMOS only conducts above 1.05 V. We widened the native device to w = 18 and the PMOS to w = 20. Ron at the slow corner is now 135 to 410 Ohm over 0.55 to 1.3 V, and charge injection into 31.8 pF stays below 0.8 mV.

## Reference off in the operating point

The bench reference was first a PWL source that steps to 10 uA at a delay. With a delay of zero its value at t = 0 is zero, so every operating point ran with the bias off, the dynamic gmin stepping failed, and the tone bench found no transimpedance. The fixture now has a DC reference for operating-point benches and a separate one that switches on from zero for the wake-up benches.

## Common-mode loops short of phase margin at the fast corner

The first loops run gave both common-mode loops 42 to 43 deg at the fast corner, with crossover near 33 MHz, against the 45 deg of the specification. A larger sense bypass capacitor (0.2 to 0.5 pF) moved the margin by less than 1 deg, so the sense network was not the cause. The error amplifier's pair went from w = 20 to w = 5, which lowers the CM loop gain to a 26 MHz crossover and gives 55 deg at the fast corner. The static CM error rose from 29 to 34 mV at clamp release (startup bench, fast), inside its 50 mV row.

## Smaller output stage in OA1

OA1 drives only RFF, the C1 bank's bottom plates and its CMFB sense, so we tried halving its output stage to 150 uA a side. Its differential loop then fell to 58 deg at the fast corner (loops bench, schematic, on a scratch copy), below the 60 deg of the specification, and the common-mode loop to 47 deg. OA1 keeps the 300 uA stage of OA2.

## Transimpedance lost across a reset in the tone bench

The tone bench measures the DC transimpedance in two operating points with a parameter change and a `reset` between them. Vectors made with `let` belong to the plot of the first run, so the second could not see them and the drive came out empty. The bench now carries the first output voltage across in a control-language variable.
