# SIKLO datasheet

SIKLO is a reconstruction filter for the transmit DAC of a narrowband radio SoC on SKY130. It takes the differential output current of a current-steering DAC and gives 1 Vppd with a second-order Butterworth low-pass response at 1 MHz. We built it as a fully differential active-RC biquad of two integrators. The DAC current enters the virtual ground of a lossless integrator (OA1 with C1), whose output V1 drives a lossy integrator (OA2 with C2 and R1) through RFF, and RFB closes the loop from the output back to the first virtual ground. The DC transimpedance is exactly RFB = 5 kOhm, so 100 uA of peak differential current gives 1 Vppd.

The macro is powered down between bursts. When EN rises, a small sequencer turns the bias on while transmission gates short C1 and C2, so both op amps settle as followers with no integrator state. The sequencer then releases the clamp, and the output settles as the filter's own step response rather than recovering from a rail. READY follows after a fixed count.

The circuit blocks are a cascoded bias with the 0.55 VDD common-mode reference, two folded-cascode Miller op amps with native NMOS input pairs, a resistive-sense CMFB for each, the clamp, and a 3-bit trim that scales C1 and C2 together. Both stages and the bias block are drawn in Magic from the kit's device generators. The macro is one top cell of 1223.24 x 344.90 um (4.22e5 um^2) that holds the two stages, the bias block and the sequencer as routed by the kit's OpenROAD flow.

![Macro layout](siklo_macro_layout.png)

## Views

| View | File | Made by |
|---|---|---|
| Schematic | circuits/siklo_macro.spice, with the blocks in circuits/ | hand-written, except circuits/sequencer_routed.spice, which flow/gl2spice.py writes from the flow's netlist |
| Layout | build/layout/siklo_macro.gds | `make`, from layout/macro.tcl and the block scripts |
| Abstract | build/layout/siklo_macro.lef | `make`, written by Magic from the same session as the GDS |
| Extracted netlist | build/extracted/siklo_macro.spice (capacitance only) | `signoff extract signoff/siklo_macro.toml siklo_macro` |
| Timing | build/layout/siklo_macro_tt.lib, _slow.lib, _fast.lib | `make`, by flow/liberty.py from the routed sequencer's timing |
| Behavioural model | model/siklo.sv, model/rational.sv and rtl/sequencer.sv, with model/parameters/tt.txt, slow.txt and fast.txt | hand-written; the parameter files by `make model-parameters` |

The GDS, LEF, Liberty and extracted netlist are built, not shipped in the repository. The schematic is the one that netgen matches to the layout in `signoff run signoff/siklo_macro.toml`.

## Pins

The positions are the pin shapes of build/layout/siklo_macro.lef, in um from the macro's lower left corner. Every pin is internal to the SoC and has no ESD protection of its own.

| Pin | Edge and layer | Position (um) | Direction | Description |
|---|---|---|---|---|
| INP, INN | left, met4 | y = 326.4 to 327.4, 328.4 to 329.4 | analog in | DAC current inputs. The DAC sinks 0 to 100 uA from each pin, complementary, with 50 uA of common mode |
| OUTP, OUTN | right, met4 | y = 334.4 to 335.4, 336.4 to 337.4 | analog out | V(OUTP) - V(OUTN) = RFB x (I(INP) - I(INN)), where I is the current sunk from the pin. Common mode 0.55 VDD |
| IREF | right, met3 | y = 204.95 to 205.95 | analog in | 10 uA sourced into the pin |
| TRIM0, TRIM1, TRIM2 | bottom, met3 | x = 1127.24, 1131.24, 1135.24 (1 um wide) | digital in | capacitor trim. Code c gives 19 + 2c units of 1.27 pF for C1 and for C2, and code 3 is nominal |
| VDD, VSS | bottom, met4 | x = 1146.74 to 1149.74, 1151.74 to 1154.74 | supply | 1.62 to 1.98 V, shared by the analog core and the sequencer, which meet only inside these pins |
| RST_N | bottom, met2 | x = 1182.74 (0.3 um wide) | digital in | asynchronous reset, active low |
| EN | bottom, met2 | x = 1187.34 | digital in | burst enable, asynchronous to CLK |
| CLK | bottom, met2 | x = 1194.70 | digital in | 16 MHz DAC clock |
| READY | bottom, met2 | x = 1199.30 | digital out | the output has settled and a burst can start |

The logic pins are CMOS at VDD. EN, RST_N and CLK each drive one sky130_fd_sc_hd__buf_1 of the routed sequencer, and READY comes from one. The TRIM pins drive the trim inverters of both stages directly.

| Logic pin | tt (fF) | slow (fF) | fast (fF) | Source |
|---|---|---|---|---|
| CLK | 8.35 | 8.21 | 8.46 | the kit's pin capacitance of and2_1 A and the pin's wiring in the extracted macro |
| EN | 4.43 | 4.24 | 4.54 | the kit's pin capacitance of buf_1 A and the extracted wiring |
| RST_N | 5.09 | 4.90 | 5.20 | as EN |
| TRIM0, TRIM1, TRIM2 | 221, 285, 377 | 220, 282, 371 | 223, 286, 380 | charge over swing of each pin in ngspice on the extracted macro, with EN low |

