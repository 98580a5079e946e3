# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. The entries follow the order of the work, so the early ones, met before any block was drawn, give figures from schematic simulations, and the later ones name the extraction or layout run that they come from. An entry that names neither is a schematic figure. Where an entry names the design deck, that was a working deck with the op amps, their CMFB and plain R and C in place of the kit's passives, run once per corner with `signoff sim` and not kept. The block decks of the clamp were kept outside the repository too.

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

## Flicker noise of the folding sinks

The review of the first circuit (finding 14 in doc/design_review.rst) ran a per-device .noise breakdown at tt and code 3. It put 13.5 to 14 uV of the 37.3 uV total on each folding sink (XM9 and XM10, w = 16, l = 1, in both op amps), with 58% of the noise power from 1/f, and it found 47.3 uV at ss, 85 C and 1.62 V, above the 45 uV stretch row. At a fixed current the sink's flicker current falls as 1/L^2, so the sinks went to w = 32, l = 2 with the same 4 um fingers, and their reference diode XMND to w = 8, l = 2. The worst code at tt now gives 32.7 uV (`signoff sim signoff/siklo.toml noise --corner tt`, schematic) and the worst crossing 39.3 uV at ss, 85 C and 1.62 V (doc/crossings.md, with stage1 extracted).

## MIM contact counted as plate capacitance

The first extraction of the drawn stage1 moved f3db by -4.2% at 27 C and 1.8 V (trim bench, codes 0 and 7, extracted against schematic). Magic's rules count the met4 over a unit's met3 bottom plate as a capacitance between the plates, 55.5 fF for one unit with the generator's full contact (a lone unit extracted in Magic), on top of the device. The active units now take a contact strip of a fifth of the plate (ccov 20), which gives 13.8 fF a unit in the same lone-unit extraction. The dummies keep the full contact, which ties their top plates to the VSS patch.

The shift is now -1.07% and -1.06% at codes 0 and 7 at tt, -1.00% and -0.98% at slow and -1.24% and -1.18% at fast (trim bench in `signoff run signoff/siklo.toml`, extracted stage1 against its schematic). About half of it is the strips' own 13.8 fF a unit across C1, 1.1% of C1 at both codes. The rest, from the op amp's wiring and the V1 and virtual-ground loads, was not broken down. The trim pick is made on the extracted netlist, so the shift is trimmed out at 27 C and 1.8 V.

## OA1's loop margin with the drawn V1 load

The first drawn array loaded V1P and V1N with about 1.57 pF each to VSS and 0.94 pF to each other, against the 0.4 pF estimate of the schematic (`signoff extract signoff/stage1.toml stage1`, capacitance only). Its bottom-plate straps ran in met2 under every row, so each strap passed under the other bank's plates. OA1's differential loop fell to 56.8 deg at the fast corner (stage1loop bench, extracted), below its 60 deg. The stage1loop bench on a scratch copy of the schematic with those capacitors added gave 64.3 deg, so the rest came from the op amp's own wiring.

We made two changes. The zero resistors went from res_high_po w = 1.41, l = 1.5 (about 620 Ohm) to w = 0.69, l = 1.9 (about 1.4 kOhm), which puts the compensation zero near 90 MHz. The narrower resistor is only 0.4 um longer, so it fits where the old one was. That alone gave 73.3 deg at fast. The straps then moved into the channels above their rows, 0.5 um wide, with neighbouring plates of one net bridged in met3, which cut V1N-V1P to 32 fF and V1-VSS to 657 fF a side (the array cell extracted alone). The drawn stage1 now gives 84.1 deg at fast, 93.3 at tt and 94.7 at slow (stage1loop, extracted).

## V1 trunk shorted to the virtual ground

The first assembly of stage1 placed OA1 so that its input row sat level with the array's V1P bus. The INP and INN trunks ran down through that bus, and LVS reported INP, INN and V1P as one net. OA1 moved up by 40 um, so its inputs are above every V1 wire.

## Inner nets of the extracted stage1

The headroom bench probed the tails as v(xcore.xs1.xoa.tail). The extraction is flat, so the net is xoa_tail inside stage1, and ngspice refused the vector. The bench now probes stage1's tails by their flat names and stage2's, still a schematic, by the hierarchical ones.

## Clamp fault after the drawing

