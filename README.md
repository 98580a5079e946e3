# SIKLO

SIKLO is a hard macro for SKY130 that filters the transmit DAC of a narrowband radio SoC. It takes the differential output current of a current-steering DAC and turns it into 1 Vppd with a second-order Butterworth low-pass response at 1 MHz. It is one top cell of 1223 x 345 um (4.22e5 um^2) with its LEF, Liberty views of its pins at slow, typical and fast, a schematic that netgen matches to the layout, a real-number model with parameter files for each process corner, and a datasheet (doc/datasheet.md) that gives the conditions an integrator must meet. Inside it are a fully differential two-integrator active-RC biquad with RFB = 5 kOhm, so 100 uA of peak differential current gives 1 Vppd, and a SystemVerilog wake-up sequencer routed by the kit's OpenROAD flow. Two folded-cascode Miller op amps with native NMOS input pairs, a resistive-sense CMFB for each, a cascoded bias block, a transmission-gate clamp and a 3-bit capacitor trim make up the analog core.

Between bursts the macro is powered down. On EN the sequencer turns the bias on while the clamp shorts C1 and C2, so both op amps settle as followers with no integrator state. It then releases the clamp and the output settles as the filter's own step response, and READY follows 58 CLK cycles after EN, 3.54 us at every corner on the extracted macro (macro_ready_time row).

```
                  channel of met4 tracks: V1, OUT, VCM, bias currents
          +-------------------------------+--------------------------------+-----------+
 INP ---->| stage1                        | stage2                         | bias      |----> OUTP
 INN ---->| C1 array, clamp | OA1, CMFB,  | C2 array, clamp | OA2, CMFB,   | VCM, 4 x  |----> OUTN
          |                 | RFB         |                 | RFF, R1      | 10 uA     |<---- IREF
          |                    V1 ------->|                                |-----------|
          |                    <------------------------------------ OUT   | sequencer |
          +-------------------------------+--------------------------------+-----------+
              channel of met2 tracks: TRIM, CLAMP      TRIM[2:0]  VDD VSS   RST_N EN CLK READY
```

## Results

