# Corner crossings

Each bench of the sign-off configuration was run once at the crossings ss_cold_1v98 (ss, 1.98 V, -40 C, passives high), ss_hot_1v62 (ss, 1.62 V, 85 C, passives high), ff_cold_1v62 (ff, 1.62 V, -40 C, passives low), ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), ss_low_passives (ss, 1.62 V, -40 C, passives low), ff_high_passives (ff, 1.98 V, 85 C, passives high), by `make crossings` (python3 benches/record.py crossings), which writes build/crossings/siklo_crossings.toml from signoff/siklo.toml and the limits with these corners in place of the locked ones. Rows restricted to the typical corner are left out. A miss is printed as it came. The netlist is the sign-off configuration's: the drawn stage1 as its extraction, stage2 and bias as schematics, which is why signoff labels the figures schematic.

## `signoff sim build/crossings/siklo_crossings.toml burst -j 4`

Exit status 0.

```
burst ss_cold_1v98: t_ready=8.5392e-06, ready_us=7.0392, vmax=0.55032, vmin=-0.55035, vout_vppd=1.1007
burst ss_hot_1v62: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.5842, vmin=-0.58426, vout_vppd=1.1685
burst ff_cold_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.41633, vmin=-0.41633, vout_vppd=0.83265
burst ff_hot_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.44183, vmin=-0.44183, vout_vppd=0.88365
burst ss_low_passives: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.41313, vmin=-0.41314, vout_vppd=0.82627
burst ff_high_passives: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.58852, vmin=-0.58858, vout_vppd=1.1771
row function, met on the schematic: 1.1771 Vppd (at least 0.8, at most 1.2) at ff_high_passives; 6 values from 0.82627 to 1.1771
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage2; runs in build/signoff/siklo_crossings.sim.burst/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro with its sequencer at every corner; the band holds the kit's resistor corners | at least 0.8, at most 1.2 | 1.1771 | Vppd | ff_high_passives | 0.82627 | 1.1771 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml trim -j 4`

Exit status 0.