The planted fault clamp_standard_nmos changes circuits/clamp.spice. With stage1 drawn, its clamp comes from the layout, and the patch reaches only stage2's clamp. That clamp still empties C2 in the BIAS state (8.7 mV left at the slow corner against 0.6 mV without the fault, `signoff sim` of clampres on a patched copy), so the clamp_residue row no longer catches it. It stays in signoff/siklo.toml as a listed miss, and the same patch is planted in signoff/stage1.toml, where LVS finds the drawn clamp unlike its schematic. The clampres bench now also starts the virtual grounds at mid-supply, as they are at the end of a burst.

## Native devices sharing a tie ring

The CMFB's native pair was first drawn as generated devices whose guard rings abut, so neighbours share a ring. Magic's full rules then failed hvntm.2, because the shared ring split the HVNTM layer into pieces 0.66 um apart against 0.7 um. The native devices are now generated without rings, and one ring is painted round the whole row, so HVNTM stays in one piece. OA1's native pair is drawn the same way.

## Resistor marker lost before the GDS

A trial script ran a full-rules DRC in the Magic session before `gds write`. The resistor marker layer (86/20) was then missing from the res_high_po cells, which extracted as res_generic_po and failed LVS. The cause is the same as that of the next note but one. Drawing stage1 and writing it once gives 872 um^2 of 86/20 and 359 um^2 of hvntm (125/20). Switching to `drc style drc(full)` before the write leaves both, while `drc check` and `drc catchup` before it give 0 and 1.3 um^2, as a second write does (KLayout's Python module on each GDS, not in CI). layout/build.tcl runs no DRC, and signoff checks the written GDS.

## Miller capacitors over the generator's size limit

The kit's MIM generator clamps w and l at 30 um, while OA1's Miller capacitors are 31.5 um square. The script passes wmax and lmax of 31.5 with the size, and both DRC decks accept the result.

## Model held in reset from time zero

The first model testbench held EN low from time zero and raised it later. READY never rose, and the Icarus run went on until it was stopped by hand. The sequencer resets on a falling edge of EN and RST_N, and a level that is low from time zero gives no edge, so the count stayed unknown. The testbenches then started with EN and RST_N high and dropped them after 1 ns, which an SoC's power-on reset does not do. With both low from time zero READY stayed unknown in Icarus, and Verilator, which starts its flops at 0, left the clamp open through BIAS. The model now holds the sequencer's own EN and RST_N high for its first picosecond, so a level low at time zero reaches the flops as an edge in both simulators (test_start_from_power_on_reset_is_alike). Without that hold the same testbench still shows both faults.

## Icarus and the model's parameter file

Two constructs of the first model/siklo.sv failed in Icarus 13 and not in Verilator. A string-typed parameter given a parent's parameter failed elaboration with "Unable to bind variable", so the model's PARAMETERS and the testbenches' file names are untyped parameters. A case statement on a string gave "%cmp/u operand width mismatch" at run time, so the parameter reader compares names in an if chain. tests/test_model.py runs the model in both simulators and compares every sample.

## AC points at 1 kHz and 1 MHz

The model bench first asked ngspice for `ac lin 2 1k 1meg`, and ngspice wrote only the first point, so the 32 MHz image was missing. It now asks for three points (1 kHz, 1 MHz and 2 MHz, or 16, 32 and 48 MHz) and checks the frequencies it reads.

## V1N across the V1P trunk

The first assembly of stage1 from its blocks brought OA1's met3 sense port V1N straight across the channel to its trunk, through the V1P trunk, and LVS reported V1P and V1N as shorted. V1N now climbs to met4 just outside the op amp and drops onto its trunk. Stage2's OUTN sense port does the same.

## R1's output hops

In stage2 the met4 wires that bring R1's output ends over the pair to the OUTP and OUTN trunks were first 2 um wide on a 2 um pitch. Their edges met, and LVS reported OUTP and OUTN as shorted. They now run 4 um apart.

## Unit pitch of the compact array

The plan gave 27.4 um between units of different bottom plates, from the generated unit's 26.91 um of met3 and capm.11's 1.34 um. The generator places the MIM off-centre in its met3, 0.2 um from one edge and 1.66 um from the other, so capm.11 holds only from 28.05 um. The array is drawn at 28.1 um.

## GDS written twice in one Magic session

`draw_ota` called twice in one Magic session seemed to leave slivers of the thick-oxide marker in the second CMFB's error pair (hvntm.1). The cause was a second `gds write` in the same session, not the second op amp. The second write drops the resistor marker (86/20) and hvntm (125/20) from kit device cells that the first write already wrote. Two writes of stage1 in one session took 86/20 from 872 to 0 um^2 and hvntm from 359 to 1.3 um^2, with 7 hvntm.1 violations in the KLayout deck. Drawing both op amps in one session and writing once is clean, so layout/build.tcl writes the GDS once, and the macro draws every block in the session that writes it.

## MIM capacitance in Magic's extraction

Magic's sky130 extraction counts the met4 over a unit's met3 bottom plate as capacitance between the plates, although the MIM's top plate lies between them (84 aF/um^2 in the kit's tech file, 13.8 fF for a unit with its 20 % contact strip). This is a property of the extraction and not of the silicon. The extracted C1 and C2 therefore read about 1 % high, and f3db about 1 % low, against silicon. The trim pick at 27 C and 1.8 V absorbs it. The trim bench prints the shift between the schematic and the extracted core: -0.93 and -1.01 % at codes 0 and 7 at tt, -0.89 and -0.93 % at slow and -1.07 and -1.11 % at fast (`signoff run signoff/siklo.toml`, with stage1, stage2 and bias extracted).

