# Monte Carlo

Mismatch runs with fixed seeds, by `make montecarlo` (python3 benches/record.py montecarlo): offset, 300 samples at tt; offset, 300 samples at slow; offset, 300 samples at fast; tone, 30 samples at tt. The netlist is the sign-off configuration's: the drawn stage1 as its extraction, stage2 and bias as schematics, which is why signoff labels the figures schematic.

## `signoff sim signoff/siklo.toml offset --samples 300 --corner tt -j 4`

Exit status 0.

```
offset tt mismatch: vos_mv=-8.7485..7.171(sigma 2.78)
row offset, met on the schematic: 8.535735 mV (at least -15, at most 15) at tt, 3sigma of 300 samples; 2 values from -8.1724 to 8.5357
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.5357 | mV | tt, 3sigma of 300 samples | -8.1724 | 8.5357 | met on the schematic |

## `signoff sim signoff/siklo.toml offset --samples 300 --corner slow -j 4`

Exit status 0.

```
offset slow mismatch: vos_mv=-8.8415..7.2584(sigma 2.85)
row offset, met on the schematic: 8.744022 mV (at least -15, at most 15) at slow, 3sigma of 300 samples; 2 values from -8.3716 to 8.744
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.744 | mV | slow, 3sigma of 300 samples | -8.3716 | 8.744 | met on the schematic |

## `signoff sim signoff/siklo.toml offset --samples 300 --corner fast -j 4`

Exit status 0.

```
offset fast mismatch: vos_mv=-8.7398..7.1762(sigma 2.75)
row offset, met on the schematic: 8.41581 mV (at least -15, at most 15) at fast, 3sigma of 300 samples; 2 values from -8.0622 to 8.4158
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.4158 | mV | fast, 3sigma of 300 samples | -8.0622 | 8.4158 | met on the schematic |

## `signoff sim signoff/siklo.toml tone --samples 30 --corner tt -j 4`

Exit status 0.

```
tone tt: drive_ua=100.16, rt_ohm=4992.2, isupply=-0.0018769, vsupply=1.8, power_mw=3.3784, thd_dbc=-93.335, hd2_dbc=-150.24, hd3_dbc=-93.448, vppd=1.0004, periods=2
tone tt mismatch: drive_ua=99.948..100.35(sigma 0.104), rt_ohm=4982.4..5002.6(sigma 5.2), isupply=-0.0019606..-0.0017875(sigma 4.92e-05), vsupply=1.8, power_mw=3.2176..3.5291(sigma 0.0885), thd_dbc=-95.423..-90.487(sigma 1.34), hd2_dbc=-140.07..-116.63(sigma 6.03), hd3_dbc=-95.508..-90.663(sigma 1.32), vppd=1.0002..1.0004(sigma 4.73e-05), periods=2
row thd, met on the schematic: -93.33507 dBc (at most -60) at tt
row thd_stretch, met on the schematic: -93.33507 dBc (at most -66) at tt
row power, met on the schematic: 3.37841 mW (at most 5) at tt
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -93.335 | dBc | tt | -93.335 | -93.335 | met on the schematic |
| thd_stretch | at most -66 | -93.335 | dBc | tt | -93.335 | -93.335 | met on the schematic (stretch) |
| active power with a full-scale tone | at most 5 | 3.3784 | mW | tt | 3.3784 | 3.3784 | met on the schematic |
