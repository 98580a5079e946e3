# Monte Carlo

Mismatch runs with fixed seeds, by `make montecarlo` (python3 benches/record.py montecarlo): offset, 300 samples at tt; offset, 300 samples at slow; offset, 300 samples at fast; tone, 30 samples at tt. The netlist is the sign-off configuration's: the drawn stage1, stage2 and bias as their extractions, with the sequencer's kit cells as schematics.

## `signoff sim signoff/siklo.toml offset --samples 300 --corner tt -j 4`

Exit status 0.

```
offset tt mismatch: vos_mv=-6.4237..9.2565(sigma 2.63)
row offset, met: 8.367573 mV (at least -15, at most 15) at tt, 3sigma of 300 samples; 2 values from -7.4045 to 8.3676
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.3676 | mV | tt, 3sigma of 300 samples | -7.4045 | 8.3676 | met |

## `signoff sim signoff/siklo.toml offset --samples 300 --corner slow -j 4`

Exit status 0.

```
offset slow mismatch: vos_mv=-6.477..9.5241(sigma 2.7)
row offset, met: 8.609649 mV (at least -15, at most 15) at slow, 3sigma of 300 samples; 2 values from -7.5839 to 8.6096
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.6096 | mV | slow, 3sigma of 300 samples | -7.5839 | 8.6096 | met |

## `signoff sim signoff/siklo.toml offset --samples 300 --corner fast -j 4`

Exit status 0.

```
offset fast mismatch: vos_mv=-6.4097..9.1313(sigma 2.59)
row offset, met: 8.234386 mV (at least -15, at most 15) at fast, 3sigma of 300 samples; 2 values from -7.301 to 8.2344
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.offset/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output offset from mismatch, three sigma about the mean | at least -15, at most 15 | 8.2344 | mV | fast, 3sigma of 300 samples | -7.301 | 8.2344 | met |

## `signoff sim signoff/siklo.toml tone --samples 30 --corner tt -j 4`

Exit status 0.

```
tone tt: drive_ua=100.16, rt_ohm=4992.2, isupply=-0.0018775, vsupply=1.8, power_mw=3.3796, thd_dbc=-92.725, hd2_dbc=-156.42, hd3_dbc=-92.841, vppd=1.0005, periods=2
tone tt mismatch: drive_ua=99.852..100.43(sigma 0.164), rt_ohm=4978.7..5007.4(sigma 8.2), isupply=-0.0019523..-0.0018358(sigma 3.17e-05), vsupply=1.8, power_mw=3.3045..3.5142(sigma 0.057), thd_dbc=-94.963..-90.757(sigma 0.99), hd2_dbc=-143.46..-116.19(sigma 7.11), hd3_dbc=-95.043..-90.918(sigma 0.973), vppd=1.0004..1.0006(sigma 3.84e-05), periods=2
row thd, met: -92.72498 dBc (at most -60) at tt
row thd_stretch, met: -92.72498 dBc (at most -66) at tt
row power, met: 3.37955 mW (at most 5) at tt
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -92.725 | dBc | tt | -92.725 | -92.725 | met |
| thd_stretch | at most -66 | -92.725 | dBc | tt | -92.725 | -92.725 | met (stretch) |
| active power with a full-scale tone | at most 5 | 3.3796 | mW | tt | 3.3796 | 3.3796 | met |