```
trim ss_cold_1v98 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0689, f3db_untrimmed_mhz=0.80718
trim ss_cold_1v98 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0679, f3db_untrimmed_mhz=0.80701
trim ss_cold_1v98 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0102, f3db_untrimmed_mhz=0.76135
trim ss_cold_1v98 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0093, f3db_untrimmed_mhz=0.76124
trim ss_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0689, f3db_untrimmed_mhz=0.80718
trim ss_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0679, f3db_untrimmed_mhz=0.80701
trim ss_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0102, f3db_untrimmed_mhz=0.76135
trim ss_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0408, f3db_pick_code1_mhz=0.93943, f3db_pick_code2_mhz=0.85517, f3db_pick_code3_mhz=0.78568, f3db_pick_code4_mhz=0.72635, f3db_pick_code5_mhz=0.67574, f3db_pick_code6_mhz=0.63213, f3db_pick_code7_mhz=0.59333, f3db_shift_code0_pct=-1.003, f3db_shift_code7_pct=-0.975, code=0, f3db_mhz=1.0093, f3db_untrimmed_mhz=0.76124
trim ff_cold_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=1.0264, f3db_untrimmed_mhz=1.3605
trim ff_cold_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=1.0262, f3db_untrimmed_mhz=1.3596
trim ff_cold_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=0.96801, f3db_untrimmed_mhz=1.2852
trim ff_cold_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=0.96782, f3db_untrimmed_mhz=1.2843
trim ff_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=1.0264, f3db_untrimmed_mhz=1.3605
trim ff_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=1.0262, f3db_untrimmed_mhz=1.3596
trim ff_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=0.96801, f3db_untrimmed_mhz=1.2852
trim ff_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7593, f3db_pick_code1_mhz=1.5868, f3db_pick_code2_mhz=1.4429, f3db_pick_code3_mhz=1.3254, f3db_pick_code4_mhz=1.2245, f3db_pick_code5_mhz=1.1386, f3db_pick_code6_mhz=1.0649, f3db_pick_code7_mhz=0.9996, f3db_shift_code0_pct=-1.235, f3db_shift_code7_pct=-1.181, code=7, f3db_mhz=0.96782, f3db_untrimmed_mhz=1.2843
trim ss_low_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7743, f3db_pick_code1_mhz=1.5984, f3db_pick_code2_mhz=1.4536, f3db_pick_code3_mhz=1.3354, f3db_pick_code4_mhz=1.2333, f3db_pick_code5_mhz=1.1465, f3db_pick_code6_mhz=1.072, f3db_pick_code7_mhz=1.0063, f3db_shift_code0_pct=-1.167, f3db_shift_code7_pct=-1.195, code=7, f3db_mhz=1.0334, f3db_untrimmed_mhz=1.3701
trim ss_low_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7743, f3db_pick_code1_mhz=1.5984, f3db_pick_code2_mhz=1.4536, f3db_pick_code3_mhz=1.3354, f3db_pick_code4_mhz=1.2333, f3db_pick_code5_mhz=1.1465, f3db_pick_code6_mhz=1.072, f3db_pick_code7_mhz=1.0063, f3db_shift_code0_pct=-1.167, f3db_shift_code7_pct=-1.195, code=7, f3db_mhz=1.0336, f3db_untrimmed_mhz=1.3696
trim ss_low_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7743, f3db_pick_code1_mhz=1.5984, f3db_pick_code2_mhz=1.4536, f3db_pick_code3_mhz=1.3354, f3db_pick_code4_mhz=1.2333, f3db_pick_code5_mhz=1.1465, f3db_pick_code6_mhz=1.072, f3db_pick_code7_mhz=1.0063, f3db_shift_code0_pct=-1.167, f3db_shift_code7_pct=-1.195, code=7, f3db_mhz=0.97442, f3db_untrimmed_mhz=1.2941
trim ss_low_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7743, f3db_pick_code1_mhz=1.5984, f3db_pick_code2_mhz=1.4536, f3db_pick_code3_mhz=1.3354, f3db_pick_code4_mhz=1.2333, f3db_pick_code5_mhz=1.1465, f3db_pick_code6_mhz=1.072, f3db_pick_code7_mhz=1.0063, f3db_shift_code0_pct=-1.167, f3db_shift_code7_pct=-1.195, code=7, f3db_mhz=0.97462, f3db_untrimmed_mhz=1.2937
trim ff_high_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0325, f3db_pick_code1_mhz=0.932, f3db_pick_code2_mhz=0.84902, f3db_pick_code3_mhz=0.7798, f3db_pick_code4_mhz=0.72117, f3db_pick_code5_mhz=0.67111, f3db_pick_code6_mhz=0.62752, f3db_pick_code7_mhz=0.58895, f3db_shift_code0_pct=-0.982, f3db_shift_code7_pct=-1.027, code=0, f3db_mhz=1.0609, f3db_untrimmed_mhz=0.80154
trim ff_high_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0325, f3db_pick_code1_mhz=0.932, f3db_pick_code2_mhz=0.84902, f3db_pick_code3_mhz=0.7798, f3db_pick_code4_mhz=0.72117, f3db_pick_code5_mhz=0.67111, f3db_pick_code6_mhz=0.62752, f3db_pick_code7_mhz=0.58895, f3db_shift_code0_pct=-0.982, f3db_shift_code7_pct=-1.027, code=0, f3db_mhz=1.0598, f3db_untrimmed_mhz=0.80121
trim ff_high_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0325, f3db_pick_code1_mhz=0.932, f3db_pick_code2_mhz=0.84902, f3db_pick_code3_mhz=0.7798, f3db_pick_code4_mhz=0.72117, f3db_pick_code5_mhz=0.67111, f3db_pick_code6_mhz=0.62752, f3db_pick_code7_mhz=0.58895, f3db_shift_code0_pct=-0.982, f3db_shift_code7_pct=-1.027, code=0, f3db_mhz=1.0027, f3db_untrimmed_mhz=0.75614
trim ff_high_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0325, f3db_pick_code1_mhz=0.932, f3db_pick_code2_mhz=0.84902, f3db_pick_code3_mhz=0.7798, f3db_pick_code4_mhz=0.72117, f3db_pick_code5_mhz=0.67111, f3db_pick_code6_mhz=0.62752, f3db_pick_code7_mhz=0.58895, f3db_shift_code0_pct=-0.982, f3db_shift_code7_pct=-1.027, code=0, f3db_mhz=1.0017, f3db_untrimmed_mhz=0.75584
row f3db, met on the schematic: 1.06894 MHz (at least 0.9, at most 1.1) at ss_cold_1v98 temp=-40 vdd=1.62; 24 values from 0.96782 to 1.0689
Not a sign-off. Schematic of stage2, bias; runs in build/signoff/siklo_crossings.sim.trim/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency with the trim code picked at 27 C and 1.8 V for the process corner, held over supply and temperature | at least 0.9, at most 1.1 | 1.0689 | MHz | ss_cold_1v98 temp=-40 vdd=1.62 | 0.96782 | 1.0689 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml tone -j 4`

