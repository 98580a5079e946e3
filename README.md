# SIKLO

SIKLO is a burst-mode transmit reconstruction filter for a narrowband radio SoC on SKY130. It takes the differential output current of a current-steering DAC and turns it into 1 Vppd with a second-order Butterworth low-pass response at 1 MHz. It is a fully differential two-integrator active-RC biquad with RFB = 5 kOhm, so 100 uA of peak differential current gives 1 Vppd. Two folded-cascode Miller op amps with native NMOS input pairs, a resistive-sense CMFB for each, a cascoded bias block, a transmission-gate clamp and a 3-bit capacitor trim make up the analog core. A SystemVerilog sequencer wakes it up.

Between bursts the macro is powered down. On EN the sequencer turns the bias on while the clamp shorts C1 and C2, so both op amps settle as followers with no integrator state. It then releases the clamp and the output settles as the filter's own step response, and READY follows after a fixed count.

```
                IREF             EN  CLK  RST_N                  TRIM[2:0]
                 |                |    |    |                        |
              +------+      +------------------+                     |
              | bias |<-----|     sequencer    |-----> READY         |
              +------+ BIAS_ON +------------------+                  |
            VCM, 4 x 10 uA     |       CLAMP                          |
                 |             |         |                            |
                 v             v         v                            v
 INP, INN --->[ OA1, CMFB, C1 bank, clamp ]--V1-->[ RFF, OA2, CMFB, C2 bank, R1, clamp ]--+--> OUTP, OUTN
            ^            (stage1)                              (stage2)                    |
            +------------------------------ RFB (stage1) ----------------------------------+
```

## Results

Every figure below is from the schematic (transistor-level netlists with estimated junction and wire loads, no layout), made by `signoff run signoff/siklo.toml` on this tree, whose verdict was SIGNOFF OPEN with every transistor row met. The per-corner values of that run are in doc/values.csv. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Burst amplitude after READY, 200 kHz full scale (Vppd) | 0.95 to 1.05 at tt, 0.80 to 1.20 elsewhere | 1.000 | 1.101 | 0.884 |
| -3 dB frequency, trimmed at 27 C and 1.8 V, over -40 and 85 C, 1.62 and 1.98 V (MHz) | 0.9 to 1.1 | 0.981 to 1.041 | 0.919 to 0.975 | 0.980 to 1.041 |
| THD, 100 kHz at 1.00 Vppd (dBc) | at most -60 (stretch -66) | -93.5 | -95.1 | -90.8 |
| Output noise 10 kHz to 1 MHz, worst trim code (uVrms) | at most 60 (stretch 45) | 39.6 | 37.8 | 39.8 |
| Output offset, 3 sigma of 30 mismatch samples (mV) | within 15 | -10.6 to 9.6 | | |
| Wake-up from release to 1 %, half-scale DC (us) | at most 5 | 1.06 | 1.30 | 0.83 |
| Power-down current, CLK running (uA) | at most 2 | 0.005 | 0.002 | 0.62 |
| Active power, full-scale tone (mW) | at most 5 | 3.38 | | |
| Phase margin OA1 / OA2 differential loops (deg) | at least 60 | 82 / 85 | 90 / 92 | 76 / 80 |
| Phase margin OA1 / OA2 common-mode loops (deg) | at least 45 | 66 / 65 | 79 / 78 | 55 / 55 |
| Supply current at release after a supply ramp (% of settled) | at least 95 | 100.1 | 100.1 | 100.1 |
| Output CM error at release after a supply ramp (mV) | at most 50 | 7.8 | 31.3 | 34.1 |
| Smallest tail voltage of any pair (V) | at least 0.2 (own row) | 0.66 | 0.50 | 0.82 |
| Charge left on C1 or C2 at the end of BIAS (mV) | at most 100 (own row) | 21 | 24 | 16 |

The model, the sequencer's self-checking bench and reset test, its OpenROAD flow and the stage1 layout are not built yet. Their rows stand in signoff/pending, which CI prints.

## Set-up

The project needs ngspice 45 with d_cosim, Verilator, Yosys, Magic, Netgen, KLayout with its Python module, the sky130A PDK under PDK_ROOT, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. Only the last line of `signoff run` decides, and only SIGNOFF PASS is signed off.

- `make` builds the sequencer for d_cosim and its gate-level netlist, draws stage1 into build/layout/stage1.gds, runs every bench at the typical corner and writes the results table to build/results.md.
- `make check` runs what CI runs: the build, the tests, the pending list, `signoff run signoff/siklo.toml` and `signoff run signoff/stage1.toml`.
- `make crossings` and `make montecarlo` run the records that CI does not, and write doc/crossings.md and doc/montecarlo.md with their commands. `make plot` draws doc/stage1_layout.png from the GDS with layout/plot.py.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog core and the sequencer |
| INP, INN | analog in | DAC current inputs. The DAC sinks 0 to 100 uA from each pin, complementary, with 50 uA of common mode. It may keep sinking its common mode while EN is low: the pins then sit a few mV below VSS and the current comes from VSS, not VDD (power_down_dac_on row) |
| OUTP, OUTN | analog out | V(OUTP) - V(OUTN) = RFB x (I(INP) - I(INN)), where I is the current sunk from the pin, so more current out of INP moves OUTP up. Common mode 0.55 VDD. The amplitude follows the absolute value of RFB, a res_high_po resistor, so a DAC whose full-scale current is set by a res_high_po resistor of the same kind holds it |
| IREF | analog in | 10 uA sourced into the pin. It must be within 1 % of its final value at least 1 us before EN rises |
| TRIM[2:0] | digital in | capacitor trim, static during a burst. Code c gives 19 + 2c units of 1.27 pF, and code 3 is nominal |
| EN | digital in | burst enable from a flop of the SoC, glitch-free and asynchronous to CLK |
| CLK | digital in | 16 MHz DAC clock. It must run while EN is high and may run or stop while EN is low |
| RST_N | digital in | asynchronous reset, active low, held low by the SoC's power-on reset until VDD is in range |
| READY | digital out | the output has settled and a burst can start, 114 CLK cycles after EN rises |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: bias, ota1, ota2, cmfb, clamp, capbank, stage1, stage2, siklo_core |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the Yosys script and the converter that writes the gate-level sequencer over the kit's cell netlists |
| layout/ | the Magic Tcl script that draws stage1 from the kit's device generators, and the PNG plotter |
| benches/ | ngspice decks, the trim search, the bench fixtures and the records outside CI |
| measure/ | THD, -3 dB frequency and settling measurements, with tests in tests/ |
| signoff/ | the configurations of the macro (siklo) and of the drawn stage1, the copies of the locked limits and the pending list |
| doc/ | design review, design failures, the crossing and Monte Carlo records, the layout picture and the values of the last sign-off run |