## OA2's margins with stage2 drawn

With stage2 extracted and OA2 still on its 620 Ohm zero resistor (res_high_po w = 1.41, l = 1.5), the loops bench gave OA2's differential loop 69.6 deg and its common-mode loop 45.3 deg at the fast corner, against 80 and 54 deg on the schematic (`signoff run signoff/siklo.toml`, every block extracted). The outputs carry about 700 fF each to VSS in the drawn array, where the schematic's estimate was 400 fF, and the op amp's own wiring adds more. The CM row's limit is 45 deg, so the margin left was a third of a degree.

OA2 now takes OA1's zero resistor, w = 0.69, l = 1.9 (about 1.4 kOhm), which puts the zero near 90 MHz. At the fast corner the differential loop went to 86.5 deg and the common-mode loop to 55.7 deg (`signoff sim signoff/siklo.toml loops --corner fast`, extracted).

## Circuit faults after stage2 was drawn

The planted fault clamp_standard_nmos now makes both drawn clamps unlike their schematic. Their extractions then keep Magic's own net names, the clampres deck stops on an .ic of xcore.xs2.bp, and signoff counts the error as no catch (`signoff run signoff/siklo.toml`, faults check). It stays a listed miss, and LVS catches the same patch in signoff/stage1.toml and signoff/stage2.toml.

The planted fault rff_length writes the four RFF segments at l = 26.06 um in circuits/stage2.spice. With stage2 drawn, every row of signoff/siklo.toml simulates stage2's extraction, whose resistors come from the layout script. The slip reached no simulated netlist, and model_f3db_trimmed stayed met (`signoff run signoff/siklo.toml`, faults check). It stays in signoff/siklo.toml as a listed miss. LVS does compare resistor bodies: with the patch applied, `signoff run signoff/stage2.toml --only lvs` fails with "XRFFP1 is res_high_po W=2.85 L=52.12 in the schematic and W=2.85 L=41.32 in the layout", so the same patch is planted against stage2's LVS as rff_length_lvs. Two more entries cover what it aimed at. A resistor drawn unlike its schematic moves f3db between the extracted core and its schematic, which the trim bench already printed, so the project row f3db_shift holds that shift within 1.5 % at codes 0 and 7, and the same patch is planted against it as rff_length_shift. The slip as a designer would make it in a drawn block, in the schematic and in layout/stage2.tcl together, is planted as rff_length_drawn against model_f3db_trimmed.

## Loop bench operating points at the slow corner

