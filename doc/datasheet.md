# SIKLO datasheet

SIKLO is a reconstruction filter for the transmit DAC of a narrowband radio SoC on SKY130. It takes the differential output current of a current-steering DAC and gives 1 Vppd with a second-order Butterworth low-pass response at 1 MHz. We built it as a fully differential active-RC biquad of two integrators. The DAC current enters the virtual ground of a lossless integrator (OA1 with C1), whose output V1 drives a lossy integrator (OA2 with C2 and R1) through RFF, and RFB closes the loop from the output back to the first virtual ground. The DC transimpedance is exactly RFB = 5 kOhm, so 100 uA of peak differential current gives 1 Vppd.

The macro is powered down between bursts. When EN rises, a small sequencer turns the bias on while transmission gates short C1 and C2, so both op amps settle as followers with no integrator state. The sequencer then releases the clamp, and the output settles as the filter's own step response rather than recovering from a rail. READY follows after a fixed count.

The circuit blocks are a cascoded bias with the 0.55 VDD common-mode reference, two folded-cascode Miller op amps with native NMOS input pairs, a resistive-sense CMFB for each, the clamp, and a 3-bit trim that scales C1 and C2 together. Both stages and the bias block are drawn in Magic from the kit's device generators, and every figure marked E below simulates their extractions. The macro is one top cell of 1223.24 x 344.90 um (4.22e5 um^2) that holds the two stages, the bias block and the sequencer as routed by the kit's OpenROAD flow, and the figures marked X simulate it whole.

![Macro layout](siklo_macro_layout.png)

## Pins and timing

| Pin | Edge and layer | Direction | Description |
|---|---|---|---|
| VDD, VSS | bottom, met4 | supply | 1.62 to 1.98 V, shared by the analog core and the sequencer, which meet only inside these pins |
| INP, INN | left, met4 | analog in | DAC current inputs. The DAC sinks 0 to 100 uA from each pin, complementary, with 50 uA of common mode |
| OUTP, OUTN | right, met4 | analog out | V(OUTP) - V(OUTN) = RFB x (I(INP) - I(INN)), where I is the current sunk from the pin. Common mode 0.55 VDD. The benches load them with 20 kOhm differential and 2 pF a side |
| IREF | right, met3 | analog in | 10 uA sourced into the pin |
| TRIM[2:0] | bottom, met3 | digital in | capacitor trim. Code c gives 19 + 2c units of 1.27 pF for C1 and for C2, and code 3 is nominal |
| EN | bottom, met2 | digital in | burst enable from a flop of the SoC, glitch-free and asynchronous to CLK |
| CLK | bottom, met2 | digital in | 16 MHz DAC clock |
| RST_N | bottom, met2 | digital in | asynchronous reset, active low |
| READY | bottom, met2 | digital out | the output has settled and a burst can start |

The pin positions are in build/layout/siklo_macro.lef, which `make` writes with the GDS, and in the README's pin table.

| Requirement or timing | Value |
|---|---|
| IREF within 1 % of its final value | at least 1 us before EN rises |
| CLK | must run while EN is high, may run or stop while EN is low |
| RST_N | held low by the SoC's power-on reset until VDD is in range |
| DAC while EN is low | off, or sinking its 50 uA common mode from each pin (the pins then sit a few mV below VSS and the current comes from VSS, not VDD) |
| DAC from EN to READY | a static code (the benches hold half scale), and the burst starts when READY rises |
| EN high to clamp release | 18 CLK cycles (2 for the synchroniser, 16 in BIAS), 1.1 us |
| EN high to READY | 58 CLK cycles, 3.6 us |
| Clamp release to output within 1 % | at most 1.32 us (wakeup rows below) |
| TRIM | static during a burst, set while EN is low |
| EN low | powers the macro down at once, with or without CLK, and the next EN restarts from OFF |

The sequencer's states are OFF (bias off, clamp closed), BIAS (bias on, clamp closed, 16 cycles), SETTLE (clamp open, 40 cycles) and READY. EN low or RST_N low resets every flop without the clock. The release passes a two-flop synchroniser, and the flops are clocked by CLK gated with EN in one kit cell, so nothing toggles while EN is low.