Every figure below comes from `signoff run` on this tree: signoff/siklo.toml for the rows of the analog core, with stage1, stage2 and the bias block as their extractions (capacitance only), and signoff/siklo_macro.toml for the rows of the whole drawn macro, extracted with its routed sequencer as transistors. The values are in doc/values.csv and doc/values_siklo_macro.csv. siklo_macro gave SIGNOFF PASS. siklo gave SIGNOFF OPEN, with every row met and two planted faults listed as misses in signoff/pending. The Liberty views are judged by signoff/siklo_liberty.toml, which gave SIGNOFF OPEN (`signoff run signoff/siklo_liberty.toml`, 15 min 43 s in the work tree): OpenSTA and Yosys read the views and their pins, area, conditions and tables agree, while signoff's logic and arcs checks cannot judge this macro and stand in signoff/pending as 'tool:' rows, with tests/test_liberty.py in their place. The rows on the drawn blocks alone come from `signoff run` on signoff/stage1.toml, stage2.toml and bias.toml, each SIGNOFF PASS, with values in doc/values_stage1.csv, values_stage2.csv and values_bias.csv. signoff's labels need reading for this tree. In siklo.toml the [library] lists stage1, stage2 and bias with their layouts, so every row simulates their extractions. signoff still calls a row "met on the schematic" when its bench also holds kit cells (the sequencer's cells or its input buffers) as their SPICE, and ends each `signoff sim` log with "Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2" for the same reason, while a row whose bench holds no kit cell is "configured". Both mean the extracted blocks here. In the drawn configurations "layout" means the extracted block or macro. doc/values.csv keeps signoff's label in its netlist column and says what was simulated in its source column. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). The wake-up, output error at READY, recovery, charge-left and power-down rows are taken at trim code 3 at every corner, not at the picked codes.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wake-up of the drawn macro with its routed sequencer, release to 1 %, half-scale DC (us) | at most 5 | 1.07 | 1.32 | 0.84 |
| EN to READY on the drawn macro (us) | 3.4 to 4.0 (own row) | 3.54 | 3.54 | 3.54 |
| Output error at READY on the drawn macro (%) | at most 1 (own row) | 0.002 | 0.009 | 0.0001 |
| Macro area (um^2) | at most 5.0e5 (goal) | 4.22e5 | | |
| Burst amplitude after READY, 200 kHz full scale (Vppd) | 0.95 to 1.05 at tt, 0.80 to 1.20 elsewhere | 1.000 | 1.102 | 0.884 |
| -3 dB frequency, trimmed at 27 C and 1.8 V, over -40 and 85 C, 1.62 and 1.98 V (MHz) | 0.9 to 1.1 | 0.971 to 1.029 | 1.010 to 1.069 | 0.968 to 1.027 |
| Shift of f3db, extracted core against its schematic at 27 C and 1.8 V, codes 0 / 7 (%) | within 1.5 (own row) | -0.96 / -1.03 | -0.91 / -0.94 | -1.10 / -1.13 |
| THD, 100 kHz at 1.00 Vppd (dBc) | at most -60 (stretch -66) | -92.7 | -94.2 | -90.2 |
| Output noise 10 kHz to 1 MHz, worst trim code (uVrms) | at most 60 (stretch 45) | 32.9 | 30.1 | 33.9 |
| Output offset, 3 sigma of 30 mismatch samples (mV) | within 15 | -9.1 to 9.2 | | |
| Wake-up from release to 1 %, half-scale DC, RTL sequencer (us) | at most 5 | 1.07 | 1.32 | 0.84 |
| Output error at READY, RTL sequencer (%) | at most 1 (own row) | 0.002 | 0.009 | 0.0001 |
| Power-down current, settled, EN low from the start, CLK running, routed sequencer (uA) | at most 2 | 0.007 | 0.003 | 0.62 |
| Power-down current, settled, EN low from the start, DAC left sinking 50 uA a pin (uA) | at most 2 (own row) | 0.007 | 0.003 | 0.62 |
| Active power, full-scale tone (mW) | at most 5 | 3.38 | | |
| Phase margin OA1 / OA2 differential loops (deg) | at least 60 | 92 / 95 | 94 / 102 | 82 / 86 |
| Phase margin OA1 / OA2 common-mode loops (deg) | at least 45 | 70 / 69 | 86 / 86 | 56 / 56 |
| Phase margin of OA1 in the drawn stage1 (deg) | at least 60 | 92 | 94 | 83 |
| Phase margin of OA2 in the drawn stage2 (deg) | at least 60 (own row) | 95 | 102 | 87 |
| Bias outputs against the current into IREF, drawn bias block (%) | within 5 (own row) | 0.003 | 0.08 | 0.05 |
| Supply current at release after a supply ramp (% of settled) | at least 95 | 100.2 | 100.2 | 100.2 |
| Output CM error at release after a supply ramp (mV) | at most 50 | 5.9 | 34.0 | 31.0 |
| Smallest tail voltage of any pair, DAC common mode 0, 50 and 60 uA (V) | at least 0.2 (own row) | 0.62 | 0.46 | 0.78 |
| Charge left on C1 or C2 at the end of BIAS (mV) | at most 100 (own row) | 21 | 24 | 16 |
| Model f3db against the transistors, same corner and code (%) | at most 3 | 0.48 | 0.09 | 0.80 |
| Model f3db at the picked trim code (MHz) | 0.9 to 1.1 (own row) | 1.007 | 1.070 | 0.976 |
| Model f3db with the shipped tt file, at -40 C and 1.62 V / at 60 C and 1.9 V, against the transistors (%) | at most 3 (own rows) | 0.50 / 0.48 | | |
| Recovery from 5 us at twice full scale, to 1 % (us) | at most 5 (own row) | 1.39 | 1.61 | 1.18 |
| Supply rejection, differential, 100 kHz / 16 MHz, least of 10 mismatch samples (dB) | at least 60 / 40 (stretch, own rows) | 66.2 / 49.6 | | |
| Sequencer bench failures / unknown outputs after a reset with RST_N falling at 1 ns | 0 / 0 | 0 / 0 | | |
| Routed sequencer: violations / worst slack at slow and fast, 5 % derate (ns) | 0 / at least 0 | 0 / 0.206 | | |

The macro rows simulate the whole drawn macro, extracted, driven by EN, CLK and RST_N sources through kit buffers (benches/macrowake.sp). EN to READY is 57 CLK cycles there, because EN rises while CLK is high and the clock gate passes that edge. When EN just misses an edge it is 58 cycles plus up to one period, at most 3.69 us plus the output delay. The model rows compare the real-number model (model/siklo.sv, with parameters that benches/model.py measures at each corner on the same netlist) with the transistors. The sequencer rows come from the self-checking bench around the model in Icarus, and from the kit's OpenROAD flow, which times the routed sequencer on its extracted parasitics. Each runs once, without corners. doc/datasheet.md gives min, typical and max with the source of every figure, the trim-code table, the attenuation of the DAC images, the curves and the application notes.