Exit status 0.

```
tone ss_cold_1v98: drive_ua=90.829, rt_ohm=5504.8, isupply=-0.0019083, vsupply=1.98, power_mw=3.7784, thd_dbc=-97.112, hd2_dbc=-149.42, hd3_dbc=-97.178, vppd=1.0003, periods=2
tone ss_hot_1v62: drive_ua=85.626, rt_ohm=5839.4, isupply=-0.0018443, vsupply=1.62, power_mw=2.9878, thd_dbc=-90.282, hd2_dbc=-145.45, hd3_dbc=-90.348, vppd=1.0006, periods=2
tone ff_cold_1v62: drive_ua=120.18, rt_ohm=4160.3, isupply=-0.0018823, vsupply=1.62, power_mw=3.0494, thd_dbc=-92.686, hd2_dbc=-158.09, hd3_dbc=-92.995, vppd=1.0002, periods=2
tone ff_hot_1v62: drive_ua=113.31, rt_ohm=4412.8, isupply=-0.0018553, vsupply=1.62, power_mw=3.0055, thd_dbc=-88.674, hd2_dbc=-149.83, hd3_dbc=-88.911, vppd=1.0003, periods=2
tone ss_low_passives: drive_ua=121.11, rt_ohm=4128.4, isupply=-0.0018779, vsupply=1.62, power_mw=3.0421, thd_dbc=-92.77, hd2_dbc=-148.82, hd3_dbc=-93.072, vppd=1.0002, periods=2
tone ff_high_passives: drive_ua=84.963, rt_ohm=5884.9, isupply=-0.0018916, vsupply=1.98, power_mw=3.7454, thd_dbc=-92.284, hd2_dbc=-145.19, hd3_dbc=-92.341, vppd=1.0005, periods=2
row thd, met on the schematic: -88.67369 dBc (at most -60) at ff_hot_1v62; 6 values from -97.112 to -88.674
row thd_stretch, met on the schematic: -88.67369 dBc (at most -66) at ff_hot_1v62; 6 values from -97.112 to -88.674
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo_crossings.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -88.674 | dBc | ff_hot_1v62 | -97.112 | -88.674 | met on the schematic |
| thd_stretch | at most -66 | -88.674 | dBc | ff_hot_1v62 | -97.112 | -88.674 | met on the schematic (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml noise -j 4`

Exit status 0.

