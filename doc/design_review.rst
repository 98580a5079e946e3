Design review
=============

The plan was reviewed before any design work by readers who had no part in it, as recorded in the SIKLO design review. They worked concrete cases by hand against the kit's model files and Liberty data and ran no simulation. A second reading of the plan added two cases on the clamp and on the reference. Every finding below was taken into the design, and none eased a limit of the specification. Figures in the failing-case column are the reviewers' hand calculations. Figures in the last two columns are from `signoff run signoff/siklo.toml` at commit 0606285, with the drawn stage1 extracted and stage2 and bias as schematics, unless another run is named. doc/values.csv now holds the run with every block extracted.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No input pair had tail room near mid-supply
     - At ss, 1.62 V, -40 C a pfet_01v8 pair has a threshold near 1.1 V, so with OA1's inputs at VCM in clamp mode its tail has -0.3 V of room. A pfet_01v8_lvt pair reaches only 0.14 V, and a standard NMOS pair sits near 0.8 V of threshold cold.
     - Serious
     - Native nfet_03v3_nvt input pairs in both op amps and both CMFB amplifiers, NMOS-input folded cascodes, VCM at 0.55 VDD, and a rule of 0.2 V of tail room at the slow corner in filter and clamp modes.
     - headroom bench and the project's headroom row at every corner, with the DAC common mode at 0, 50 and 60 uA (0.46 V worst, slow), loops bench in both modes, startup_cm and wakeup rows at the slow corner
   * - 2
     - THD was judged at the wrong amplitude
     - A full-scale tone gives about 0.88 Vppd at the fast corner (RFB low) and 1.10 Vppd at the slow corner, so HD3 read 2 to 3 dB better or worse than at 1 Vppd.
     - Serious
     - The tone bench measures the DC transimpedance first, sets the drive for 1.00 Vppd, raises the DAC common mode where a sink would go negative, and prints the drive.
     - tone bench (drive_ua and vppd printed), thd row at every corner
   * - 3
     - The wake-up count was not tied to a valid supply
     - With VDD ramping over 10 us and EN high, the clamp released at 2.2 us with VDD near 0.36 V, and with RST_N high at power-up READY was a reachable random state.
     - Serious
     - RST_N is held low by the SoC's power-on reset until VDD is in range (pin table). The startup bench ramps VDD over 20 us and releases RST_N 1 us after the ramp.
     - startup_bias and startup_cm rows
   * - 4
     - Power-down current with CLK running was over budget
     - EN low and CLK at 16 MHz at ff and 85 C: 14 clocked flops and the clock net gave about 9.7 uA against 2 uA.
     - Serious
     - CLK is gated by EN in one kit cell ahead of every flop, EN low resets the flops asynchronously, and the binding figure is taken with CLK running. The figure with CLK stopped is reported.
     - idle bench and the power_down row (0.62 uA at fast with CLK running)
   * - 5
     - An EN glitch reached the analog gates
     - A 1 ns low pulse on EN in READY reset the flops, closed the clamp and dropped READY for a whole wake-up (about 7 us with the first counts, 3.54 us now). A pulse shorter than the reset pulse width could reset some flops and not others.
     - Minor
     - EN is specified glitch-free, from a flop of the SoC.
     - seqtest, the sequencer's self-checking bench, with 0.5 ns and 5 ns EN pulses in every state and with CLK high and low, and the sequencer_bench row (0 failures, `signoff run signoff/siklo.toml`)
   * - 6
     - Trim switches near mid-supply were near threshold
     - An nfet_01v8 switch at node B has 0.73 V of gate drive at 1.62 V against 0.81 to 0.87 V of threshold cold, so its resistance rose 2 to 3 times between the 27 C pick and -40 C and moved f3db by 3 to 5 % at code 7.
     - Minor
     - Native NMOS trim switches with Ron C of each group at most 5 ns at the slow corner (3.1 ns in a schematic block deck of the bank, not kept).
     - f3db row at its -40 C and 1.62 V points
   * - 7
     - Code 3 was the easy case for noise at the slow corner
     - At the slow corner code 3 gives about 0.80 MHz, while a part trimmed there runs code 0 or 1 with more in-band RFB noise.
     - Minor
     - The noise bench reports the worst of the eight codes.
     - noise row (worst code printed)
   * - 8
     - Swing figures were typical-corner ones
     - At the slow corner RFB is 10.7 % high, so full scale swings 0.28 V a side at the output and 0.39 V at V1.
     - Minor
     - Output stages are sized for the slow-corner swings (300 uA a side in OA2, 200 uA peak load).
     - thd row at the slow corner
   * - 9
     - The clamp could stay nearly open at the slow corner with every row passing
     - At ss, 1.62 V, -40 C with the clamped nodes near 0.89 V, a standard NMOS gets 0.73 V of drive against about 0.8 V of threshold and the PMOS 0.89 V against 1.0 V. C1 bypasses the clamp in the loop bench, the headroom bench then sees filter-mode bias, and the wakeup bench with its DC input settles during BIAS. The capacitors would keep the charge of the last burst.
     - Serious
     - Native NMOS in both clamp gates (135 to 410 Ohm at the slow corner in a schematic block deck of the clamp, not kept), and a project row on the voltage left on C1 and C2 at the end of the BIAS state, starting from charged capacitors with the DAC at full scale.
     - clampres bench and the project's clamp_residue row (at most 100 mV, 24 mV worst at slow) at every corner. With standard NMOS devices the slow corner left 333 mV on the schematic stages (`signoff sim` of clampres on a patched copy). That slip is the planted fault clamp_standard_nmos, which the row no longer reaches now that both stages are drawn, so it is a listed miss in signoff/pending, and LVS of both stages catches it (clamp_standard_nmos_lvs).
   * - 10
     - Nothing said when IREF must be valid
     - If the SoC turned the reference on with EN and it took 8 us to start, the clamp would release at about 2.1 us with no bias and READY would rise at about 7.1 us before the amplifiers work.
     - Serious
     - The pin table asks for IREF within its final value at least 1 us before EN rises. The wakeup and burst benches start the reference from zero exactly 1 us before EN.
     - wakeup and burst benches