The figures are those of the Liberty views (flow/liberty.py, from `make`), on the extracted macro and the routed sequencer's extracted parasitics. READY may drive at most 127 fF at tt, 55 fF at slow and 183 fF at fast (the max_capacitance of buf_1 in the kit's Liberty of each corner).

## Liberty views

build/layout/siklo_macro_tt.lib, _slow.lib and _fast.lib give the pins of the LEF with their directions, VDD and VSS as power pins, the macro's area, the capacitance of the logic pins above, and one timing arc. CLK is a clock pin, and READY rises on a rising edge of CLK, with delay and transition tables over CLK's transition and READY's load. READY never falls on a clock edge, only through EN or RST_N, so the arc has no fall table. EN and RST_N are asynchronous and have no arc: the sequencer takes EN through its two-flop synchroniser, so the SoC's SDC sets both as false paths. TRIM is static and has no timing, and the analog pins carry none.

The arc comes from the routed sequencer's own timing: OpenSTA times the flow's final netlist with its extracted parasitics (6_final.v and 6_final.spef) on the kit's Liberty. The kit has no view at 1.62 or 1.98 V, so each view is timed on the kit file nearest its corner and states that file's conditions: tt_025C_1v80, ss_n40C_1v60 for slow and ff_100C_1v95 for fast.

| Corner (kit file) | CLK to READY, 0.1 ns CLK transition, 5 fF | READY transition | Table range |
|---|---|---|---|
| tt (tt_025C_1v80) | 0.91 ns | 0.09 ns | 0.84 to 2.01 ns |
| slow (ss_n40C_1v60) | 1.82 ns | 0.16 ns | 1.71 to 3.25 ns |
| fast (ff_100C_1v95) | 0.62 ns | 0.06 ns | 0.57 to 1.61 ns |

The views are judged by `signoff run signoff/siklo_liberty.toml`. OpenSTA and Yosys read them, and their conditions, pins, area and tables agree with the LEF. signoff's logic and arcs checks cannot judge this macro (signoff/pending), so tests/test_liberty.py times the views in a small SoC wrapper instead: a flop of the SoC drives EN, another captures READY at 16 MHz, and the test holds the CLK to READY path to the view's table. The views are faster than the transistors. An ngspice run on the extracted macro at tt during the design (0.1 ns CLK transition and 5.4 fF, not kept) gave 1.05 ns of delay and 0.14 ns of transition where the view gives 0.91 and 0.09 ns, and signoff's logic runs of signoff/siklo_liberty.toml, which walk the wake-up, put READY 14 % later than the view at tt, 1 % at slow and 27 % at fast. READY has about 61 ns of slack at 16 MHz, so an SoC is not at risk, but the tables are not within 5 % of the transistors.

## Conditions of use

The macro works as the results below say only under these conditions. The real-number model checks each one while EN is high and names the rule that a testbench broke (see the model section).

| Condition | Value | Shown by |
|---|---|---|
| Supply VDD - VSS | 1.62 to 1.98 V while EN is high | every row, at 1.62 V (slow) and 1.98 V (fast) |
| RST_N | held low by the SoC's power-on reset until VDD is in range | startup_bias and startup_cm rows (VDD ramped over 20 us, RST_N released 1 us after) |
| IREF | 9 to 11 uA into the pin, within 1 % of its final value at least 1 us before EN rises | burst, loops and tone benches at 9 and 11 uA at every corner (doc/integration.md), and the wakeup and burst benches, which start the reference from zero 1 us before EN |
| IREF pin voltage | 0.66 (fast) to 0.76 V (slow), 0.70 V at tt, at 10 uA; the source must comply over it | tone bench operating point, E |
| DAC common mode | 0 to 60 uA a pin, 50 uA nominal, each pin's current never negative | headroom row at 0, 50 and 60 uA; tone bench up to 61 uA at fast, E |
| INP, INN DC level | 0.74 V at tt, 0.65 V at slow and 0.84 V at fast with 50 uA of common mode, lower by RFB times any extra common mode | model bench operating point, E |
| DAC port | the benches assume 2 pF and 1 MOhm from each pin to VSS | every bench (benches/include/fixture.spice) |
| Load | at most 5 pF from each output to VSS and at least 8 kOhm differential; the rows are taken at 20 kOhm and 2 pF | loops bench with larger loads (doc/integration.md), E |
| CLK | 16 MHz nominal, a period of 52 to 78 ns, 40 to 60 % duty cycle, running while EN is high; it may run or stop while EN is low | see Timing below |
| EN | from a flop of the SoC, glitch-free | seqtest bench (0.5 and 5 ns pulses on EN end in a clean OFF or an unchanged READY) |
| TRIM | static while EN is high, set while EN is low | trim procedure below |

