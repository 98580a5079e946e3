# Supply rejection

The psrr deck (benches/psrr.sp) puts a small-signal ripple on VDD with the filter in its burst state (bias on, clamp open, DAC at its 50 uA common mode, trim code 3), which also reaches BIAS_ON and the high trim bits. The differential rejection comes from mismatch alone, so it was run on 10 mismatch samples with fixed seeds at tt by `make psrr` (python3 benches/record.py psrr, which runs `signoff sim signoff/siklo.toml psrr --corner tt --samples 10 -j 2 --out build/psrr`). The netlist is the sign-off configuration's, with the drawn stage1, stage2 and bias as their extractions.

| Sample | Differential rejection, 100 kHz (dB) | Differential rejection, 16 MHz (dB) | Output CM gain from VDD, 100 kHz | Output CM gain from VDD, 16 MHz |
|---|---|---|---|---|
| 1 | 67.51 | 51.44 | 0.5439 | 0.5105 |
| 2 | 76.47 | 51.22 | 0.543 | 0.5025 |
| 3 | 81.43 | 49.63 | 0.5419 | 0.5036 |
| 4 | 66.2 | 51.22 | 0.5437 | 0.5108 |
| 5 | 75.01 | 52.08 | 0.5402 | 0.4988 |
| 6 | 83.52 | 55.81 | 0.5365 | 0.4905 |
| 7 | 75.27 | 53.12 | 0.5413 | 0.5051 |
| 8 | 71.02 | 56.17 | 0.538 | 0.4942 |
| 9 | 81.2 | 50.58 | 0.5446 | 0.5085 |
| 10 | 66.44 | 56.3 | 0.5371 | 0.4815 |
| Least | 66.2 | 49.63 | 0.5365 | 0.4815 |
| Greatest | 83.52 | 56.3 | 0.5446 | 0.5108 |