## Results

Unless another run is named, every figure below comes from `signoff run signoff/siklo.toml` on this tree, whose values are in doc/values.csv. Its verdict was SIGNOFF OPEN, because two planted faults (clamp_standard_nmos and rff_length) are listed misses, and every row was met. The source column says what was simulated:

- E: the drawn stage1, stage2 and bias block as their extractions (capacitance only), with the sequencer's kit cells as schematics. signoff's own tables label the figures of benches that include the sequencer's cells "schematic" and the others "configured".
- M: the real-number model of model/siklo.sv, with parameters measured by the model bench at the same corner on the E netlist.
- L: the sequencer routed by the kit's OpenROAD flow, timed on its extracted parasitics.
- X: the whole drawn macro extracted (capacitance only), with the routed sequencer as transistors, from `signoff run signoff/siklo_macro.toml` on this tree (doc/values_siklo_macro.csv), which gave SIGNOFF PASS.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). Min and max are over the three corners, and over -40 and 85 C and 1.62 and 1.98 V where the row says so.

| Parameter | Limit | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Burst amplitude after READY, 200 kHz full scale | 0.95 to 1.05 at tt, 0.80 to 1.20 | 0.884 | 1.000 | 1.102 | Vppd | E |
| -3 dB frequency, trimmed at 27 C and 1.8 V, held over -40 to 85 C and 1.62 to 1.98 V | 0.9 to 1.1 | 0.968 | 1.002 at 27 C and 1.8 V (0.971 to 1.029 held) | 1.069 | MHz | E |
| Shift of f3db, extracted core against its schematic at 27 C and 1.8 V, codes 0 and 7 | within 1.5 | -1.13 | -0.96 and -1.03 | -0.91 | % | E |
| THD, 100 kHz at 1.00 Vppd | at most -60 (stretch -66) | -94.2 | -92.7 | -90.2 | dBc | E |
| Output noise, 10 kHz to 1 MHz, worst trim code | at most 60 (stretch 45) | 30.1 | 32.9 | 33.9 | uVrms | E |
| Output offset, 3 sigma of 30 mismatch samples at tt | within 15 | -9.1 | | 9.2 | mV | E |
| Wake-up, clamp release to 1 %, half-scale DC | at most 5 | 0.84 | 1.07 | 1.32 | us | X |
| EN to READY | 3.4 to 4.0 | 3.54 | 3.54 | 3.54 | us | X |
| Output error at READY, half-scale DC | at most 1 | 0.0001 | 0.002 | 0.009 | % | X |
| Wake-up, clamp release to 1 %, half-scale DC, RTL sequencer through d_cosim | at most 5 | 0.84 | 1.07 | 1.32 | us | E |
| Output error at READY, RTL sequencer through d_cosim | at most 1 | 0.0001 | 0.002 | 0.009 | % | E |
| Power-down current, CLK running, fast at 85 C, routed sequencer with its clock tree | at most 2 | 0.003 | 0.007 | 0.62 | uA | E |
| Power-down current with the DAC left on | at most 2 | 0.003 | 0.007 | 0.62 | uA | E |
| Active power, full-scale tone | at most 5 | | 3.38 | | mW | E |
| Phase margin, OA1 and OA2 differential loops | at least 60 | 82 | 92 / 95 | 102 | deg | E |
| Phase margin, OA1 and OA2 common-mode loops | at least 45 | 56 | 70 / 69 | 86 | deg | E |
| Phase margin of OA1 in the drawn stage1 (`signoff run signoff/stage1.toml`) | at least 60 | 83 | 92 | 94 | deg | E |
| Phase margin of OA2 in the drawn stage2 (`signoff run signoff/stage2.toml`) | at least 60 | 87 | 95 | 102 | deg | E |
| Bias outputs against the current into IREF (`signoff run signoff/bias.toml`) | within 5 | 0.003 | 0.003 | 0.08 | % | E |
| Supply current at release after a supply ramp | at least 95 | 100.2 | 100.2 | 100.2 | % | E |
| Output CM error at release after a supply ramp | at most 50 | 5.9 | 5.9 | 34.0 | mV | E |
| Smallest tail voltage of any pair | at least 0.2 | 0.50 | 0.66 | 0.82 | V | E |
| Charge left on C1 or C2 at the end of BIAS | at most 100 | 16 | 21 | 24 | mV | E |
| Model -3 dB frequency against the transistors, same corner and code | at most 3 | 0.09 | 0.48 | 0.80 | % | M and E |
| Model -3 dB frequency at the picked trim code | 0.9 to 1.1 | 0.976 | 1.007 | 1.070 | MHz | M |
| Sequencer bench failures | 0 | | 0 | | | M |
| Unknown outputs after the Icarus reset test | 0 | | 0 | | | M |
| Routing and DRC violations of the routed sequencer | 0 | | 0 | | | L |
| Worst setup and hold slack, slow and fast, 5 % derate | at least 0 | | 0.206 | | ns | L |