```
noise ss_cold_1v98: vn_code0=26.22, vn_code1=26.893, vn_code2=27.412, vn_code3=27.81, vn_code4=28.091, vn_code5=28.294, vn_code6=28.421, vn_code7=28.501, rfb_floor_uvrms=12.807, vn_uvrms=28.501, worst_code=7
noise ss_hot_1v62: vn_code0=36.94, vn_code1=37.796, vn_code2=38.407, vn_code3=38.839, vn_code4=39.105, vn_code5=39.269, vn_code6=39.333, vn_code7=39.342, rfb_floor_uvrms=12.807, vn_uvrms=39.342, worst_code=7
noise ff_cold_1v62: vn_code0=22.018, vn_code1=22.692, vn_code2=23.357, vn_code3=24.007, vn_code4=24.617, vn_code5=25.195, vn_code6=25.713, vn_code7=26.189, rfb_floor_uvrms=12.807, vn_uvrms=26.189, worst_code=7
noise ff_hot_1v62: vn_code0=29.597, vn_code1=30.61, vn_code2=31.585, vn_code3=32.514, vn_code4=33.359, vn_code5=34.136, vn_code6=34.811, vn_code7=35.412, rfb_floor_uvrms=12.807, vn_uvrms=35.412, worst_code=7
noise ss_low_passives: vn_code0=22.456, vn_code1=23.137, vn_code2=23.81, vn_code3=24.469, vn_code4=25.089, vn_code5=25.677, vn_code6=26.207, vn_code7=26.694, rfb_floor_uvrms=12.807, vn_uvrms=26.694, worst_code=7
noise ff_high_passives: vn_code0=34.905, vn_code1=35.696, vn_code2=36.256, vn_code3=36.649, vn_code4=36.886, vn_code5=37.029, vn_code6=37.078, vn_code7=37.077, rfb_floor_uvrms=12.807, vn_uvrms=37.078, worst_code=6
row noise, met on the schematic: 39.3418 uVrms (at most 60) at ss_hot_1v62; 6 values from 26.189 to 39.342
row noise_stretch, met on the schematic: 39.3418 uVrms (at most 45) at ss_hot_1v62; 6 values from 26.189 to 39.342
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo_crossings.sim.noise/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output noise from 10 kHz to 1 MHz, from .noise | at most 60 | 39.342 | uVrms | ss_hot_1v62 | 26.189 | 39.342 | met on the schematic |
| noise_stretch | at most 45 | 39.342 | uVrms | ss_hot_1v62 | 26.189 | 39.342 | met on the schematic (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml wakeup -j 4`

Exit status 0.

```
wakeup ss_cold_1v98: t_release=3.5396e-06, t_ready=8.5392e-06, settle_s=1.3129e-06, settle_us=1.3129, final_value=0.27524, release_us=3.5396
wakeup ss_hot_1v62: t_release=3.5398e-06, t_ready=8.5393e-06, settle_s=1.3984e-06, settle_us=1.3984, final_value=0.29197, release_us=3.5398
wakeup ff_cold_1v62: t_release=3.5396e-06, t_ready=8.5391e-06, settle_s=7.848e-07, settle_us=0.7848, final_value=0.20801, release_us=3.5396
wakeup ff_hot_1v62: t_release=3.5396e-06, t_ready=8.5391e-06, settle_s=8.3744e-07, settle_us=0.83744, final_value=0.22064, release_us=3.5396
wakeup ss_low_passives: t_release=3.5398e-06, t_ready=8.5393e-06, settle_s=7.7806e-07, settle_us=0.77806, final_value=0.20642, release_us=3.5398
wakeup ff_high_passives: t_release=3.5395e-06, t_ready=8.5391e-06, settle_s=1.4107e-06, settle_us=1.4107, final_value=0.29424, release_us=3.5395
row wakeup, met on the schematic: 1.410654 us (at most 5) at ff_high_passives; 6 values from 0.77806 to 1.4107
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage2; runs in build/signoff/siklo_crossings.sim.wakeup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from clamp release to within 1% of the final output, half-scale DC input, whole macro with its sequencer | at most 5 | 1.4107 | us | ff_high_passives | 0.77806 | 1.4107 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml idle -j 4`

Exit status 0.