Review of the first circuit
---------------------------

The built first circuit was reviewed once every transistor row held on the schematic at the three corners. Figures in the failing-case column are the review's own runs. Figures in the last two columns are from `signoff run signoff/siklo.toml` at commit 0606285, with stage1 extracted and stage2 and bias as schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The trim range is used from end to end, and the extraction could eat the margin
     - Code 0 is picked at high resistors and capacitors and code 7 at low ones. The worst trimmed figure was 0.919 MHz at the slow corner and 85 C, 2 % inside the limit.
     - Minor
     - The trim bench prints the shift of f3db between the extracted and the schematic stage1 at codes 0 and 7. The first extraction read -4.2 %, from Magic counting the MIM contact over the bottom plate, and the active units now take a contact strip (doc/failures.md). The shift is -1.0 to -1.2 %, and the slow corner now picks code 0.
     - f3db row on the extracted stage1 at every corner (0.968 to 1.069 MHz), f3db_shift_code0_pct and f3db_shift_code7_pct printed by the trim bench
   * - 12
     - The output amplitude follows RFB's absolute value
     - 0.83 to 1.18 Vppd over the crossings.
     - Minor
     - The pin table says that a DAC whose full-scale current is set by a res_high_po resistor of the same kind holds the amplitude. No new row.
     - function row (0.884 to 1.101 Vppd), and 0.826 to 1.177 Vppd over the crossings in doc/crossings.md
   * - 13
     - A DAC left on while EN is low was said to raise the supply current
     - With the DAC sinking its 50 uA common mode while EN is low, the review read 3.1 uA at tt and slow and 4.4 uA at fast.
     - Minor
     - The idle bench did not reproduce the rise. With both pins sinking 50 uA through ideal sinks, the pins sit 8 mV below VSS at fast and the current comes from VSS, so the VDD current is unchanged (idle bench, `signoff sim signoff/siklo.toml idle --corner fast`). The case is kept as the project's power_down_dac_on row (at most 2 uA), and the pin table allows the DAC to stay on.
     - power_down_dac_on row (0.62 uA at fast, as power_down)
   * - 14
     - Flicker noise of the folding sinks dominated the output noise
     - XM9 and XM10 (w = 16, l = 1) gave 13.5 to 14 uV each of 37.3 uV at tt and code 3, and the total reached 47.3 uV at ss, 85 C and 1.62 V, over the stretch row.
     - Minor
     - Sinks at w = 32, l = 2 in both op amps, with their reference diode at l = 2, before stage1 was drawn.
     - noise row (33.8 uV worst, fast), 39.3 uV at ss, 85 C and 1.62 V in doc/crossings.md
   * - 15
     - A split resistor reads high, and LVS cannot see it (plan review finding 9)
     - RFB in two pieces reads +2.8 % at slow and 85 C and takes f3db below 0.9 MHz at code 0.
     - Serious
     - RFB, RFF, R1 and the CMFB sense resistors are written in the schematics as the segments that are drawn, each resized for its own head.
     - f3db row on the extracted stage1, and the resistor lengths of the extraction (l = 20.66 and 25.41, as in the schematic)
   * - 16
     - The generators take w per finger (plan review finding 13)
     - Passing the total w with nf draws a device nf times too wide.
     - Minor
     - The script passes w / nf.
     - stage1 LVS in `signoff run signoff/stage1.toml`
   * - 17
     - The stage1 row must not stand on ideal stand-ins (plan review finding 14)
     - Without the second stage, bias and DAC port, OA1's input sits 0.25 V high.
     - Minor
     - The stage1loop bench has the extracted stage1 beside the schematic stage2, bias and DAC port, broken at OA1P and OA1N.
     - stage1_stability row in signoff/stage1.toml
   * - 18
     - Under a layout fault only top-cell labels can be probed (plan review finding 15)
     - The headroom bench probes inner tails.
     - Minor
     - The layout fault trim_switch_width (the P bank's eight-unit switch drawn 10 um wide instead of 20 um) is aimed at LVS.
     - faults check of `signoff run signoff/stage1.toml`
   * - 19
     - The flow's timing check fails on the clock gate's EN pin (plan review finding 10)
     - OpenSTA infers a clock-gating check on the and2 that gates CLK with EN, and with EN's input delay at 12.5 ns it reports -18.75 ns of hold slack at any corner.
     - Serious
     - EN and RST_N are false paths in flow/seqflow/constraint.sdc, with the reason beside them (asynchronous by design, taken by the two-flop synchroniser).
     - sequencer_slack row (0.205 ns worst, hold at fast) and sequencer_route row (0 violations) from the seqflow bench. Without the false path the flow's own repair left -5.6 ns at fast, and the unrepaired gating check read about -18.5 ns.
   * - 20
     - The model bench loses OA1 once stage1 is extracted (plan review finding 11)
     - The flat extraction has no ota1 subcircuit, and fitting OA1 inside stage1 with its CMFB closed through V1 counts C1 twice, about 5 dB wrong at 32 MHz.
     - Serious
     - benches/model.py breaks each amplifier's output from the network at OA1P/V1P and OA2P/OUTP on the netlist that the rows simulate, and solves h'21 and h'22 from one voltage and one current injection at every frequency.
     - model_f3db row (0.43, 0.05 and 0.76 % at tt, slow and fast), with the DAC images at 16 and 32 MHz printed for model and transistors side by side (within 0.1 and 0.45 dB)
   * - 21
     - An explicit fixed-step integrator diverges on the fitted amplifier poles (plan review finding 12)
     - Forward Euler at 0.5 ns is unstable above 0.64 GHz, and OA1's fitted poles reach several GHz.
     - Serious
     - Every pole-residue section and every capacitor of the model steps by one bilinear transform pre-warped at 16 MHz (model/rational.sv, model/siklo.sv), which is stable for any stable pole.
     - tests/test_model.py, which holds an exact 1 MHz, Q = 0.707 section to 0.1 % in f3db and 0.1 dB at 16 and 32 MHz, and the model_f3db row
   * - 22
     - The Icarus reset test at time zero (plan review finding 16)
     - With RST_N low from time zero and no clock, a missed x-to-0 edge leaves every output unknown.
     - Minor
     - The reset test starts with EN and RST_N high and drops RST_N after 1 ns. The model no longer needs it: it holds the sequencer's reset inputs high for its first picosecond, so a level low from time zero becomes an edge in Icarus and in Verilator (row 42 below).
     - sequencer_reset row (0 unknown outputs) from the seqtest bench
   * - 23
     - The staircase moves the model's f3db (plan review finding 17)
     - A 16 MS/s zero-order hold droops 0.056 dB at 1 MHz, which moves f3db by -0.6 %.
     - Minor
     - The model's f3db comes from its response to a current step, transformed exactly at any frequency (measure/response.py), and the transistors' from their AC.
     - model_f3db row
   * - 24
     - The agreement row cannot catch a circuit slip (plan review finding 18)
     - A faithful model follows any slip, so model_f3db stays met.
     - Minor
     - The project row model_f3db_trimmed holds the model's own f3db at the picked code to 0.9 to 1.1 MHz, and the circuit fault rff_length (the four RFF segments at l = 26.06 um instead of 20.66 um) is aimed at it.
     - faults check of `signoff run signoff/siklo.toml`, which catches it at slow (0.847 MHz at code 0, against 1.069 MHz clean). At tt and fast the trim search picks another code and the row stays met.
   * - 25
     - Figures of the models configuration are a mix (plan review finding 19)
     - Once stage1 is drawn, the rows simulate its extraction beside the schematic stage2 and bias, while signoff labels them schematic.
     - Minor
     - The datasheet tags every figure as model, schematic, or extracted stage1 with schematic stage2 and bias, and names its run.
     - doc/datasheet.md

Layout by block
---------------

The drawn stage1 was measured against its circuit before the layout by block, and the third round of the plan's review added one case on the unit pitch. Each row below is a repair kept in the new array, op amp or stage. The figures in the last column come from the runs named there, on the layouts that `make layout` writes from layout/*.tcl, all extracted by Magic with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Guard rings of the array's switches reach no metal
     - The 14 native switches and ties were generated with viagb 0, so their rings were local interconnect and tap only, merged into the substrate by Magic. LVS and the latch-up rules passed, while 89 % of the switch column's NMOS diffusion was more than 6 um from a tap wired to VSS.
     - Serious
     - layout/array.tcl contacts every ring to the VSS trunk on met1 and met2.
     - DRC of stage1 and stage2 in `signoff run signoff/stage1.toml` and `signoff/stage2.toml`
   * - 27
     - Top-plate verticals of unequal length
     - The verticals ran 2P 1P 0P 0N 1N 2N, so every N track was 16 to 80 um longer. Extracted, INP read 458.7 fF to VSS against INN 504.0 fF, and top2p 262.7 fF against top2n 314.6 fF.
     - Minor
     - The verticals run interleaved INP INN 2P 2N 1P 1N 0P 0N on met3 between VSS shields, left of the switch column.
     - doc/capacitance.md, where no P/N pair of the new stage1 differs by more than 1.5 % (INP 580.1 fF, INN 581.2 fF)
   * - 28
     - Virtual-ground channels left open
     - Nothing covered the channels, so the chip's fill, power grid or routing could land on them after sign-off, unevenly between P and N.
     - Minor
     - A VSS met5 lid covers every channel and the verticals, tied to the VSS rail by via4.
     - DRC of both stages, and the extracted figures of doc/capacitance.md, which include the lid
   * - 29
     - CMFB bypass capacitors with their bottom plate on SENSE
     - The 0.2 pF MIMs put their met3 on the sense node, 10.5 fF to VSS inside the CM loop.
     - Minor
     - circuits/cmfb.spice and layout/ota.tcl turn them over, so the bottom plate is on the sensed output and the top plate on SENSE. SENSE reads 5.9 fF to VSS.
     - LVS of both stages, which compares the plate order, and the pm_cm1_deg and pm_cm2_deg figures of the loops bench
   * - 30
     - Chip-top marker inside the array
     - Magic's GDS writer adds the low-tap-density marker (81/14) over the top cell's box shrunk by 250 um on every side, which the old 4.86e5 um^2 stage1 had inside its array.
     - Minor
     - The compact stages are 313 um tall and the macro 345 um, so the shrunk box is empty and the marker is not written.
     - build/layout/stage1.gds, stage2.gds, bias.gds and siklo_macro.gds hold no 81/14 shape (read once with KLayout's Python module, not in CI)
   * - 31
     - Digital lines under top-plate tracks
     - TRIM2 ran under top2n (3.68 fF) and the inverted clamp under top2p (1.65 fF).
     - Minor
     - The verticals stand left of the switch column, so no digital line runs under a top-plate or virtual-ground track. The largest remaining couplings are inside the switch cells, a gate beside its own source or drain: TRIM2 0.85 fF to top2p and to top2n, CLAMP 0.85 fF to INP and 0.78 fF to INN (the array extracted alone).
     - doc/capacitance.md for the plate nets
   * - 32
     - Op amp row ties contacted at their ends only
     - About 0.5 kOhm of tap ran to the middle of OA1's 52 um output rows.
     - Minor
     - layout/ota.tcl contacts each row's tie to its rail in every gap between stripes and rings the op amp with a p-tap ring on metal1.
     - DRC and LVS of both stages
   * - 33
     - A unit pitch set by the MIM spacing alone breaks capm.11 (plan review finding 22)
     - Units of different bottom plates side by side at 25.05 + 0.84 um: the generated unit's met3 is 26.91 um wide, and capm.11 keeps a MIM 1.34 um from unrelated met3.
     - Minor
     - The array is drawn at a pitch of 28.1 um. The generator places the MIM off-centre in its met3, so 28.05 um is the least that holds, not the 27.4 um of the plan.
     - DRC of both stages
   * - 34
     - A latch-based clock gate costs power-down current (plan review finding 21)
     - With EN low and CLK at 16 MHz, at ff and 85 C, a dlclkp_1 pays internal power on every CLK edge with its gate low, about 0.065 pJ a cycle or 0.53 uA, against 6 nA for the and2.
     - Minor
     - The sequencer keeps the kit's and2 as its clock gate, and the count holds in READY. The idle bench simulates the routed sequencer with the flow's clock buffers and port buffers.
     - power_down and power_down_dac_on rows, idle bench on the routed sequencer's netlist (0.62 uA at fast, `signoff run signoff/siklo.toml`)
   * - 35
     - EN to READY can pass 4 us (plan review finding 23)
     - With 2 + BIAS + SETTLE = 64 cycles, an EN rise that just misses a clock edge adds one period: 63 x 62.5 ns plus up to 62.5 ns, setup, clock-to-Q and the output buffer is just over 4.0 us.
     - Minor
     - BIAS is 16 cycles (1.0 us, against a clamp residue of 24 mV at slow after it and a bias start-up of about 0.3 us) and SETTLE 40 cycles (2.5 us, 1.76 times the worst release to 1 % of the crossings), so 2 + BIAS + SETTLE = 58 cycles. EN to READY is 3.54 us on the extracted macro, where EN rises while CLK is high and the count takes 57 cycles, and at most 3.69 us plus the output delay when EN's rise just misses an edge. The two-flop synchroniser stays.
     - seqtest (0 failures), the project row ready_settled at every corner (the output within 1 % at READY), and en_to_ready_us printed by the wakeup and macrowake benches (3.54 us, `signoff run signoff/siklo.toml` and `signoff/siklo_macro.toml`)
   * - 36
     - Virtual-ground trunks outside the lid
     - The met5 lid covered the array, while the met3 trunks that carry INP and INN (stage1) and BP and BN (stage2) through the channel to the op amp were bare, 190 to 227 um^2 a net.
     - Minor
     - A VSS met5 lid covers each stage's whole channel from its VSS rail to its top edge, tied to the rail by via4.
     - DRC of both stages, and the extracted figures of doc/capacitance.md, which include the lid
   * - 37
     - Virtual grounds with unlike neighbours in the channel
     - INN ran beside OA1P (12.8 fF) while INP faced OA1N through 1.0 fF, so the totals of INP and INN differed by 1.6 %.
     - Minor
     - The channel runs OA1N INP INN OA1P V1N V1P, so each virtual ground has the other one and the amplifier output that drives its own bank beside it (OA2N BP BN OA2P OUTN OUTP in stage2).
     - doc/capacitance.md: INP to OA1N 13.1 fF and INN to OA1P 12.9 fF, totals 1.17 % apart in stage1 and 0.99 % in stage2

Integration views
-----------------

The signed-off macro was tried as an SoC team would integrate it, from the datasheet alone, and the plan's review added its findings 20 and 24. The model cases below are numbered as they were met (case 1 to 8). The tests named in the last column are in tests/test_model.py and run in `make test`. Figures come from `signoff run signoff/siklo.toml` on this tree unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Model parameters interpolated between process corners (plan review finding 20, model case 6)
     - A tt part at -40 C and 1.62 V, code 3, runs at about 1.03 MHz on the transistors, while a model that interpolated between the tt, slow and fast files would land on slow at about 0.81 MHz, 22 % off. The one-point tt file was 2.2 % off in f3db and 0.6 dB at 32 MHz at 60 C and 1.9 V.
     - Serious
     - model/parameters/tt.txt, slow.txt and fast.txt each hold five points of one process corner (27 C and 1.8 V, and -40 and 85 C at 1.62 and 1.98 V), measured by the model bench (`make model-parameters`). The model interpolates linearly in the triangle of points that holds its temperature and supply, within that one file.
     - the project rows model_f3db_edge (tt at -40 C and 1.62 V, 0.50 %) and model_f3db_between (tt at 60 C and 1.9 V, 0.48 %), at most 3 %; test_interpolation_between_points
   * - 39
     - The macro has no Liberty view (plan review finding 24)
     - An OpenROAD SoC flow with only SPICE, GDS, LEF and the model sees a black box: CLK is no clock sink, READY is untimed, and nothing marks EN and RST_N as asynchronous.
     - Minor
     - flow/liberty.py writes a Liberty view of the macro at slow, typical and fast in `make`: the LEF's pins with their directions, the logic pins' capacitance, CLK as a clock with the CLK to READY arc from OpenSTA on the routed sequencer's netlist and parasitics, and EN and RST_N as asynchronous inputs with no arcs.
     - `signoff run signoff/siklo_liberty.toml` (liberty check passed, logic and arcs open as 'tool:' rows in signoff/pending), and tests/test_liberty.py, in which OpenSTA times the view in an SoC-style wrapper at every corner and holds the CLK to READY path to the view's table
   * - 40
     - The datasheet's compile commands did not work (model case 1)
     - Verilator with `--binary --timing` stopped on WIDTHEXPAND at the TRIM assignment and on TIMESCALEMOD in the datasheet's file order, and both simulators needed the kit's primitives.v, which the datasheet did not name.
     - Minor
     - The model casts TRIM explicitly and model/rational.sv has its own timescale, so no warning needs switching off. The datasheet gives the exact commands for Icarus and Verilator.
     - test_datasheet_commands_build_a_chip_testbench, which takes the commands from doc/datasheet.md and runs them on tests/cases/siklo_tb.sv in both simulators
   * - 41
     - A false warning on every EN rise (model case 2)
     - Icarus 13 read `$isunknown` on the concatenation of three known sequencer bits as unknown, so "EN rose with the sequencer unknown" fired on every burst, in the project's own testbenches too.
     - Minor
     - Each bit is tested on its own.
     - test_sequencer_warning_only_on_a_bad_start (no warning on a good start, the warning on a bad one)
   * - 42
     - The model missed a reset held from time zero (model case 3)
     - With RST_N and EN low from time zero, as the SoC's power-on reset holds them, READY stayed unknown in Icarus, and in Verilator the clamp stayed open through BIAS.
     - Serious
     - The model holds the sequencer's own EN and RST_N high for its first picosecond, so that a level low at time zero reaches the flops as an edge in both simulators. rtl/sequencer.sv is unchanged.
     - test_start_from_power_on_reset_is_alike (READY low, the clamp closed in BIAS, READY rising at the same time in both simulators)
   * - 43
     - Broken conditions passed silently (model case 4)
     - IREF open gave READY with the outputs at 2 nV, TRIM unknown gave code 0, a TRIM change in a burst retuned the filter, CLK stopped with EN high held READY low for ever, and IREF at 4 uA, at 25 uA or arriving 0.5 us after EN gave no sign.
     - Serious
     - The model checks the datasheet's conditions and names the rule that a testbench broke, once a rule and burst, as a `$warning` that both simulators carry on after. Where the transistors would fail, the outputs fail visibly too.
     - test_broken_rule_is_named (every rule broken on tests/cases/siklo_rules.sv and its message read, a good run printing none) and test_rule_runs_alike
   * - 44
     - No clipping and no supply current (model case 5)
     - 1 mA into INP gave 3.49 V on a 1.8 V supply.
     - Minor
     - Each op amp clips inside the network at the levels that the model bench reads on the transistors (V1 for OA1, the outputs for OA2), and idd gives the supply current of each state.
     - test_overload_clips_and_recovers, test_supply_current_by_state, and the project row overload_recovery on the transistors (1.61 us worst)
   * - 45
     - The powered-down model kept integrating (model case 7)
     - While EN was low the network still stepped the DAC current, and the common mode rose in BIAS as a lag from the start, while the transistors sit near 0 V for about 0.2 us and overshoot.
     - Minor
     - The network is reset and not stepped in OFF, as the closed clamp holds C1 and C2. The common mode waits t_bias_delay and then follows tau_bias, both measured by the model bench. The datasheet says that the overshoot is left out.
     - test_powered_down_network_holds_no_state, test_bias_waits_then_lags
   * - 46
     - Ports, units and supply were not stated (model case 8)
     - The ports are SystemVerilog real in amperes and volts and PARAMETERS is a path from the simulator's working directory, which the datasheet did not say, and the model had no supply pins, so a testbench could release RST_N before VDD was in range.
     - Minor
     - vdd and vss are real inputs, checked while EN is high and against RST_N at power-up, and the datasheet maps every port to its pin with direction, type and unit.
     - test_port_table_matches_the_model, and the supply_low, supply_high and power_on cases of test_broken_rule_is_named
   * - 47
     - Datasheet claimed more than its runs
     - Power-down settles slowly after a burst, cold DAC pins sit 0.5 V below VSS, corner rows use code 3, the RTL resets only on an edge.
     - Minor
     - Wording corrected
     - None, documents only