The sequencer figures come from one run each, without corners. The bench runs the RTL sequencer inside the model in Icarus. The flow times its slow corner on the kit's ss_100C_1v60 Liberty and its fast corner on ff_n40C_1v95, because the kit has no view at 1.62 or 1.98 V. The worst slack is hold at the fast corner, and setup slack is 29.1 ns at slow. The routed sequencer has 41 logic cells, with its signals on met1 to met3 and its pins placed by flow/seqflow/pins.tcl.

## Trim codes

The trim row picks, for each process corner, the code whose -3 dB frequency at 27 C and 1.8 V is nearest 1 MHz, and holds it over temperature and supply. We expect an SoC to do the same from a one-time measurement. The table gives the transistors' f3db at 27 C and 1.8 V for every code (trim bench, E), and the model's at the corner's own supply and temperature (model bench, M). The picked codes are 3 at tt, 0 at slow and 7 at fast.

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

A tone at f0 leaves the 16 MS/s DAC with images near 16 MHz and 32 MHz. The table gives the filter's attenuation there, relative to its DC transimpedance, at the picked code, for the model and for the transistors' AC (model bench). Both lie below the ideal second-order 48.2 dB and 60.2 dB, because the op amps' gain falls there, and the model follows the transistors within 0.1 dB at 16 MHz and 0.4 dB at 32 MHz. The DAC's own sinc response comes on top.

| Corner | 16 MHz, M | 16 MHz, E | 32 MHz, M | 32 MHz, E |
|---|---|---|---|---|
| tt, code 3 | 46.1 | 46.0 | 54.3 | 54.0 |
| slow, code 0 | 46.2 | 46.2 | 55.7 | 55.6 |
| fast, code 7 | 45.5 | 45.5 | 52.6 | 52.2 |

All figures are attenuations in dB.

## Real-number model

model/siklo.sv is a timed real-number SystemVerilog model with the macro's pins (currents in, voltages out, and EN, CLK, RST_N, TRIM and READY as logic). It instantiates the RTL sequencer, so its wake-up timing is the sequencer's. It runs in Icarus (-g2012) and in Verilator (--binary --timing), with model/rational.sv, rtl/sequencer.sv and the kit's sky130_fd_sc_hd Verilog (compiled with FUNCTIONAL and an empty UNIT_DELAY), and the two agree sample for sample (tests/test_model.py).

Each op amp is a Thevenin source, vout = h'21(s) vin - h'22(s) iout, where h'21 is the unloaded gain and h'22 the output impedance. The model bench measures both in place at the loop breaks between each op amp's outputs and the network (OA1P and V1P, OA2P and OUTP), on the netlist that the rows simulate, by one voltage and one current injection, and fits them by vector fitting with four poles each. The network's nodal equations (RFB, RFF, R1, C1 and C2 at the trim code, the clamp, the measured parasitics, the DAC port and the load) close around the two sources. Every pole and every capacitor steps by one bilinear transform pre-warped at 16 MHz, every 0.5 ns. Powered down, the outputs take the levels that the transistors give (about 0 V), the clamp shorts C1 and C2 with its measured conductance, and the bias comes up as a first-order lag (about 0.27 us at tt).