```
idle ss_cold_1v98: i_run=-2.5769e-09, i_pd_ua=0.0025769, i_stop=-1.4564e-09, i_pd_stopped_ua=0.0014564, i_dac=-2.8728e-09, v_inp_dac_on=-0.50152, i_pd_dac_on_ua=0.0028727
idle ss_hot_1v62: i_run=-1.304e-08, i_pd_ua=0.01304, i_stop=-1.2041e-08, i_pd_stopped_ua=0.012041, i_dac=-1.3041e-08, v_inp_dac_on=-0.0096179, i_pd_dac_on_ua=0.013041
idle ff_cold_1v62: i_run=-2.1242e-09, i_pd_ua=0.0021242, i_stop=-1.0905e-09, i_pd_stopped_ua=0.0010906, i_dac=-2.1241e-09, v_inp_dac_on=-0.005349, i_pd_dac_on_ua=0.0021241
idle ff_hot_1v62: i_run=-3.1117e-07, i_pd_ua=0.31117, i_stop=-3.1011e-07, i_pd_stopped_ua=0.31011, i_dac=-3.1117e-07, v_inp_dac_on=-0.0086354, i_pd_dac_on_ua=0.31117
idle ss_low_passives: i_run=-1.8113e-09, i_pd_ua=0.0018113, i_stop=-8.2634e-10, i_pd_stopped_ua=0.00082634, i_dac=-1.8494e-09, v_inp_dac_on=-0.48627, i_pd_dac_on_ua=0.0018494
idle ff_high_passives: i_run=-6.2046e-07, i_pd_ua=0.62046, i_stop=-6.1929e-07, i_pd_stopped_ua=0.61929, i_dac=-6.2046e-07, v_inp_dac_on=-0.0077453, i_pd_dac_on_ua=0.62046
row power_down, met on the schematic: 0.620462 uA (at most 2) at ff_high_passives; 6 values from 0.0018113 to 0.62046
row power_down_dac_on, met on the schematic: 0.620463 uA (at most 2) at ff_high_passives; 6 values from 0.0018494 to 0.62046
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nor2b_1, sky130_fd_sc_hd__and3_1, sky130_fd_sc_hd__a21oi_1 and 13 more; runs in build/signoff/siklo_crossings.sim.idle/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current powered down, sequencer included, reference off; the fast corner is at 85 C | at most 2 | 0.62046 | uA | ff_high_passives | 0.0018113 | 0.62046 | met on the schematic |
| supply current powered down as in power_down, with the DAC left sinking its 50 uA common mode from each pin | at most 2 | 0.62046 | uA | ff_high_passives | 0.0018494 | 0.62046 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml headroom -j 4`

Exit status 0.

```
headroom ss_cold_1v98: tail_min_v=0.66892
headroom ss_hot_1v62: tail_min_v=0.54087
headroom ff_cold_1v62: tail_min_v=0.59966
headroom ff_hot_1v62: tail_min_v=0.64122
headroom ss_low_passives: tail_min_v=0.56037
headroom ff_high_passives: tail_min_v=0.75833
row headroom, met on the schematic: 0.540867 V (at least 0.2) at ss_hot_1v62; 6 values from 0.54087 to 0.75833
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo_crossings.sim.headroom/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest tail voltage of every differential pair, filter and clamp modes, DAC on and off | at least 0.2 | 0.54087 | V | ss_hot_1v62 | 0.54087 | 0.75833 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml loops -j 4`

Exit status 0.