The corner crossings (doc/crossings.md), the Monte Carlo record (doc/montecarlo.md), the supply rejection (doc/psrr.md), the integration limits (doc/integration.md) and the model's speed against ngspice (doc/model_speed.md) are runs outside CI, each with its command. The last three ran on this tree. The crossings and the Monte Carlo record ran with every block extracted, before the sequencer counts and the stage channels changed, and were not run again. Every crossing met every row, with THD at worst -88.3 dBc, noise 39.5 uVrms and release to 1 % in 1.42 us. With 300 mismatch samples at each corner the offset's 3-sigma band was at worst -7.6 to 8.6 mV (slow). signoff/pending, which CI prints, holds two planted circuit faults made to the schematic alone, which the rows on the drawn and extracted netlist no longer catch: clamp_standard_nmos, which LVS catches in both drawn stages, and rff_length, which LVS catches in stage2 (rff_length_lvs) and the f3db_shift row catches as rff_length_shift, while the same slip made to the schematic and the layout script together is rff_length_drawn and is caught by the model_f3db_trimmed row.

## The macro

![macro layout](doc/siklo_macro_layout.png)

layout/macro.tcl draws stage1, stage2 and the bias block in the Magic session that writes the macro's GDS, reads the sequencer's GDS from the flow (build/seq/orfs, made by `make`), places the four cells and joins their ports with straight wires. The GDS is written once, and Magic writes the LEF from the same session (build/layout/siklo_macro.lef: pins, and obstructions over everything else).