## Timing

| Timing | Value | Source |
|---|---|---|
| EN high to clamp release | 18 CLK cycles (2 for the synchroniser, 16 in BIAS) | rtl/sequencer.sv |
| EN high to READY | 3.54 us at every corner (57 cycles, EN rising while CLK is high) | macro_ready_time row, X |
| EN high to READY, EN just missing an edge | 58 cycles plus up to one period, at most 3.69 us plus the output delay | rtl/sequencer.sv |
| Clamp release to output within 1 %, at code 3 | at most 1.32 us | macro_wakeup row, X |

The sequencer's states are OFF (bias off, clamp closed), BIAS (bias on, clamp closed, 16 cycles), SETTLE (clamp open, 40 cycles) and READY. EN low or RST_N low resets every flop without the clock. The release passes a two-flop synchroniser, and the flops are clocked by CLK gated with EN in one kit cell, so nothing toggles while EN is low. EN low turns the bias off at once, with or without CLK, and the next EN restarts from OFF. After a burst the supply current and the outputs take tens of microseconds to settle, because the op amps' PMOS gate lines have no pull-up (doc/failures.md).

The count sets the CLK range. SETTLE lasts 40 periods, so a 52 ns period still gives 2.08 us against the worst release to 1 % of 1.42 us over the crossings, and a 78 ns period only delays READY, to 4.5 us. The sequencer uses rising edges alone, and its timing closes with 29.1 ns of setup slack at slow at 62.5 ns (seqflow bench), so the duty cycle is not critical.

## Results

Unless another run is named, every figure below comes from `signoff run signoff/siklo.toml` on this tree, whose values are in doc/values.csv. Its verdict was SIGNOFF OPEN, because two planted faults (clamp_standard_nmos and rff_length) are listed misses, and every row was met. The source column says what was simulated:

- E: the drawn stage1, stage2 and bias block as their extractions (capacitance only), with the sequencer as RTL through d_cosim or as kit cells. signoff labels a row "schematic" whenever its bench holds kit cells as their SPICE, and "configured" otherwise, so both labels in doc/values.csv mean E here. Its own source column says so.
- M: the real-number model of model/siklo.sv, with parameters measured by the model bench at the same corner on the E netlist.
- L: the sequencer routed by the kit's OpenROAD flow, timed on its extracted parasitics.
- R: the RTL sequencer in its self-checking testbench in Icarus.
- X: the whole drawn macro extracted (capacitance only), with the routed sequencer as transistors, from `signoff run signoff/siklo_macro.toml` on this tree (doc/values_siklo_macro.csv), which gave SIGNOFF PASS.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). Min and max are over the three corners, and over -40 and 85 C and 1.62 and 1.98 V where the row says so. The wake-up, output error at READY, recovery, charge-left and power-down rows are taken at trim code 3 at every corner, not at the picked codes. The last column gives the worst figure of the records outside CI, over six crossings of process, supply, temperature and passives (doc/crossings.md) and over mismatch (doc/montecarlo.md). Those records ran with every block extracted, before the sequencer's counts and the stage channels changed, and were not run again.