```
loops ss_cold_1v98: pm_oa1_filter_code0_deg=85.83, ugf_oa1_filter_code0_mhz=149.14, pm_oa2_filter_code0_deg=92.458, ugf_oa2_filter_code0_mhz=60.167, pm_oa1_filter_code7_deg=84.429, ugf_oa1_filter_code7_mhz=149.82, pm_oa2_filter_code7_deg=91.841, ugf_oa2_filter_code7_mhz=60.018, pm_cm1_filter_deg=84.125, ugf_cm1_filter_mhz=23.115, pm_cm2_filter_deg=74.532, ugf_cm2_filter_mhz=23.308, pm_oa1_clamp_code0_deg=92.006, ugf_oa1_clamp_code0_mhz=115.99, pm_oa2_clamp_code0_deg=94.268, ugf_oa2_clamp_code0_mhz=61.352, pm_oa1_clamp_code7_deg=90.668, ugf_oa1_clamp_code7_mhz=117.84, pm_oa2_clamp_code7_deg=93.837, ugf_oa2_clamp_code7_mhz=61.478, pm_cm1_clamp_deg=83.215, ugf_cm1_clamp_mhz=22.432, pm_cm2_clamp_deg=75.373, ugf_cm2_clamp_mhz=23.592, pm_oa1_deg=84.429, ugf_oa1_mhz=149.82, pm_oa2_deg=91.841, ugf_oa2_mhz=60.018, pm_cm1_deg=83.215, ugf_cm1_mhz=22.432 and 2 more
loops ss_hot_1v62: pm_oa1_filter_code0_deg=102.24, ugf_oa1_filter_code0_mhz=54.53, pm_oa2_filter_code0_deg=88.108, ugf_oa2_filter_code0_mhz=36.789, pm_oa1_filter_code7_deg=100.96, ugf_oa1_filter_code7_mhz=55.585, pm_oa2_filter_code7_deg=87.38, ugf_oa2_filter_code7_mhz=36.684, pm_cm1_filter_deg=75.635, ugf_cm1_filter_mhz=18.323, pm_cm2_filter_deg=68.037, ugf_cm2_filter_mhz=18.906, pm_oa1_clamp_code0_deg=98.365, ugf_oa1_clamp_code0_mhz=46.102, pm_oa2_clamp_code0_deg=89.361, ugf_oa2_clamp_code0_mhz=37.224, pm_oa1_clamp_code7_deg=97.935, ugf_oa1_clamp_code7_mhz=47.098, pm_oa2_clamp_code7_deg=88.843, ugf_oa2_clamp_code7_mhz=37.341, pm_cm1_clamp_deg=74.952, ugf_cm1_clamp_mhz=17.941, pm_cm2_clamp_deg=68.846, ugf_cm2_clamp_mhz=19.173, pm_oa1_deg=97.935, ugf_oa1_mhz=47.098, pm_oa2_deg=87.38, ugf_oa2_mhz=36.684, pm_cm1_deg=74.952, ugf_cm1_mhz=17.941 and 2 more
loops ff_cold_1v62: pm_oa1_filter_code0_deg=94.645, ugf_oa1_filter_code0_mhz=86.092, pm_oa2_filter_code0_deg=83.845, ugf_oa2_filter_code0_mhz=62.573, pm_oa1_filter_code7_deg=93.013, ugf_oa1_filter_code7_mhz=88.281, pm_oa2_filter_code7_deg=83.009, ugf_oa2_filter_code7_mhz=62.438, pm_cm1_filter_deg=72.211, ugf_cm1_filter_mhz=24.535, pm_cm2_filter_deg=67.497, ugf_cm2_filter_mhz=25.023, pm_oa1_clamp_code0_deg=90.598, ugf_oa1_clamp_code0_mhz=74.763, pm_oa2_clamp_code0_deg=85.146, ugf_oa2_clamp_code0_mhz=63.369, pm_oa1_clamp_code7_deg=90.19, ugf_oa1_clamp_code7_mhz=76.697, pm_oa2_clamp_code7_deg=84.607, ugf_oa2_clamp_code7_mhz=63.627, pm_cm1_clamp_deg=71.755, ugf_cm1_clamp_mhz=23.861, pm_cm2_clamp_deg=68.228, ugf_cm2_clamp_mhz=25.398, pm_oa1_deg=90.19, ugf_oa1_mhz=76.697, pm_oa2_deg=83.009, ugf_oa2_mhz=62.438, pm_cm1_deg=71.755, ugf_cm1_mhz=23.861 and 2 more
loops ff_hot_1v62: pm_oa1_filter_code0_deg=90.866, ugf_oa1_filter_code0_mhz=51.901, pm_oa2_filter_code0_deg=81.856, ugf_oa2_filter_code0_mhz=43.831, pm_oa1_filter_code7_deg=89.333, ugf_oa1_filter_code7_mhz=52.972, pm_oa2_filter_code7_deg=80.862, ugf_oa2_filter_code7_mhz=43.736, pm_cm1_filter_deg=60.109, ugf_cm1_filter_mhz=22.661, pm_cm2_filter_deg=56.599, ugf_cm2_filter_mhz=23.581, pm_oa1_clamp_code0_deg=85.131, ugf_oa1_clamp_code0_mhz=47.033, pm_oa2_clamp_code0_deg=82.557, ugf_oa2_clamp_code0_mhz=44.283, pm_oa1_clamp_code7_deg=85.303, ugf_oa1_clamp_code7_mhz=47.837, pm_oa2_clamp_code7_deg=82.024, ugf_oa2_clamp_code7_mhz=44.528, pm_cm1_clamp_deg=59.652, ugf_cm1_clamp_mhz=22.119, pm_cm2_clamp_deg=57.272, ugf_cm2_clamp_mhz=23.992, pm_oa1_deg=85.131, ugf_oa1_mhz=47.033, pm_oa2_deg=80.862, ugf_oa2_mhz=43.736, pm_cm1_deg=59.652, ugf_cm1_mhz=22.119 and 2 more
loops ss_low_passives: pm_oa1_filter_code0_deg=93.346, ugf_oa1_filter_code0_mhz=78.66, pm_oa2_filter_code0_deg=83.07, ugf_oa2_filter_code0_mhz=61.76, pm_oa1_filter_code7_deg=91.77, ugf_oa1_filter_code7_mhz=80.451, pm_oa2_filter_code7_deg=82.253, ugf_oa2_filter_code7_mhz=61.582, pm_cm1_filter_deg=76.42, ugf_cm1_filter_mhz=21.834, pm_cm2_filter_deg=71.43, ugf_cm2_filter_mhz=23.096, pm_oa1_clamp_code0_deg=89.457, ugf_oa1_clamp_code0_mhz=69.595, pm_oa2_clamp_code0_deg=84.466, ugf_oa2_clamp_code0_mhz=62.579, pm_oa1_clamp_code7_deg=88.813, ugf_oa1_clamp_code7_mhz=71.274, pm_oa2_clamp_code7_deg=83.852, ugf_oa2_clamp_code7_mhz=62.773, pm_cm1_clamp_deg=76.092, ugf_cm1_clamp_mhz=21.193, pm_cm2_clamp_deg=72.156, ugf_cm2_clamp_mhz=23.443, pm_oa1_deg=88.813, ugf_oa1_mhz=71.274, pm_oa2_deg=82.253, ugf_oa2_mhz=61.582, pm_cm1_deg=76.092, ugf_cm1_mhz=21.193 and 2 more
loops ff_high_passives: pm_oa1_filter_code0_deg=101.49, ugf_oa1_filter_code0_mhz=73.011, pm_oa2_filter_code0_deg=88.871, ugf_oa2_filter_code0_mhz=40.767, pm_oa1_filter_code7_deg=99.992, ugf_oa1_filter_code7_mhz=74.425, pm_oa2_filter_code7_deg=88.155, ugf_oa2_filter_code7_mhz=40.677, pm_cm1_filter_deg=71.266, ugf_cm1_filter_mhz=21.906, pm_cm2_filter_deg=62.959, ugf_cm2_filter_mhz=21.809, pm_oa1_clamp_code0_deg=98.5, ugf_oa1_clamp_code0_mhz=58.863, pm_oa2_clamp_code0_deg=90.016, ugf_oa2_clamp_code0_mhz=41.341, pm_oa1_clamp_code7_deg=98.325, ugf_oa1_clamp_code7_mhz=60.036, pm_oa2_clamp_code7_deg=89.68, ugf_oa2_clamp_code7_mhz=41.48, pm_cm1_clamp_deg=70.342, ugf_cm1_clamp_mhz=21.372, pm_cm2_clamp_deg=63.835, ugf_cm2_clamp_mhz=22.109, pm_oa1_deg=98.325, ugf_oa1_mhz=60.036, pm_oa2_deg=88.155, ugf_oa2_mhz=40.677, pm_cm1_deg=70.342, ugf_cm1_mhz=21.372 and 2 more
row stability_oa1, met on the schematic: 84.4291 deg (at least 60) at ss_cold_1v98; 6 values from 84.429 to 98.325
row stability_oa2, met on the schematic: 80.86193 deg (at least 60) at ff_hot_1v62; 6 values from 80.862 to 91.841
row stability_cm1, met on the schematic: 59.65212 deg (at least 45) at ff_hot_1v62; 6 values from 59.652 to 83.215
row stability_cm2, met on the schematic: 56.59919 deg (at least 45) at ff_hot_1v62; 6 values from 56.599 to 74.532
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo_crossings.sim.loops/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 84.429 | deg | ss_cold_1v98 | 84.429 | 98.325 | met on the schematic |
| phase margin of the second amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 80.862 | deg | ff_hot_1v62 | 80.862 | 91.841 | met on the schematic |
| phase margin of the first amplifier's common-mode loop, worst of both modes | at least 45 | 59.652 | deg | ff_hot_1v62 | 59.652 | 83.215 | met on the schematic |
| phase margin of the second amplifier's common-mode loop, worst of both modes | at least 45 | 56.599 | deg | ff_hot_1v62 | 56.599 | 74.532 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml startup -j 4`