- Stage1 sits on the left beside the DAC pins and stage2 on its right. A 20 um channel above the stages carries V1, OUT, VCM and the four bias currents on met4 tracks, with met3 stubs down to the stages' top ports. A 12 um channel below carries TRIM[2:0] and CLAMP on met2.
- The bias block and the sequencer share a column at the right edge, the sequencer in the bottom corner, farthest from the virtual grounds. The sequencer's pins face the blocks they drive (flow/seqflow/pins.tcl), and its signals stay on met1 to met3, so the grid's met4 stripes can run down to the supply pins.
- The stages' met4 rails meet across the gap between them and run on to a met4 VDD strap and a met4 VSS strap in the gap beside stage2, which rise to the bias block. The sequencer's stripes reach the same pins on their own straps. Analog and digital supplies meet only inside the VDD and VSS pin boxes.
- signoff/siklo_macro.toml checks the top cell in the kit's KLayout deck and Magic's full rules, matches it with netgen against circuits/siklo_macro.spice (siklo_core with the routed sequencer's netlist on kit cells, written by flow/gl2spice.py), checks the LEF, and checks that the committed circuits/sequencer_routed.spice equals the one rebuilt from the flow. `make check` also runs Magic's antenna check on the macro, which finds no violation.

| Pin | Edge and layer | Position (um) | Direction | Description |
|---|---|---|---|---|
| INP, INN | left, met4 | y = 326.9, 328.9 | analog in | DAC current inputs. The DAC sinks 0 to 100 uA from each pin, complementary, with 50 uA of common mode. It may keep sinking its common mode while EN is low. The pins then sit from a few mV below VSS at 85 C to about 0.5 V below it at -40 C (doc/crossings.md), where their junctions carry the DAC current, and the outputs may sit as low |
| OUTP, OUTN | right, met4 | y = 334.9, 336.9 | analog out | V(OUTP) - V(OUTN) = RFB x (I(INP) - I(INN)), where I is the current sunk from the pin, so more current out of INP moves OUTP up. Common mode 0.55 VDD. The amplitude follows the absolute value of RFB, a res_high_po resistor, so a DAC whose full-scale current is set by a res_high_po resistor of the same kind holds it |
| IREF | right, met3 | y = 205.5 | analog in | 10 uA sourced into the pin. It must be within 1 % of its final value at least 1 us before EN rises |
| TRIM0, TRIM1, TRIM2 | bottom, met3 | x = 1127.7, 1131.7, 1135.7 | digital in | capacitor trim, static during a burst. Code c gives 19 + 2c units of 1.27 pF, and code 3 is nominal |
| VDD, VSS | bottom, met4 | x = 1146.7 to 1149.7, 1151.7 to 1154.7 | supply | 1.62 to 1.98 V, shared by the analog core and the sequencer |
| RST_N | bottom, met2 | x = 1182.9 | digital in | asynchronous reset, active low, held low by the SoC's power-on reset until VDD is in range |
| EN | bottom, met2 | x = 1187.5 | digital in | burst enable from a flop of the SoC, glitch-free and asynchronous to CLK |
| CLK | bottom, met2 | x = 1194.9 | digital in | 16 MHz DAC clock. It must run while EN is high and may run or stop while EN is low |
| READY | bottom, met2 | x = 1199.5 | digital out | the output has settled and a burst can start, 58 CLK cycles after EN rises |

## Layout

The analog core is drawn block by block in batch Magic from the kit's device generators. Each block is one Magic Tcl script in layout/, whose main procedure draws one cell and returns its size and port boxes. The stage scripts place the blocks and join their ports with straight wires at coordinates they choose, through a channel of met3 trunks between the capacitor array and the op amp, and take the names of their bias pins as arguments so that both stages can sit in the macro. `make layout` writes build/layout/stage1.gds, stage2.gds, bias.gds and the macro. Each block is clean in the kit's KLayout deck and in Magic's full rules, matched by netgen, and extracted by its own configuration (`signoff run signoff/stage1.toml`, `stage2.toml`, `bias.toml`), and every row of signoff/siklo.toml simulates the three extractions together.

| Cell | Script | Blocks | Size (um) | Area (um^2) |
|---|---|---|---|---|
| stage1 | stage1.tcl | array.tcl (C1 banks, trim switches, clamp), ota.tcl (OA1 and its CMFB), resistors.tcl (RFB) | 570 x 313 | 1.78e5 |
| stage2 | stage2.tcl | array.tcl (C2 banks, trim switches, clamp), ota.tcl (OA2 and its CMFB), resistors.tcl (RFF, R1) | 570 x 313 | 1.78e5 |
| bias | bias.tcl | mirrors, cascode bias, VCM divider, power-down switches | 59 x 89 | 5.3e3 |

The areas are signoff's figures from the runs of those configurations, and each stage holds a goal of at most 2.2e5 um^2.

![stage1 layout](doc/stage1_layout.png)

![stage2 layout](doc/stage2_layout.png)

- The two banks of each stage are one array of 13 x 9 unit MIMs: 66 active units in a 7 x 11 core with 11 inner dummies and a ring of dummies. Every group of each bank (19 fixed, 2, 4 and 8 switched) has its centroid on the centre unit. Units sit on a 28.1 um pitch, the least at which capm.11 holds between units of different bottom plates, and each channel is only as tall as its tracks.
- Top-plate stubs reach met4 tracks in the channels, and the verticals run on met3 interleaved INP INN 2P 2N 1P 1N 0P 0N between VSS shields, so each P/N pair has the same length. A VSS met5 lid covers the channels and the verticals. No digital line runs under a top-plate track.
- The channel between the array and the op amp runs OA1N INP INN OA1P V1N V1P (OA2N BP BN OA2P OUTN OUTP in stage2), so each virtual ground has the other and the output that drives its own bank beside it, and a VSS met5 lid covers the whole channel. doc/capacitance.md gives the extracted P/N capacitances before and after, to VSS and in total.
- Every guard ring and tie reaches its rail on metal, the op amp's row ties are contacted along each row, and a tie ring surrounds the op amp.
- The native input pair is common-centroid (ABBA per finger, dummies at both ends) in one thick-oxide ring. Sources, sinks and output devices alternate per drain stripe, and the cascodes are ABBA in two-finger pieces. The CMFB's sense segments are interdigitated PNNPPNNP between dummies, and its bypass MIMs have their bottom plate on the sensed output.
- Each resistor pair is one row, dummy P1 N1 N2 P2 dummy.
- In the bias block the reference and the four output sinks share one 24-finger row with dummies, placed symmetrically about its centre, with their cascodes in the row above. The VCM divider's units are interleaved in one row between dummies. Its halves' centroids lie 0.5 and 0.4 unit either side of the row's centre, so the divider is interleaved but not exactly common-centroid.

![bias layout](doc/bias_layout.png)

## Set-up

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under FLOW_HOME, Magic, Netgen, KLayout with its Python module, the sky130A PDK under PDK_ROOT, Python 3 with venv, and the sign-off command `signoff`. Only the last line of `signoff run` decides, and only SIGNOFF PASS is signed off. The two commands below do all the rest of the set-up.

- `make` first makes the project's Python venv in build/venv (numpy, scipy and pytest from PyPI, because the machine's python3 has numpy alone), then builds the sequencer for d_cosim and its gate-level netlist, runs the kit's OpenROAD flow on the sequencer into build/seq/orfs, draws stage1, stage2, the bias block and the macro with its LEF into build/layout/, writes the macro's Liberty views there, runs every bench at the typical corner one after the other and writes the results table to build/results.md. On a fresh clone of this tree with an empty HOME it took 1355 s (8 cores, shared with other runs), most of it in the benches, one at a time.
- `make check` runs what CI runs: the build, the tests, the antenna check, the pending list, and `signoff run` on every configuration in signoff/, siklo and siklo_macro side by side. The Liberty configuration runs beside them too, because signoff's logic and arcs checks simulate the whole extracted macro for 16 minutes or more before they stop (they cannot judge this macro, signoff/pending). Beside the other configurations the run at any corner can reach signoff's 30-minute limit instead, and CI then takes about an hour (3058, 3308 and 3933 s in three runs of .ci/run on clean clones, with the time-outs at two, three and three corners).
- `make test` runs the tests in tests/ with pytest: the measurement code, the model in Icarus and Verilator with the datasheet's own commands, the sequencer, the antenna check and the Liberty view.
- One bench at one corner, after `make build`: `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/siklo.toml tone --corner tt`. The benches' Python steps run `python3`, so the venv must come first on PATH. Each run leaves its deck, log and table in build/signoff/siklo.sim.BENCH/.
- PYTHON_EXE names a Python that has KLayout's module (`make plot` draws the layout pictures with it). It defaults to python3.
- `make antenna` runs Magic's antenna check (the kit's rules, which signoff does not run) on the GDS of every cell in ANTENNA_CELLS with layout/antenna.py. It prints each violation and the count for each cell, and it fails on any violation or on a report that it cannot read.
- `make crossings`, `make montecarlo`, `make model-speed` and `make integration` run the records that CI does not, and write doc/crossings.md, doc/montecarlo.md, doc/model_speed.md and doc/integration.md with their commands. `make model-parameters` runs the model bench for each process corner at 27 C and 1.8 V and at the corner's four supply and temperature points, and writes model/parameters/.
- `make curves` draws the datasheet's curves with benches/plots.py in a venv of its own with matplotlib, and `make plot` draws the labelled layout pictures in doc/ from the GDS with layout/plot.py.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: bias, ota1, ota2, cmfb, clamp, capbank, stage1, stage2, siklo_core and the macro siklo_macro, and the routed sequencer's netlist sequencer_routed (generated by flow/gl2spice.py) |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the macro, its pole-residue sections, and its parameter files for tt, slow and fast, five supply and temperature points each (generated by `make model-parameters`) |
| flow/ | the Yosys scripts and the converter that write the synthesised and the routed sequencer over the kit's cell netlists, the sequencer's OpenROAD flow with its pin placement (flow/seqflow), and the generator of the macro's Liberty views (flow/liberty.py) |
| layout/ | the Magic Tcl scripts that draw the blocks from the kit's device generators and assemble stage1, stage2 and the macro, the driver that writes each GDS and the macro's LEF, the antenna check, the PNG plotter and the P/N capacitance reader |
| benches/ | ngspice decks, the trim search, the model bench, the off-corner model bench and the model's testbenches, the sequencer's testbench and flow script, the bench fixtures, the curves, the records outside CI, and the script that copies signoff's values into doc/ with their source |
| measure/ | THD, -3 dB frequency, settling, vector-fitting and step-response measurements, with tests in tests/ |
| signoff/ | the configurations of the analog core with its model (siklo), of the drawn macro (siklo_macro), of the macro's Liberty views (siklo_liberty) and of the drawn stage1, stage2 and bias block, the copies of the locked limits, the limits of stage2 and bias, and the pending list |
| doc/ | datasheet, design review, design failures, the records outside CI (crossings, Monte Carlo, supply rejection, integration limits, model speed), the curves and layout pictures, and the values of the last sign-off run with their source (written by `make values`) |