The model reads its parameters from a text file named by its PARAMETERS parameter, one value a line. benches/model.py writes one for each corner that it runs, and model/parameters/ holds the files for tt, slow and fast, generated by `make model-parameters` from the model bench on this tree. Without a file the model uses ideal passives and single-pole op amps. The files must be made again after a change to a circuit. The DAC port (2 pF and 1 MOhm a side) and the load (20 kOhm and 2 pF a side) are parameters of the file, so an SoC can set its own.

Note that an event-driven simulation resets the sequencer only on a falling edge of EN or RST_N. A testbench that holds either low from time zero leaves the flops unknown, and READY never rises. Start EN and RST_N high and drive them low after 1 ns, as the model's own testbenches do. The model prints a warning when EN rises with the sequencer unknown.

In that record the same 100 us burst ran in 321 s in ngspice on the transistors with every block extracted, in 16.3 s on the model in Icarus and in 0.20 s in Verilator, with READY within 2 ns of the transistors and the amplitude within 0.2 mV (`make model-speed`, doc/model_speed.md).

## Records

These runs are outside CI. Each is recorded with its command and on the E netlist, as it was before the sequencer counts and the stage channels changed. They were not run again on this tree.

- Corner crossings (doc/crossings.md, `make crossings`): every bench at ss and ff against supply and temperature with their own passives, and with the passives crossed against the transistors. Every row is met at every crossing, with the noise at 39.5 uV, THD at -88.3 dBc and release to 1 % at 1.42 us worst.
- Monte Carlo (doc/montecarlo.md, `make montecarlo`): with 300 mismatch samples at each corner the offset's 3-sigma band is at worst -7.6 to 8.6 mV (slow). 30 samples of the tone bench at tt give THD from -95.0 to -90.8 dBc.
- Model speed (doc/model_speed.md, `make model-speed`).

## Curves

The curves come from `make curves`, which runs the trim, tone, wakeup and noise benches at tt and draws them with benches/plots.py (E).

![Response per trim code](response_trim.png)

![Output spectrum of the 100 kHz tone](thd_spectrum.png)

![Wake-up from clamp release](wakeup.png)

![Output noise density](noise_density.png)

ngspice's devices are silent in a transient analysis, so the noise figures come from .noise on the filter in its static state, and the switching of the clock and the trim does not enter them.

The layouts (`make plot`, from the GDS that `make layout` writes) are below. In each stage the capacitor array of 13 x 9 unit MIMs is on the left, with its trim switches and clamp at its right edge. A channel of met3 trunks under a VSS met5 lid separates it from the op amp, which has its CMFB above it and the resistor pairs above that (RFB in stage1, RFF and R1 in stage2). Each stage is 570 x 313 um and the bias block 59 x 89 um.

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

- The output amplitude follows the absolute value of RFB, a res_high_po resistor that moves by +14 % and -15 % over the kit's corners (0.88 to 1.10 Vppd for a full-scale DAC). A DAC whose full-scale current is set by a res_high_po resistor of the same kind against a bandgap voltage holds the amplitude, because the two errors cancel.
- The trim covers the kit's passive corners only once it is picked for each part. Code 3 alone gives 0.79 MHz at slow and 1.33 MHz at fast (27 C, 1.8 V).
- Keep the DAC's common mode at 50 uA. With more common mode the virtual grounds move down by RFB times the extra current, and OA1's input pair loses headroom.
- The filter has no offset trim. Only OA1's offset and the RFB mismatch reach the output, 9 mV at 3 sigma.
- EN must be glitch-free. In the RTL a low pulse on EN of any width resets the sequencer, and the macro then wakes up again from OFF, which takes 3.6 us.
- The noise figures assume a DAC without noise of its own. The DAC's noise current appears at the output times RFB.