Exit status 0.

```
startup ss_cold_1v98: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0019133, i_settled=-0.0019097, supply_pct=100.19, cm1_release=0.019987, cm2_release=0.016474, cm_mv=19.987
startup ss_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018498, i_settled=-0.0018465, supply_pct=100.18, cm1_release=0.014148, cm2_release=0.016776, cm_mv=16.776
startup ff_cold_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018878, i_settled=-0.001885, supply_pct=100.15, cm1_release=0.016606, cm2_release=0.016293, cm_mv=16.606
startup ff_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018602, i_settled=-0.0018576, supply_pct=100.14, cm1_release=0.02907, cm2_release=0.029428, cm_mv=29.428
startup ss_low_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018834, i_settled=-0.0018807, supply_pct=100.14, cm1_release=0.03312, cm2_release=0.029943, cm_mv=33.12
startup ff_high_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018965, i_settled=-0.001893, supply_pct=100.19, cm1_release=0.031573, cm2_release=0.032217, cm_mv=32.217
row startup_bias, met on the schematic: 100.144 % (at least 95) at ff_hot_1v62; 6 values from 100.14 to 100.19
row startup_cm, met on the schematic: 33.1205 mV (at most 50) at ss_low_passives; 6 values from 16.606 to 33.12
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage2; runs in build/signoff/siklo_crossings.sim.startup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at clamp release as a share of its settled value, after a supply ramp from 0 V | at least 95 | 100.14 | % | ff_hot_1v62 | 100.14 | 100.19 | met on the schematic |
| worst output common-mode error of either amplifier at clamp release, after a supply ramp from 0 V | at most 50 | 33.12 | mV | ss_low_passives | 16.606 | 33.12 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml clampres -j 4`