| Parameter | Limit | Min | Typ (tt) | Max | Unit | Source | Records |
|---|---|---|---|---|---|---|---|
| Burst amplitude after READY, 200 kHz full scale | 0.95 to 1.05 at tt, 0.80 to 1.20 | 0.884 | 1.000 | 1.102 | Vppd | E | 0.827 to 1.178 |
| -3 dB frequency, trimmed at 27 C and 1.8 V, held over -40 to 85 C and 1.62 to 1.98 V | 0.9 to 1.1 | 0.968 | 1.002 at 27 C and 1.8 V (0.971 to 1.029 held) | 1.069 | MHz | E | 0.968 to 1.069 |
| Shift of f3db, extracted core against its schematic at 27 C and 1.8 V, codes 0 and 7 | within 1.5 | -1.13 | -0.96 and -1.03 | -0.91 | % | E | |
| THD, 100 kHz at 1.00 Vppd | at most -60 (stretch -66) | -94.2 | -92.7 | -90.2 | dBc | E | -88.3; -95.0 to -90.8 over 30 mismatch samples at tt |
| Output noise, 10 kHz to 1 MHz, worst trim code | at most 60 (stretch 45) | 30.1 | 32.9 | 33.9 | uVrms | E | 26.2 to 39.5 |
| Output offset, 3 sigma of 30 mismatch samples at tt | within 15 | -9.1 | | 9.2 | mV | E | -7.6 to 8.6, 300 samples at each corner |
| Wake-up, clamp release to 1 %, half-scale DC | at most 5 | 0.84 | 1.07 | 1.32 | us | X | 0.78 to 1.42 (E) |
| EN to READY | 3.4 to 4.0 | 3.54 | 3.54 | 3.54 | us | X | |
| Output error at READY, half-scale DC | at most 1 | 0.0001 | 0.002 | 0.009 | % | X | |
| Wake-up, clamp release to 1 %, half-scale DC, RTL sequencer through d_cosim | at most 5 | 0.84 | 1.07 | 1.32 | us | E | 0.78 to 1.42 |
| Output error at READY, RTL sequencer through d_cosim | at most 1 | 0.0001 | 0.002 | 0.009 | % | E | |
| Power-down current, settled, EN low from the start, CLK running, fast at 85 C, routed sequencer with its clock tree | at most 2 | 0.003 | 0.007 | 0.62 | uA | E | 0.003 to 0.62 |
| Power-down current with the DAC left on, settled, EN low from the start | at most 2 | 0.003 | 0.007 | 0.62 | uA | E | 0.003 to 0.62 |
| Active power, full-scale tone | at most 5 | | 3.38 | | mW | E | 2.98 to 3.77; 3.30 to 3.51 over 30 mismatch samples at tt |
| Phase margin, OA1 and OA2 differential loops | at least 60 | 82 | 92 / 95 | 102 | deg | E | 83.6 / 87.0 least |
| Phase margin, OA1 and OA2 common-mode loops | at least 45 | 56 | 70 / 69 | 86 | deg | E | 59.1 / 58.3 least |
| Phase margin of OA1 in the drawn stage1 (`signoff run signoff/stage1.toml`) | at least 60 | 83 | 92 | 94 | deg | E | |
| Phase margin of OA2 in the drawn stage2 (`signoff run signoff/stage2.toml`) | at least 60 | 87 | 95 | 102 | deg | E | |
| Bias outputs against the current into IREF (`signoff run signoff/bias.toml`) | within 5 | 0.003 | 0.003 | 0.08 | % | E | |
| Supply current at release after a supply ramp | at least 95 | 100.2 | 100.2 | 100.2 | % | E | 100.18 to 100.24 |
| Output CM error at release after a supply ramp | at most 50 | 5.9 | 5.9 | 34.0 | mV | E | 14.0 to 33.3 |
| Smallest tail voltage of any pair, DAC common mode 0, 50 and 60 uA | at least 0.2 | 0.46 | 0.62 | 0.78 | V | E | 0.54 least (0 and 50 uA only) |
| Charge left on C1 or C2 at the end of BIAS | at most 100 | 16 | 21 | 24 | mV | E | 16.4 to 30.0, with BIAS then 2 us |
| Model -3 dB frequency against the transistors, same corner and code | at most 3 | 0.09 | 0.48 | 0.80 | % | M and E | |
| Model -3 dB frequency with the shipped tt file against the transistors, at -40 C and 1.62 V and at 60 C and 1.9 V (between the file's points) | at most 3 | | 0.50 and 0.48 | | % | M and E | |
| Recovery to 1 % after 5 us at twice full scale | at most 5 | 1.18 | 1.39 | 1.61 | us | E | |
| Model -3 dB frequency at the picked trim code | 0.9 to 1.1 | 0.976 | 1.007 | 1.070 | MHz | M | |
| Sequencer bench failures | 0 | | 0 | | | R | |
| Unknown outputs after the Icarus reset test (RST_N falling at 1 ns) | 0 | | 0 | | | R | |
| Routing and DRC violations of the routed sequencer | 0 | | 0 | | | L | |
| Worst setup and hold slack, slow and fast, 5 % derate | at least 0 | | 0.206 | | ns | L | |

The sequencer figures come from one run each, without corners. The bench runs the RTL sequencer inside the model in Icarus. The flow times its slow corner on the kit's ss_100C_1v60 Liberty and its fast corner on ff_n40C_1v95, because the kit has no view at 1.62 or 1.98 V. The worst slack is hold at the fast corner, and setup slack is 29.1 ns at slow. The routed sequencer has 41 logic cells, with its signals on met1 to met3 and its pins placed by flow/seqflow/pins.tcl.

## Driving the inputs

The DAC sinks its current from INP and INN, whose DC level is the virtual ground of OA1: VCM less RFB times the common-mode current, 0.74 V at tt, 0.65 V at slow and 0.84 V at fast with 50 uA (model bench operating point). The DAC's output devices must stay in saturation down to that level less any extra common mode times 5 kOhm. Every bench puts 2 pF and 1 MOhm from each pin to VSS for the DAC's port, and the model takes both as parameters. The common mode should stay at 50 uA. With more, the virtual grounds move down by RFB times the extra current and OA1's input pair loses headroom. The headroom row holds 0.2 V of tail room with 0, 50 and 60 uA at every corner.

While EN is low the DAC may stay off or keep sinking its 50 uA common mode from each pin. The pins then sit from a few mV below VSS at 85 C to about 0.5 V below it at -40 C (doc/crossings.md), where their junctions carry the DAC current, and the outputs may sit as low.

## Output

| Parameter | Value | Source |
|---|---|---|
| Common mode | 0.990 V at tt, 0.929 V at slow, 1.064 V at fast (0.55 VDD from the VCM divider); each stage's output within 41 mV of VCM (slow) | model bench and loops bench, E |
| Largest load with every loop's margin | 8 kOhm differential and 5 pF a side: OA2's common-mode loop at 49.0 deg and its differential loop at 76.2 deg at fast. With 8 pF a side the common-mode loop falls to 43.5 deg | loops bench at fast (doc/integration.md), E |
| Swing before clipping | linear to about 1.6 times full scale (about 0.8 V differential peak). On a slow ramp of the drive past full scale each output reaches 0.49 to 1.46 V at tt, 0.42 to 1.43 V at slow and 0.62 to 1.49 V at fast, and V1 reaches 0.02 to 1.76 V at tt. OA1 clips first, and the loop then folds the output back: 5 us at twice full scale leaves 0.52 V differential at tt | model bench (the corner's own point of model/parameters/) and overload bench at tt, E |
| Recovery from overload | within 1 % of the half-scale level 1.39 us after 5 us at twice full scale at tt, 1.61 us at slow and 1.18 us at fast, at code 3 | overload_recovery row, E |
| Level while powered down | both outputs within 1 mV of VSS once settled, with the DAC off (0.73 mV at worst over the points of model/parameters/). After a burst they first rise toward VDD and return over tens of microseconds | model bench, E, and after a burst doc/failures.md |

The fast corner has the least common-mode margin at the nominal load, so the load was stepped there. The load resistance hardly moves any margin between 8 and 20 kOhm, while the capacitance moves the common-mode loop of OA2 by about 2.2 deg a pF.

## Supply rejection

The output common mode follows 0.55 VDD by design, since VCM is a divider of VDD: its gain from a ripple on VDD is 0.54 at 100 kHz and 0.48 to 0.51 at 16 MHz. The differential output rejects the ripple through the matching of the two halves alone, so the figures below come from ten mismatch samples at tt, in the burst state at code 3 (doc/psrr.md, `make psrr`, E).

| Ripple on VDD | Least | Greatest | Unit |
|---|---|---|---|
| Differential rejection, 100 kHz | 66.2 | 83.5 | dB |
| Differential rejection, 16 MHz | 49.6 | 56.3 | dB |
| Output common-mode gain, 100 kHz | 0.537 | 0.545 | |
| Output common-mode gain, 16 MHz | 0.482 | 0.511 | |

The project's stretch rows psrr_inband (at least 60 dB at 100 kHz) and psrr_clock (at least 40 dB at 16 MHz) print the same run on every `signoff run` and gate nothing.

## Trim procedure

The trim row picks, for each process corner, the code whose -3 dB frequency at 27 C and 1.8 V is nearest 1 MHz, and holds it over temperature and supply. An SoC does the same once for each part: at test, with the part at room temperature and nominal supply, it measures f3db at two or more codes (for example from the output amplitude of a 1 MHz tone against a 100 kHz one), picks the code nearest 1 MHz, and stores it in fuses or non-volatile memory. f3db falls with the code in steps of 6 to 10 %, as the table below shows. The code is loaded while EN is low and held static through every burst. Changing it during a burst retunes the filter at once and disturbs the output, and the model reports it.

The table gives the transistors' f3db at 27 C and 1.8 V for every code (trim bench, E), and the model's at the corner's own supply and temperature (model bench, M). The picked codes are 3 at tt, 0 at slow and 7 at fast.

| Code | tt, E | tt, M | slow at 27 C, 1.8 V, E | slow at -40 C, 1.62 V, M | fast at 27 C, 1.8 V, E | fast at 85 C, 1.98 V, M |
|---|---|---|---|---|---|---|
| 0 | 1.328 | 1.329 | 1.041 | 1.070 | 1.760 | 1.709 |
| 1 | 1.198 | 1.201 | 0.940 | 0.967 | 1.587 | 1.544 |
| 2 | 1.090 | 1.095 | 0.856 | 0.882 | 1.444 | 1.408 |
| 3 | 1.002 | 1.007 | 0.786 | 0.811 | 1.326 | 1.293 |
| 4 | 0.926 | 0.931 | 0.727 | 0.751 | 1.225 | 1.196 |
| 5 | 0.861 | 0.867 | 0.676 | 0.698 | 1.139 | 1.112 |
| 6 | 0.805 | 0.810 | 0.632 | 0.653 | 1.065 | 1.040 |
| 7 | 0.756 | 0.761 | 0.593 | 0.613 | 1.000 | 0.976 |

All figures are in MHz. At slow and fast the model's column differs from the transistors' because it is taken at the corner's temperature, where res_high_po has moved by its temperature coefficient.

## DAC images

A tone at f0 leaves the 16 MS/s DAC with images near 16 MHz and 32 MHz. The table gives the filter's attenuation there, relative to its DC transimpedance, at the picked code, for the model and for the transistors' AC (model bench). The filter attenuates them less than an ideal second-order response would (48.1 and 60.2 dB at code 3 and tt), because the op amps' gain falls there, so the images lie above the ideal response. The DAC's own sinc response comes on top.

| Corner | 16 MHz, M | 16 MHz, E | 32 MHz, M | 32 MHz, E |
|---|---|---|---|---|
| tt, code 3 | 46.08 | 46.00 | 54.29 | 53.96 |
| slow, code 0 | 46.20 | 46.17 | 55.69 | 55.63 |
| fast, code 7 | 45.53 | 45.45 | 52.57 | 52.18 |

All figures are attenuations in dB.

## Real-number model

model/siklo.sv is a timed real-number SystemVerilog model of the macro for chip simulation. It instantiates the RTL sequencer, so its wake-up timing is the sequencer's, and it runs in Icarus 13 and in Verilator, where the two agree sample for sample (tests/test_model.py).

### Ports and parameters

Analog ports are SystemVerilog `real` in amperes and volts. Every input must be driven, vdd and vss included. Verilator refuses a missing pin, but Icarus reads an unconnected real input as 0, which the model then reports as a supply below its range.

| Port | Pin | Direction | Type | Unit |
|---|---|---|---|---|
| inp, inn | INP, INN | input | real | A, current sunk from the pin by the DAC |
| iref | IREF | input | real | A, current sourced into the pin |
| vdd, vss | VDD, VSS | input | real | V |
| outp, outn | OUTP, OUTN | output | real | V |
| idd | VDD | output | real | A, current drawn from VDD |
| en | EN | input | logic | |
| clk | CLK | input | logic | |
| rst_n | RST_N | input | logic | |
| trim | TRIM[2:0] | input | logic [2:0] | |
| ready | READY | output | logic | |

| Parameter | Default | Description |
|---|---|---|
| PARAMETERS | "" | parameter file, as a path from the simulator's working directory. Empty gives ideal passives and single-pole op amps |
| TEMPERATURE | 27.0 | die temperature in degrees C |

### Compiling a testbench

From the project's root, for a testbench siklo_tb.sv whose top module is siklo_tb, with $PDK_ROOT the kit's install directory:

```sh
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL="$KIT/primitives.v $KIT/sky130_fd_sc_hd.v rtl/sequencer.sv model/rational.sv model/siklo.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s siklo_tb -o siklo_tb.vvp $MODEL siklo_tb.sv
vvp -n siklo_tb.vvp
verilator --binary --timing -j 2 -DFUNCTIONAL -DUNIT_DELAY= --top-module siklo_tb -o siklo_tb $MODEL siklo_tb.sv
obj_dir/siklo_tb
```

No warning has to be switched off. Keep the file order, because rtl/sequencer.sv has no timescale of its own and takes the kit's. tests/cases/siklo_tb.sv is such a testbench (supply ramp under power-on reset, 16 MHz CLK, one burst at half-scale DC), and tests/test_model.py runs these lines as written, with only the testbench's path and the kit's path put in.

The model starts correctly with RST_N and EN low from time zero, as an SoC's power-on reset holds them. It holds the sequencer's own EN and RST_N high for the first picosecond, so that a level that is low at time zero reaches the flops as an edge in both simulators. rtl/sequencer.sv on its own resets only on a falling edge of RST_N or EN, so a testbench of the RTL alone must give one after time zero, or be built with Verilator's --x-initial-edge as make builds the d_cosim library.

### How the model works

Each op amp is a Thevenin source, vout = h'21(s) vin - h'22(s) iout, where h'21 is the unloaded gain and h'22 the output impedance. The model bench measures both in place at the loop breaks between each op amp's outputs and the network (OA1P and V1P, OA2P and OUTP), on the netlist that the rows simulate, by one voltage and one current injection, and fits them by vector fitting with four poles each. The network's nodal equations (RFB, RFF, R1, C1 and C2 at the trim code, the clamp, the measured parasitics, the DAC port and the load) close around the two sources. Every pole and every capacitor steps by one bilinear transform pre-warped at 16 MHz, every 0.5 ns, and each step costs one product with the inverse of the nodal matrix.

Each op amp clips at its own levels from the file, v1_max and v1_min for OA1 and vout_max and vout_min for OA2, which the model bench reads at V1 and at the outputs while it ramps the differential drive slowly to 0.5 mA each way. A clipped op amp becomes a source at its level inside the network, and its gain section is held there too, so the loop state stays physical during an overload and the filter recovers with its own response when it ends. The half circuit is symmetric, so each side clips at the level nearer the common mode and the model does not move the common mode in an overload. At DC V1 is 1.41 times the output (RFF/R1), and OA1 reaches its level first, at about 1.6 times full scale. Past that the transistors' loop folds the output back, so twice full scale gives a smaller output than full scale (overload bench, below). The model leaves the fold-back out and holds the output where OA1's level sets it.

Powered down (sequencer in OFF), the clamp shorts C1 and C2 and the network holds no state. The outputs sit at the levels that the transistors give powered down (vpd_p and vpd_n, about 0 V above VSS). When the bias turns on, the output common mode stays at that level for t_bias_delay and then follows one first-order lag of tau_bias up to vcm. It goes down as the same lag when the bias turns off. The transistors overshoot on the way up, which the model leaves out. In the model bench's start-up run at tt (E, on this tree) the output common mode stayed within 1 % of its powered-down level for 0.17 us after the bias turned on, peaked at 1.134 V at 0.30 us and settled at 0.990 V by 0.4 us.

idd is idd_off in OFF, idd_bias in BIAS and idd_active after the clamp opens, each from the file. The model bench measures them on stage1, stage2 and the bias block without the sequencer, and idd does not follow the signal. At tt they are 0.006 uA, 1.881 mA and 1.879 mA. When EN falls the model goes to idd_off at once and to the powered-down levels in the tau_bias lag above, and leaves out the transistors' tail after a burst.

### Parameter files

The model reads its parameters from the file named by PARAMETERS, one value a line. model/parameters/ holds a file for each of tt, slow and fast, generated by `make model-parameters` from the model bench on this tree. They must be made again after a change to a circuit. The DAC port (2 pF and 1 MOhm a side) and the load (20 kOhm and 2 pF a side) are entries of the file, so an SoC can set its own.

| Line | Meaning |
|---|---|
| `NAME VALUE` | one value in SI units |
| `NAME CODE VALUE` | c1, c2, cx or cb at one trim code |
| `direct FUNCTION VALUE` | direct term of h21_first, z_first, h21_second or z_second |
| `pole FUNCTION P_RE P_IM R_RE R_IM` | one pole and its residue in rad/s, a complex pair once |
| `point TEMP VDD` | starts the entries of one temperature (degrees C) and supply (V) |

A corner file holds five points of one process corner, 27 C and 1.8 V first, then -40 and 85 C at 1.62 and 1.98 V. The five points split the rectangle of temperature and supply into four triangles that share the 27 C and 1.8 V point, and the model interpolates linearly in the triangle that holds TEMPERATURE and the supply. Scalars and the trim arrays are interpolated directly. Each op amp function is the weighted sum of the points' functions, with the poles kept and the residues and direct terms scaled. The supply is vdd - vss when EN rises. A point outside the rectangle is taken at its edge, and a TEMPERATURE outside it gets one warning (`siklo: TEMPERATURE: ...`) at time zero. A file without `point` lines is one point that the model uses at every temperature and supply. An entry that a file leaves out keeps the model's default.

### Operating conditions

The model checks the conditions of this datasheet and names the rule that a testbench broke, with one message for each rule and burst (from one rise of EN to the next). Each message is a `$warning` of the form `siklo: RULE: what was seen`, for example `siklo: IREF_RANGE: IREF 4.000 uA at 1.500 us`. We use `$warning` because Verilator stops at the first `$error` by default, while both simulators carry on after a warning. The inputs are sampled at the model's 0.5 ns step, and CLK at its rising edges. Verilator has no unknown values, so the four `_KNOWN` rules only fire in Icarus.

| Rule | Checked | Condition |
|---|---|---|
| POWER_ON | always | RST_N low while VDD - VSS is below 1.62 V, and the sequencer known when EN rises |
| EN_KNOWN | while RST_N is not low | EN is 0 or 1 |
| RST_N_KNOWN, CLK_KNOWN, TRIM_KNOWN | while EN is high | the pin is 0 or 1 |
| TRIM_STATIC | while EN is high | TRIM as it was when EN rose |
| IREF_RANGE | while EN is high | 9 to 11 uA |
| IREF_SETTLED | when EN rises | within 1 % of its value at EN for the 1 us before. A value held since time zero counts as settled |
| CLK_PERIOD | while EN is high | a rising edge every 52 to 78 ns (16 MHz within 20 %) |
| SUPPLY_RANGE | while EN is high | VDD - VSS from 1.62 to 1.98 V |
| DAC_COMMON_MODE | while EN is high | (I(INP) + I(INN)) / 2 from 0 to 60 uA |

Where the transistors would fail, the model's outputs fail visibly too:

- Below iref_min (5 uA unless the file sets it) or below 1.62 V of supply the bias stays off. The outputs stay at their powered-down levels and idd at idd_off, while READY still rises because the sequencer runs.
- With TRIM unknown during a burst, or the sequencer unknown, outp, outn and idd are NaN.
- A TRIM change during a burst retunes the filter at once, as the capacitor switches would.
- The sequencer counts the CLK that it gets, so a slow CLK delays READY and a stopped CLK holds it low.

Elsewhere the model keeps its nominal response and only the message tells. This applies to IREF between 5 and 9 uA or above 11 uA (the transistors' bias currents follow IREF, and the model's do not), a supply above 1.98 V (the model takes the 1.98 V edge of its file), and a DAC common mode out of range (the half circuit has no common mode).

### Speed

The model speed record (doc/model_speed.md, `make model-speed`, on this tree) ran the same 100 us burst in 222 s in ngspice on the transistors with stage1, stage2 and bias extracted, in 15.5 s on the model in Icarus and in 0.10 s in Verilator (after a 20 s build), with READY within 1.5 ns of the transistors and the amplitude within 0.2 mVppd. Timed on benches/model_response.sv with the tt file, the checks, clipping and interpolation cost about 5 % in Verilator (1.28 s for 1.28 ms of simulated time before them against 1.37 s for 1.31 ms after) and about 15 % in Icarus for the same simulated time.

## Records

These runs are outside CI, each recorded with its command.

- Corner crossings (doc/crossings.md, `make crossings`): every bench at ss and ff against supply and temperature with their own passives, and with the passives crossed against the transistors. Every row is met at every crossing, with the noise at 39.5 uV, THD at -88.3 dBc and release to 1 % at 1.42 us worst. It ran on the E netlist before the sequencer's counts and the stage channels changed, so its READY times (7.04 us) are those of the old count.
- Monte Carlo (doc/montecarlo.md, `make montecarlo`): with 300 mismatch samples at each corner the offset's 3-sigma band is at worst -7.6 to 8.6 mV (slow). 30 samples of the tone bench at tt give THD from -95.0 to -90.8 dBc. It ran on the same tree as the crossings.
- Model speed (doc/model_speed.md, `make model-speed`), on this tree.
- Integration limits (doc/integration.md, `make integration`): the loads and the IREF range above, on this tree.
- Supply rejection (doc/psrr.md, `make psrr`): ten mismatch samples at tt, on this tree.

## Curves

The curves come from `make curves`, which runs the trim, tone, wakeup and noise benches at tt and draws them with benches/plots.py (E).

![Response per trim code](response_trim.png)

![Output spectrum of the 100 kHz tone](thd_spectrum.png)

The spectrum is the FFT of two periods of the tone bench's output. Without mismatch the fully differential core makes no even harmonics, so the highest even harmonic (about -155 dBc) shows the depth that the transient resolves, and the shaded band below it is the simulation's floor, not the circuit's. The same resampling and FFT on an ideal sine reach about -320 dBc.

![Wake-up from clamp release](wakeup.png)

EN rises about 1.04 us before the clamp release. The small step about 0.27 us after EN (0.4 mV) comes as the op amps start in BIAS: the clamp is still closed, and the half-scale DAC current then flows through it from the op amps' outputs.

![Output noise density](noise_density.png)

ngspice's devices are silent in a transient analysis, so the noise figures come from .noise on the filter in its static state, and the switching of the clock and the trim does not enter them.

The layouts (`make plot`, from the GDS that `make layout` writes) are below, each with its blocks labelled. In each stage the capacitor array of 13 x 9 unit MIMs is on the left, with its trim switches and clamp at its right edge. A channel of met3 trunks under a VSS met5 lid separates it from the op amp, which has its CMFB above it and the resistor pairs above that (RFB in stage1, RFF and R1 in stage2). Each stage is 570 x 313 um and the bias block 59 x 89 um.

![Stage1 layout](stage1_layout.png)

![Stage2 layout](stage2_layout.png)

![Bias block layout](bias_layout.png)

Its schematic, which LVS compares with the layout, is the subcircuit below (circuits/stage1.spice, without its comments). XOA is OA1, XCM its CMFB, XC1P and XC1N the two C1 banks, XCL the clamp, and the four resistors the RFB pair.

```
XOA    VDD VSS INP INN OA1P OA1N CMC IB_OA ota1
XCM    VDD VSS V1P V1N VCM CMC IB_CM cmfb
XC1P   INP V1N TRIM0 TRIM1 TRIM2 VDD VSS capbank
XC1N   INN V1P TRIM0 TRIM1 TRIM2 VDD VSS capbank
XCL    VDD VSS INP V1N INN V1P CLAMP clamp
XRFBP1 OUTP rfbp VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBP2 rfbp INP  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBN1 OUTN rfbn VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBN2 rfbn INN  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
```

## Application notes

- The output amplitude follows the absolute value of RFB, a res_high_po resistor. Over the three corners a full-scale DAC gives 0.884 to 1.102 Vppd (function row), and over the crossings the tone bench reads RFB from 4128 to 5885 Ohm (-17 and +18 %), which gives 0.83 to 1.18 Vppd (doc/crossings.md). A DAC whose full-scale current is set by a res_high_po resistor of the same kind against a bandgap voltage holds the amplitude, because the two errors cancel.
- The trim covers the kit's passive corners only once it is picked for each part. Code 3 alone gives 0.79 MHz at slow and 1.33 MHz at fast (27 C, 1.8 V).
- The filter has no offset trim. Only OA1's offset and the RFB mismatch reach the output, 9 mV at 3 sigma.
- EN must be glitch-free. In the RTL a low pulse on EN of any width resets the sequencer, and the macro then wakes up again from OFF, which takes 3.54 us.
- The noise figures assume a DAC without noise of its own. The DAC's noise current appears at the output times RFB.