At the slow corner in clamp mode at code 7, Newton, both kinds of gmin stepping and source stepping failed in 4 of the 24 AC runs of the loops bench. In clamp mode each op amp is a follower whose input common mode rides on its output, and source stepping stalls where the outputs leave VDD (89 % of the supplies), so ngspice fell back to a transient. Its end point is tens of uV off the solution, which moved a CM margin by about 0.02 deg. Three attempts failed: nodesets at 0.55 VDD (2 runs still fell back, 105 s), `.options itl2=200` (8 fell back, 238 s), and a warm start from a two-point DC sweep of the clamp control (no warm start in ngspice's AC operating points). The bench now runs a 1 us settling transient whose first point is the filter-mode operating point and whose last is the clamp-mode one, and loads each as nodesets on seven bench nodes before that mode's AC runs. Newton then converges with no fallback at any corner, in 30 s instead of 141 s at slow, and no margin moves by more than 0.0012 deg (`signoff sim signoff/siklo.toml loops` at each corner, extracted blocks). The bench prints the output and V1 common mode against VCM in each mode, 41 mV at worst at slow.

## Bias block placed by its bounding box

The first macro placed the bias block with `getcell` at a box, which puts the cell's bounding box there. The bias block's geometry reaches 0.25 um below its origin, so the block sat 0.25 um higher than its port list said, and the met2 wires to its side ports broke m2.2 against its own buses (KLayout and Magic, `signoff run signoff/siklo_macro.toml --only drc`). place_cell now places every cell by its origin. The stage GDS files came out identical.

## Macro LEF without pins

The first `lef write -hide` of the macro gave a SIZE and obstructions but no PIN, because a label painted with `label` is not a port to Magic's LEF writer. layout/macro.tcl now runs `port makeall` on the top cell and gives each pin its direction and use, and sets the macro's outline as FIXED_BBOX, since the drawn box stopped 1.5 um short of the top channel. signoff's lef check passes (`signoff run signoff/siklo_macro.toml --only drc,lvs,lef`).

## Sequencer routing kept below met4

Setting MAX_ROUTING_LAYER to met3 alone stopped the flow's floorplan with ODB-0137, because the platform routes clocks from MIN_CLK_ROUTING_LAYER, met3, up to the maximum. flow/seqflow/config.mk lowers the clock's lowest layer to met2.

## An antenna test line off its gate

The first scratch cell of the antenna test was drawn without `snap internal`, so its box values were read in 10 nm units instead of 5 nm. The met1 line landed beside the gate pad, and the check reported a clean cell. tests/cases/antenna_line.tcl now snaps to internal units, and the test takes the long line's violation as the proof that the line reaches the gate, which gives the short line's 0 its meaning.

## A kit delay buffer in Magic's full rules

The flow first took clkdlybuf4s15_1 for the sequencer's port buffers. Magic's full rules flag licon.8a twice in every instance of that kit cell (10 marks in the macro), while the KLayout deck passes it. The flow now does not use the clkdlybuf4s cells, and the macro is clean in both decks.

## Sequencer counts in a transistor-level transient

With the routed sequencer's netlist as transistors in the wakeup bench at tt, the count jumped from 15 to 20 at the edge that released the clamp, and READY rose 4 cycles early (EN to READY 3.29 us instead of 3.54 us). ngspice had stepped over the whole clock edge in one 0.37 ns step. We tried three settings on that netlist, which has no wire loads. A 0.25 ns largest step (5 times as long) and `.options reltol=3e-4` or `trtol=1` gave 3.54 us at tt. At the fast corner, with signoff's own start-up file, reltol=3e-4 gave 3.73 us, `chgtol=1e-16` gave 3.79 us and `chgtol=1e-17` 3.48 us, each with counts lost or repeated at different edges. Only chgtol=1e-16 with reltol=3e-4 gave 3.54 us there. So the result hung on the tolerances, and we did not find out whether the netlist without its wires is itself near a hold race at fast.

The extracted macro, whose sequencer carries the flow's wiring, counted right at tt with the default tolerances, and at every corner with reltol=3e-4 and with chgtol=1e-16 (3.54 us each time, `signoff sim signoff/siklo_macro.toml macrowake`). The macrowake bench runs at reltol=3e-4, and its row macro_ready_time holds EN to READY between 3.4 and 4.0 us, so a slipped count fails. The wakeup bench of signoff/siklo.toml keeps the RTL sequencer through d_cosim, whose count is exact. The idle bench takes the routed netlist, where the logic holds still with EN low.

## EN edge on a model step

When EN rose exactly on one of the model's 0.5 ns steps, the rule checks depended on which of the two events ran first. In one order the TRIM check compared against the previous burst's code, and in the other an EN rise from X was taken for EN high since time zero. A burst now starts at the first step that sees EN high after a step that saw it low, or after a counted rise, and only CLK edges after that start are judged.

## OA1's clipping level taken from the outputs

The model first clipped V1 at the output's levels about the common mode, since both op amps have the same output stage. At DC V1 is 1.41 times the output (RFF/R1), and the transistors' V1 swings from 0.02 to 1.76 V at tt while the outputs stop at 0.49 and 1.46 V (model bench on the extracted stage1, stage2 and bias), because OA1 reaches its level first and the loop then sets the outputs. With the output's levels the model clipped V1 at about 1.16 times full scale instead of 1.6. The model bench now writes OA1's own levels (v1_max, v1_min) beside the outputs', and the model clips each op amp at its own.

## Output fold-back past full scale

Past about 1.6 times full scale OA1 saturates, the first integrator's loop opens, and the output folds back: 5 us at twice full scale leaves 0.52 V differential at tt, less than the 0.8 V reached just before (overload bench, `signoff sim signoff/siklo.toml overload --corner tt`, extracted stage1, stage2 and bias). The filter recovers within 1.2 to 1.6 us when the drive returns. We kept the circuit and state the behaviour in the datasheet, and the model leaves the fold-back out.

## Bias lag test on the model's step

test_bias_waits_then_lags compared the model's output common mode with the delayed lag at 250 ns, exactly where the delay ends. With the lag of 36 ns that the model bench measured at tt, the model's sample half a step late read 14 mV against 0, over the 4 mV tolerance (pytest of tests/test_model.py). The test now accepts the curve between the sample's time and half a step later.

## A fresh machine without scipy

On a fresh clone plain `make` stopped at the tone bench, because the machine's python3 has numpy but not scipy or pytest, and the venv that held them was made only by .ci/run. The Makefile now makes build/venv itself and puts it first on PATH for every Python step and every signoff run that it starts.

## Output levels from a DC sweep

The model bench first read the outputs' clipping levels from a DC sweep of the differential drive. Under signoff's ngbehavior=hsa every point of the sweep needed gmin stepping, and one corner took over 5 minutes, and a sweep also steps past the fold-back of OA1 without showing where it starts. The bench now ramps the drive in a transient (0 to +0.5 mA, back, to -0.5 mA and back over 41 us) and takes the extremes of V1 and the outputs.

## Liberty views unlike the sign-off corners

The kit has no standard-cell Liberty at 1.62 or 1.98 V, so views timed on the nearest kit files state 1.60 V, -40 C and 1.95 V, 100 C, and the first run of signoff/siklo_liberty.toml failed its conditions items against the macro's own corners. Each view now names the kit file it was timed on, and the configuration's corners are those files' conditions. The macro's rows stay at its own corners in the other configurations.

## Liberty arc faster than the transistors

The CLK to READY arc comes from OpenSTA on the flow's netlist and parasitics with the kit's Liberty. ngspice on the extracted macro gives more delay: 1.05 against 0.91 ns at tt (0.1 ns CLK transition, 5.4 fF, a design run not kept), and signoff's logic runs of signoff/siklo_liberty.toml put READY 14 % later than the view at tt, 1 % at slow and 27 % at fast. The cause is not found; Magic's extraction of the kit cells and the kit's own characterisation differ. READY has about 61 ns of slack at 16 MHz in tests/test_liberty.py's wrapper, so the arc stays as the flow times it, and the datasheet gives the difference. Characterising the arc in ngspice on the extracted sequencer is the fix, not yet made.

## Slow power-down after a burst

The op amps' PMOS gate lines (IB_OA1, IB_OA2, IB_CM1 and IB_CM2) have no power-down pull-up. When the bias block stops sinking at EN low, they rise only through their own diodes' subthreshold current, and the output and folding PMOS devices keep conducting. The idle bench holds EN low from the start, so it saw only the settled current. The wakeup deck at fast with code 7, run on past READY until EN, the DAC and the reference fell together (E, a design run not kept), drew 11.6 uA from VDD 1 us after EN fell, 4.5 uA at 3.5 us, 2.8 uA at 10 us and 2.1 uA at 19.5 us. The outputs rose to 1.67 V and were back at 0.73 V 19.5 us after EN fell.

The specification's power-down row is the settled current, which is met, and the datasheet states the tail. A PMOS from each gate line to VDD, on while BIAS_ON is low as XPD2 is for the cascode bias, is the fix, not yet made.
