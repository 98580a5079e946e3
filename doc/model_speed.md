# Model speed

The burst bench's stimulus (half-scale DC until READY, then a full-scale 200 kHz tone at 16 MS/s) was run for 100 us at tt on the transistors in ngspice, and on the model in Icarus and in Verilator with the parameters that the model bench measured at tt, by `make model-speed` (python3 benches/record.py speed). The times are wall-clock seconds on one core of this machine. The model's run time excludes its build, which is given beside it.

| Simulator | Run (s) | Build (s) | Ratio to ngspice | ready_us | vout_vppd |
|---|---|---|---|---|---|
| ngspice, transistors (extracted stage1, stage2 and bias) | 222.43 |  | 1.0 | 3.5392 | 0.9997 |
| Icarus, real-number model with tt parameters | 15.45 | 0.1 | 14.4 | 3.5377 | 0.9999 |
| Verilator, real-number model with tt parameters | 0.10 | 20.1 | 2135.7 | 3.5377 | 0.9999 |