Exit status 0.

```
clampres ss_cold_1v98: start_c1=0.45119, left_c1p=0.018146, left_c1n=2.9882e-05, left_c2p=0.00033689, left_c2n=0.00023056, vc_max_mv=18.146
clampres ss_hot_1v62: start_c1=0.42596, left_c1p=0.030076, left_c1n=0.0003975, left_c2p=0.0007971, left_c2n=0.00067558, vc_max_mv=30.076
clampres ff_cold_1v62: start_c1=0.4433, left_c1p=0.019419, left_c1n=0.00030419, left_c2p=0.00038079, left_c2n=0.0004867, vc_max_mv=19.419
clampres ff_hot_1v62: start_c1=0.41695, left_c1p=0.022328, left_c1n=0.0003905, left_c2p=0.00050033, left_c2n=0.00058717, vc_max_mv=22.328
clampres ss_low_passives: start_c1=0.45749, left_c1p=0.0243, left_c1n=0.00032155, left_c2p=0.00076441, left_c2n=0.00056842, vc_max_mv=24.3
clampres ff_high_passives: start_c1=0.42355, left_c1p=0.016352, left_c1n=7.2201e-05, left_c2p=0.00019576, left_c2n=0.00024305, vc_max_mv=16.352
row clamp_residue, met on the schematic: 30.0763 mV (at most 100) at ss_hot_1v62; 6 values from 16.352 to 30.076
Not a sign-off. Schematic of bias, stage2; runs in build/signoff/siklo_crossings.sim.clampres/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest voltage left on C1 or C2 after the 2 us BIAS state, from charged capacitors with the DAC at full scale | at most 100 | 30.076 | mV | ss_hot_1v62 | 16.352 | 30.076 | met on the schematic |
