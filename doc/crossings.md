# Corner crossings

Each bench of the sign-off configuration was run once at the crossings ss_cold_1v98 (ss, 1.98 V, -40 C, passives high), ss_hot_1v62 (ss, 1.62 V, 85 C, passives high), ff_cold_1v62 (ff, 1.62 V, -40 C, passives low), ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), ss_low_passives (ss, 1.62 V, -40 C, passives low), ff_high_passives (ff, 1.98 V, 85 C, passives high), by `make crossings` (python3 benches/record.py crossings), which writes build/crossings/siklo_crossings.toml from signoff/siklo.toml and the limits with these corners in place of the locked ones. Rows restricted to the typical corner are left out. A miss is printed as it came. The netlist is the sign-off configuration's: the drawn stage1, stage2 and bias as their extractions, with the sequencer's kit cells as schematics.

## `signoff sim build/crossings/siklo_crossings.toml burst -j 4`

Exit status 0.

```
burst ss_cold_1v98: t_ready=8.5392e-06, ready_us=7.0392, vmax=0.55072, vmin=-0.55075, vout_vppd=1.1015
burst ss_hot_1v62: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.58471, vmin=-0.58478, vout_vppd=1.1695
burst ff_cold_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.41647, vmin=-0.41647, vout_vppd=0.83294
burst ff_hot_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.44201, vmin=-0.44201, vout_vppd=0.88403
burst ss_low_passives: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.41329, vmin=-0.41329, vout_vppd=0.82658
burst ff_high_passives: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.589, vmin=-0.58907, vout_vppd=1.1781
row function, met on the schematic: 1.17806 Vppd (at least 0.8, at most 1.2) at ff_high_passives; 6 values from 0.82658 to 1.1781
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/signoff/siklo_crossings.sim.burst/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro with its sequencer at every corner; the band holds the kit's resistor corners | at least 0.8, at most 1.2 | 1.1781 | Vppd | ff_high_passives | 0.82658 | 1.1781 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml trim -j 4`

Exit status 0.

```
trim ss_cold_1v98 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0694, f3db_untrimmed_mhz=0.80763
trim ss_cold_1v98 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0683, f3db_untrimmed_mhz=0.80745
trim ss_cold_1v98 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0109, f3db_untrimmed_mhz=0.76191
trim ss_cold_1v98 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0099, f3db_untrimmed_mhz=0.76177
trim ss_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0694, f3db_untrimmed_mhz=0.80763
trim ss_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0683, f3db_untrimmed_mhz=0.80745
trim ss_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0109, f3db_untrimmed_mhz=0.76191
trim ss_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0414, f3db_pick_code1_mhz=0.93985, f3db_pick_code2_mhz=0.85584, f3db_pick_code3_mhz=0.78621, f3db_pick_code4_mhz=0.72674, f3db_pick_code5_mhz=0.67612, f3db_pick_code6_mhz=0.63226, f3db_pick_code7_mhz=0.5935, f3db_shift_code0_pct=-0.887, f3db_shift_code7_pct=-0.929, f3db_shift_max_pct=0.929, code=0, f3db_mhz=1.0099, f3db_untrimmed_mhz=0.76177
trim ff_cold_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=1.0267, f3db_untrimmed_mhz=1.3615
trim ff_cold_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=1.0265, f3db_untrimmed_mhz=1.3606
trim ff_cold_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=0.96853, f3db_untrimmed_mhz=1.2866
trim ff_cold_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=0.96829, f3db_untrimmed_mhz=1.2856
trim ff_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=1.0267, f3db_untrimmed_mhz=1.3615
trim ff_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=1.0265, f3db_untrimmed_mhz=1.3606
trim ff_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=0.96853, f3db_untrimmed_mhz=1.2866
trim ff_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7608, f3db_pick_code1_mhz=1.5877, f3db_pick_code2_mhz=1.4445, f3db_pick_code3_mhz=1.3267, f3db_pick_code4_mhz=1.2254, f3db_pick_code5_mhz=1.1395, f3db_pick_code6_mhz=1.0652, f3db_pick_code7_mhz=1, f3db_shift_code0_pct=-1.071, f3db_shift_code7_pct=-1.112, f3db_shift_max_pct=1.112, code=7, f3db_mhz=0.96829, f3db_untrimmed_mhz=1.2856
trim ss_low_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7767, f3db_pick_code1_mhz=1.6, f3db_pick_code2_mhz=1.4557, f3db_pick_code3_mhz=1.3369, f3db_pick_code4_mhz=1.2347, f3db_pick_code5_mhz=1.1477, f3db_pick_code6_mhz=1.0727, f3db_pick_code7_mhz=1.0069, f3db_shift_code0_pct=-0.953, f3db_shift_code7_pct=-1.108, f3db_shift_max_pct=1.108, code=7, f3db_mhz=1.0339, f3db_untrimmed_mhz=1.3716
trim ss_low_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7767, f3db_pick_code1_mhz=1.6, f3db_pick_code2_mhz=1.4557, f3db_pick_code3_mhz=1.3369, f3db_pick_code4_mhz=1.2347, f3db_pick_code5_mhz=1.1477, f3db_pick_code6_mhz=1.0727, f3db_pick_code7_mhz=1.0069, f3db_shift_code0_pct=-0.953, f3db_shift_code7_pct=-1.108, f3db_shift_max_pct=1.108, code=7, f3db_mhz=1.0341, f3db_untrimmed_mhz=1.371
trim ss_low_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7767, f3db_pick_code1_mhz=1.6, f3db_pick_code2_mhz=1.4557, f3db_pick_code3_mhz=1.3369, f3db_pick_code4_mhz=1.2347, f3db_pick_code5_mhz=1.1477, f3db_pick_code6_mhz=1.0727, f3db_pick_code7_mhz=1.0069, f3db_shift_code0_pct=-0.953, f3db_shift_code7_pct=-1.108, f3db_shift_max_pct=1.108, code=7, f3db_mhz=0.9752, f3db_untrimmed_mhz=1.2959
trim ss_low_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7767, f3db_pick_code1_mhz=1.6, f3db_pick_code2_mhz=1.4557, f3db_pick_code3_mhz=1.3369, f3db_pick_code4_mhz=1.2347, f3db_pick_code5_mhz=1.1477, f3db_pick_code6_mhz=1.0727, f3db_pick_code7_mhz=1.0069, f3db_shift_code0_pct=-0.953, f3db_shift_code7_pct=-1.108, f3db_shift_max_pct=1.108, code=7, f3db_mhz=0.97534, f3db_untrimmed_mhz=1.2954
trim ff_high_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0327, f3db_pick_code1_mhz=0.93216, f3db_pick_code2_mhz=0.84947, f3db_pick_code3_mhz=0.78015, f3db_pick_code4_mhz=0.72141, f3db_pick_code5_mhz=0.67136, f3db_pick_code6_mhz=0.62755, f3db_pick_code7_mhz=0.58902, f3db_shift_code0_pct=-0.898, f3db_shift_code7_pct=-0.995, f3db_shift_max_pct=0.995, code=0, f3db_mhz=1.0611, f3db_untrimmed_mhz=0.80183
trim ff_high_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0327, f3db_pick_code1_mhz=0.93216, f3db_pick_code2_mhz=0.84947, f3db_pick_code3_mhz=0.78015, f3db_pick_code4_mhz=0.72141, f3db_pick_code5_mhz=0.67136, f3db_pick_code6_mhz=0.62755, f3db_pick_code7_mhz=0.58902, f3db_shift_code0_pct=-0.898, f3db_shift_code7_pct=-0.995, f3db_shift_max_pct=0.995, code=0, f3db_mhz=1.06, f3db_untrimmed_mhz=0.80148
trim ff_high_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0327, f3db_pick_code1_mhz=0.93216, f3db_pick_code2_mhz=0.84947, f3db_pick_code3_mhz=0.78015, f3db_pick_code4_mhz=0.72141, f3db_pick_code5_mhz=0.67136, f3db_pick_code6_mhz=0.62755, f3db_pick_code7_mhz=0.58902, f3db_shift_code0_pct=-0.898, f3db_shift_code7_pct=-0.995, f3db_shift_max_pct=0.995, code=0, f3db_mhz=1.003, f3db_untrimmed_mhz=0.75652
trim ff_high_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0327, f3db_pick_code1_mhz=0.93216, f3db_pick_code2_mhz=0.84947, f3db_pick_code3_mhz=0.78015, f3db_pick_code4_mhz=0.72141, f3db_pick_code5_mhz=0.67136, f3db_pick_code6_mhz=0.62755, f3db_pick_code7_mhz=0.58902, f3db_shift_code0_pct=-0.898, f3db_shift_code7_pct=-0.995, f3db_shift_max_pct=0.995, code=0, f3db_mhz=1.002, f3db_untrimmed_mhz=0.75619
row f3db, met: 1.06943 MHz (at least 0.9, at most 1.1) at ss_cold_1v98 temp=-40 vdd=1.62; 24 values from 0.96829 to 1.0694
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.trim/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency with the trim code picked at 27 C and 1.8 V for the process corner, held over supply and temperature | at least 0.9, at most 1.1 | 1.0694 | MHz | ss_cold_1v98 temp=-40 vdd=1.62 | 0.96829 | 1.0694 | met |

## `signoff sim build/crossings/siklo_crossings.toml tone -j 4`

Exit status 0.

```
tone ss_cold_1v98: drive_ua=90.829, rt_ohm=5504.8, isupply=-0.001903, vsupply=1.98, power_mw=3.7679, thd_dbc=-96.281, hd2_dbc=-157.25, hd3_dbc=-96.352, vppd=1.0005, periods=2
tone ss_hot_1v62: drive_ua=85.626, rt_ohm=5839.4, isupply=-0.0018402, vsupply=1.62, power_mw=2.9811, thd_dbc=-89.567, hd2_dbc=-153.39, hd3_dbc=-89.636, vppd=1.0008, periods=2
tone ff_cold_1v62: drive_ua=120.18, rt_ohm=4160.3, isupply=-0.0018889, vsupply=1.62, power_mw=3.06, thd_dbc=-92.332, hd2_dbc=-157.95, hd3_dbc=-92.634, vppd=1.0003, periods=2
tone ff_hot_1v62: drive_ua=113.31, rt_ohm=4412.8, isupply=-0.0018605, vsupply=1.62, power_mw=3.0139, thd_dbc=-88.288, hd2_dbc=-153.58, hd3_dbc=-88.523, vppd=1.0005, periods=2
tone ss_low_passives: drive_ua=121.11, rt_ohm=4128.4, isupply=-0.0018722, vsupply=1.62, power_mw=3.033, thd_dbc=-91.743, hd2_dbc=-158.34, hd3_dbc=-92.07, vppd=1.0003, periods=2
tone ff_high_passives: drive_ua=84.963, rt_ohm=5884.9, isupply=-0.0018971, vsupply=1.98, power_mw=3.7562, thd_dbc=-91.926, hd2_dbc=-154.2, hd3_dbc=-91.983, vppd=1.0007, periods=2
row thd, met: -88.28819 dBc (at most -60) at ff_hot_1v62; 6 values from -96.281 to -88.288
row thd_stretch, met: -88.28819 dBc (at most -66) at ff_hot_1v62; 6 values from -96.281 to -88.288
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -88.288 | dBc | ff_hot_1v62 | -96.281 | -88.288 | met |
| thd_stretch | at most -66 | -88.288 | dBc | ff_hot_1v62 | -96.281 | -88.288 | met (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml noise -j 4`

Exit status 0.

```
noise ss_cold_1v98: vn_code0=26.326, vn_code1=27.006, vn_code2=27.526, vn_code3=27.929, vn_code4=28.207, vn_code5=28.413, vn_code6=28.537, vn_code7=28.62, rfb_floor_uvrms=12.807, vn_uvrms=28.62, worst_code=7
noise ss_hot_1v62: vn_code0=37.122, vn_code1=37.986, vn_code2=38.596, vn_code3=39.033, vn_code4=39.291, vn_code5=39.46, vn_code6=39.519, vn_code7=39.534, rfb_floor_uvrms=12.807, vn_uvrms=39.534, worst_code=7
noise ff_cold_1v62: vn_code0=22.043, vn_code1=22.723, vn_code2=23.392, vn_code3=24.049, vn_code4=24.665, vn_code5=25.247, vn_code6=25.77, vn_code7=26.249, rfb_floor_uvrms=12.807, vn_uvrms=26.249, worst_code=7
noise ff_hot_1v62: vn_code0=29.644, vn_code1=30.667, vn_code2=31.647, vn_code3=32.586, vn_code4=33.437, vn_code5=34.221, vn_code6=34.9, vn_code7=35.503, rfb_floor_uvrms=12.807, vn_uvrms=35.503, worst_code=7
noise ss_low_passives: vn_code0=22.522, vn_code1=23.215, vn_code2=23.897, vn_code3=24.568, vn_code4=25.198, vn_code5=25.795, vn_code6=26.333, vn_code7=26.827, rfb_floor_uvrms=12.807, vn_uvrms=26.827, worst_code=7
noise ff_high_passives: vn_code0=34.968, vn_code1=35.76, vn_code2=36.314, vn_code3=36.708, vn_code4=36.937, vn_code5=37.081, vn_code6=37.125, vn_code7=37.128, rfb_floor_uvrms=12.807, vn_uvrms=37.128, worst_code=7
row noise, met: 39.5336 uVrms (at most 60) at ss_hot_1v62; 6 values from 26.249 to 39.534
row noise_stretch, met: 39.5336 uVrms (at most 45) at ss_hot_1v62; 6 values from 26.249 to 39.534
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.noise/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output noise from 10 kHz to 1 MHz, from .noise | at most 60 | 39.534 | uVrms | ss_hot_1v62 | 26.249 | 39.534 | met |
| noise_stretch | at most 45 | 39.534 | uVrms | ss_hot_1v62 | 26.249 | 39.534 | met (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml wakeup -j 4`

Exit status 0.

```
wakeup ss_cold_1v98: t_release=3.5397e-06, t_ready=8.5392e-06, settle_s=1.3183e-06, settle_us=1.3183, final_value=0.27524, release_us=3.5397
wakeup ss_hot_1v62: t_release=3.5399e-06, t_ready=8.5393e-06, settle_s=1.4041e-06, settle_us=1.4041, final_value=0.29197, release_us=3.5399
wakeup ff_cold_1v62: t_release=3.5396e-06, t_ready=8.5391e-06, settle_s=7.8865e-07, settle_us=0.78865, final_value=0.20801, release_us=3.5397
wakeup ff_hot_1v62: t_release=3.5396e-06, t_ready=8.5391e-06, settle_s=8.4135e-07, settle_us=0.84135, final_value=0.22064, release_us=3.5396
wakeup ss_low_passives: t_release=3.5399e-06, t_ready=8.5393e-06, settle_s=7.8197e-07, settle_us=0.78197, final_value=0.20642, release_us=3.5399
wakeup ff_high_passives: t_release=3.5395e-06, t_ready=8.5391e-06, settle_s=1.4163e-06, settle_us=1.4163, final_value=0.29424, release_us=3.5395
row wakeup, met on the schematic: 1.416277 us (at most 5) at ff_high_passives; 6 values from 0.78197 to 1.4163
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/signoff/siklo_crossings.sim.wakeup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from clamp release to within 1% of the final output, half-scale DC input, whole macro with its sequencer | at most 5 | 1.4163 | us | ff_high_passives | 0.78197 | 1.4163 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml idle -j 4`

Exit status 0.

```
idle ss_cold_1v98: i_run=-3.9013e-09, i_pd_ua=0.0039013, i_stop=-2.7807e-09, i_pd_stopped_ua=0.0027807, i_dac=-4.1948e-09, v_inp_dac_on=-0.52398, i_pd_dac_on_ua=0.0041948
idle ss_hot_1v62: i_run=-1.3025e-08, i_pd_ua=0.013025, i_stop=-1.2026e-08, i_pd_stopped_ua=0.012026, i_dac=-1.3026e-08, v_inp_dac_on=-0.0096181, i_pd_dac_on_ua=0.013026
idle ff_cold_1v62: i_run=-3.2061e-09, i_pd_ua=0.0032061, i_stop=-2.1726e-09, i_pd_stopped_ua=0.0021726, i_dac=-3.2548e-09, v_inp_dac_on=-0.30014, i_pd_dac_on_ua=0.0032548
idle ff_hot_1v62: i_run=-3.1094e-07, i_pd_ua=0.31094, i_stop=-3.0989e-07, i_pd_stopped_ua=0.30989, i_dac=-3.1095e-07, v_inp_dac_on=-0.0086356, i_pd_dac_on_ua=0.31095
idle ss_low_passives: i_run=-2.7764e-09, i_pd_ua=0.0027764, i_stop=-1.7914e-09, i_pd_stopped_ua=0.0017914, i_dac=-2.8515e-09, v_inp_dac_on=-0.52077, i_pd_dac_on_ua=0.0028515
idle ff_high_passives: i_run=-6.2052e-07, i_pd_ua=0.62052, i_stop=-6.1935e-07, i_pd_stopped_ua=0.61935, i_dac=-6.2052e-07, v_inp_dac_on=-0.0077453, i_pd_dac_on_ua=0.62052
row power_down, met on the schematic: 0.620519 uA (at most 2) at ff_high_passives; 6 values from 0.0027764 to 0.62052
row power_down_dac_on, met on the schematic: 0.620519 uA (at most 2) at ff_high_passives; 6 values from 0.0028515 to 0.62052
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nor2b_1, sky130_fd_sc_hd__and3_1, sky130_fd_sc_hd__a21oi_1 and 11 more; runs in build/signoff/siklo_crossings.sim.idle/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current powered down, sequencer included, reference off; the fast corner is at 85 C | at most 2 | 0.62052 | uA | ff_high_passives | 0.0027764 | 0.62052 | met on the schematic |
| supply current powered down as in power_down, with the DAC left sinking its 50 uA common mode from each pin | at most 2 | 0.62052 | uA | ff_high_passives | 0.0028515 | 0.62052 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml headroom -j 4`

Exit status 0.

```
headroom ss_cold_1v98: tail_min_v=0.67032
headroom ss_hot_1v62: tail_min_v=0.54188
headroom ff_cold_1v62: tail_min_v=0.59859
headroom ff_hot_1v62: tail_min_v=0.64042
headroom ss_low_passives: tail_min_v=0.56189
headroom ff_high_passives: tail_min_v=0.75752
row headroom, met: 0.541882 V (at least 0.2) at ss_hot_1v62; 6 values from 0.54188 to 0.75752
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.headroom/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest tail voltage of every differential pair, filter and clamp modes, DAC on and off | at least 0.2 | 0.54188 | V | ss_hot_1v62 | 0.54188 | 0.75752 | met |

## `signoff sim build/crossings/siklo_crossings.toml loops -j 4`

Exit status 0.

```
loops ss_cold_1v98: pm_oa1_filter_code0_deg=86.413, ugf_oa1_filter_code0_mhz=140.13, pm_oa2_filter_code0_deg=96.644, ugf_oa2_filter_code0_mhz=97.846, pm_oa1_filter_code7_deg=84.787, ugf_oa1_filter_code7_mhz=141.24, pm_oa2_filter_code7_deg=96.572, ugf_oa2_filter_code7_mhz=96.602, pm_cm1_filter_deg=84.227, ugf_cm1_filter_mhz=23.396, pm_cm2_filter_deg=82.848, ugf_cm2_filter_mhz=22.74, pm_oa1_clamp_code0_deg=91.534, ugf_oa1_clamp_code0_mhz=109.98, pm_oa2_clamp_code0_deg=95.945, ugf_oa2_clamp_code0_mhz=109.82, pm_oa1_clamp_code7_deg=90.099, ugf_oa1_clamp_code7_mhz=112.08, pm_oa2_clamp_code7_deg=95.964, ugf_oa2_clamp_code7_mhz=108.77, pm_cm1_clamp_deg=83.293, ugf_cm1_clamp_mhz=22.701, pm_cm2_clamp_deg=84.033, ugf_cm2_clamp_mhz=23.112, pm_oa1_deg=84.787, ugf_oa1_mhz=141.24, pm_oa2_deg=95.945, ugf_oa2_mhz=109.82, pm_cm1_deg=83.293, ugf_cm1_mhz=22.701 and 2 more
loops ss_hot_1v62: pm_oa1_filter_code0_deg=100.81, ugf_oa1_filter_code0_mhz=53.281, pm_oa2_filter_code0_deg=99.188, ugf_oa2_filter_code0_mhz=41.15, pm_oa1_filter_code7_deg=99.403, ugf_oa1_filter_code7_mhz=54.487, pm_oa2_filter_code7_deg=98.624, ugf_oa2_filter_code7_mhz=40.822, pm_cm1_filter_deg=75.327, ugf_cm1_filter_mhz=18.521, pm_cm2_filter_deg=74.093, ugf_cm2_filter_mhz=18.12, pm_oa1_clamp_code0_deg=96.884, ugf_oa1_clamp_code0_mhz=45.299, pm_oa2_clamp_code0_deg=100.8, ugf_oa2_clamp_code0_mhz=43.04, pm_oa1_clamp_code7_deg=96.399, ugf_oa1_clamp_code7_mhz=46.402, pm_oa2_clamp_code7_deg=100.49, ugf_oa2_clamp_code7_mhz=42.922, pm_cm1_clamp_deg=74.634, ugf_cm1_clamp_mhz=18.133, pm_cm2_clamp_deg=75.229, ugf_cm2_clamp_mhz=18.432, pm_oa1_deg=96.399, ugf_oa1_mhz=46.402, pm_oa2_deg=98.624, ugf_oa2_mhz=40.822, pm_cm1_deg=74.634, ugf_cm1_mhz=18.133 and 2 more
loops ff_cold_1v62: pm_oa1_filter_code0_deg=93.107, ugf_oa1_filter_code0_mhz=83.883, pm_oa2_filter_code0_deg=91.752, ugf_oa2_filter_code0_mhz=68.433, pm_oa1_filter_code7_deg=91.328, ugf_oa1_filter_code7_mhz=86.287, pm_oa2_filter_code7_deg=91.129, ugf_oa2_filter_code7_mhz=67.885, pm_cm1_filter_deg=72.016, ugf_cm1_filter_mhz=24.736, pm_cm2_filter_deg=70.8, ugf_cm2_filter_mhz=24.056, pm_oa1_clamp_code0_deg=88.894, ugf_oa1_clamp_code0_mhz=73.132, pm_oa2_clamp_code0_deg=93.073, ugf_oa2_clamp_code0_mhz=71.996, pm_oa1_clamp_code7_deg=88.457, ugf_oa1_clamp_code7_mhz=75.138, pm_oa2_clamp_code7_deg=92.838, ugf_oa2_clamp_code7_mhz=71.697, pm_cm1_clamp_deg=71.528, ugf_cm1_clamp_mhz=24.047, pm_cm2_clamp_deg=71.895, ugf_cm2_clamp_mhz=24.438, pm_oa1_deg=88.457, ugf_oa1_mhz=75.138, pm_oa2_deg=91.129, ugf_oa2_mhz=67.885, pm_cm1_deg=71.528, ugf_cm1_mhz=24.047 and 2 more
loops ff_hot_1v62: pm_oa1_filter_code0_deg=89.476, ugf_oa1_filter_code0_mhz=51.132, pm_oa2_filter_code0_deg=87.82, ugf_oa2_filter_code0_mhz=43.227, pm_oa1_filter_code7_deg=87.81, ugf_oa1_filter_code7_mhz=52.346, pm_oa2_filter_code7_deg=86.963, ugf_oa2_filter_code7_mhz=42.961, pm_cm1_filter_deg=59.577, ugf_cm1_filter_mhz=22.835, pm_cm2_filter_deg=58.317, ugf_cm2_filter_mhz=22.277, pm_oa1_clamp_code0_deg=83.616, ugf_oa1_clamp_code0_mhz=46.407, pm_oa2_clamp_code0_deg=88.434, ugf_oa2_clamp_code0_mhz=44.794, pm_oa1_clamp_code7_deg=83.77, ugf_oa1_clamp_code7_mhz=47.284, pm_oa2_clamp_code7_deg=88.194, ugf_oa2_clamp_code7_mhz=44.717, pm_cm1_clamp_deg=59.081, ugf_cm1_clamp_mhz=22.273, pm_cm2_clamp_deg=59.377, ugf_cm2_clamp_mhz=22.69, pm_oa1_deg=83.616, ugf_oa1_mhz=46.407, pm_oa2_deg=86.963, ugf_oa2_mhz=42.961, pm_cm1_deg=59.081, ugf_cm1_mhz=22.273 and 2 more
loops ss_low_passives: pm_oa1_filter_code0_deg=91.847, ugf_oa1_filter_code0_mhz=76.892, pm_oa2_filter_code0_deg=90.178, ugf_oa2_filter_code0_mhz=64.232, pm_oa1_filter_code7_deg=90.13, ugf_oa1_filter_code7_mhz=78.853, pm_oa2_filter_code7_deg=89.556, ugf_oa2_filter_code7_mhz=63.709, pm_cm1_filter_deg=76.196, ugf_cm1_filter_mhz=22.038, pm_cm2_filter_deg=75.102, ugf_cm2_filter_mhz=21.361, pm_oa1_clamp_code0_deg=87.891, ugf_oa1_clamp_code0_mhz=68.295, pm_oa2_clamp_code0_deg=91.61, ugf_oa2_clamp_code0_mhz=67.106, pm_oa1_clamp_code7_deg=87.185, ugf_oa1_clamp_code7_mhz=70.129, pm_oa2_clamp_code7_deg=91.307, ugf_oa2_clamp_code7_mhz=66.892, pm_cm1_clamp_deg=75.811, ugf_cm1_clamp_mhz=21.453, pm_cm2_clamp_deg=76.145, ugf_cm2_clamp_mhz=21.753, pm_oa1_deg=87.185, ugf_oa1_mhz=70.129, pm_oa2_deg=89.556, ugf_oa2_mhz=63.709, pm_cm1_deg=75.811, ugf_cm1_mhz=21.453 and 2 more
loops ff_high_passives: pm_oa1_filter_code0_deg=100.17, ugf_oa1_filter_code0_mhz=70.433, pm_oa2_filter_code0_deg=100.8, ugf_oa2_filter_code0_mhz=50.595, pm_oa1_filter_code7_deg=98.536, ugf_oa1_filter_code7_mhz=72.01, pm_oa2_filter_code7_deg=100.31, ugf_oa2_filter_code7_mhz=50.148, pm_cm1_filter_deg=70.976, ugf_cm1_filter_mhz=22.119, pm_cm2_filter_deg=69.556, ugf_cm2_filter_mhz=21.63, pm_oa1_clamp_code0_deg=96.864, ugf_oa1_clamp_code0_mhz=57.347, pm_oa2_clamp_code0_deg=102.11, ugf_oa2_clamp_code0_mhz=54.192, pm_oa1_clamp_code7_deg=96.666, ugf_oa1_clamp_code7_mhz=58.614, pm_oa2_clamp_code7_deg=101.96, ugf_oa2_clamp_code7_mhz=53.891, pm_cm1_clamp_deg=70.024, ugf_cm1_clamp_mhz=21.569, pm_cm2_clamp_deg=70.761, ugf_cm2_clamp_mhz=22.015, pm_oa1_deg=96.666, ugf_oa1_mhz=58.614, pm_oa2_deg=100.31, ugf_oa2_mhz=50.148, pm_cm1_deg=70.024, ugf_cm1_mhz=21.569 and 2 more
row stability_oa1, met: 83.61555 deg (at least 60) at ff_hot_1v62; 6 values from 83.616 to 96.666
row stability_oa2, met: 86.963 deg (at least 60) at ff_hot_1v62; 6 values from 86.963 to 100.31
row stability_cm1, met: 59.08079 deg (at least 45) at ff_hot_1v62; 6 values from 59.081 to 83.293
row stability_cm2, met: 58.31655 deg (at least 45) at ff_hot_1v62; 6 values from 58.317 to 82.848
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.loops/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 83.616 | deg | ff_hot_1v62 | 83.616 | 96.666 | met |
| phase margin of the second amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 86.963 | deg | ff_hot_1v62 | 86.963 | 100.31 | met |
| phase margin of the first amplifier's common-mode loop, worst of both modes | at least 45 | 59.081 | deg | ff_hot_1v62 | 59.081 | 83.293 | met |
| phase margin of the second amplifier's common-mode loop, worst of both modes | at least 45 | 58.317 | deg | ff_hot_1v62 | 58.317 | 82.848 | met |

## `signoff sim build/crossings/siklo_crossings.toml startup -j 4`

Exit status 0.

```
startup ss_cold_1v98: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.001909, i_settled=-0.0019044, supply_pct=100.24, cm1_release=0.019907, cm2_release=0.019797, cm_mv=19.907
startup ss_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018463, i_settled=-0.0018423, supply_pct=100.22, cm1_release=0.013844, cm2_release=0.013994, cm_mv=13.994
startup ff_cold_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018951, i_settled=-0.0018916, supply_pct=100.19, cm1_release=0.017538, cm2_release=0.017453, cm_mv=17.538
startup ff_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018662, i_settled=-0.0018628, supply_pct=100.19, cm1_release=0.028164, cm2_release=0.028244, cm_mv=28.244
startup ss_low_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018784, i_settled=-0.001875, supply_pct=100.18, cm1_release=0.033271, cm2_release=0.03306, cm_mv=33.271
startup ff_high_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.001903, i_settled=-0.0018984, supply_pct=100.24, cm1_release=0.03044, cm2_release=0.030467, cm_mv=30.467
row startup_bias, met on the schematic: 100.182 % (at least 95) at ss_low_passives; 6 values from 100.18 to 100.24
row startup_cm, met on the schematic: 33.2712 mV (at most 50) at ss_low_passives; 6 values from 13.994 to 33.271
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/signoff/siklo_crossings.sim.startup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at clamp release as a share of its settled value, after a supply ramp from 0 V | at least 95 | 100.18 | % | ss_low_passives | 100.18 | 100.24 | met on the schematic |
| worst output common-mode error of either amplifier at clamp release, after a supply ramp from 0 V | at most 50 | 33.271 | mV | ss_low_passives | 13.994 | 33.271 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml clampres -j 4`

Exit status 0.

```
clampres ss_cold_1v98: start_c1=0.45163, left_c1p=0.018092, left_c1n=8.3147e-05, left_c2p=0.00028587, left_c2n=0.00028213, vc_max_mv=18.092
clampres ss_hot_1v62: start_c1=0.42629, left_c1p=0.030014, left_c1n=0.00045928, left_c2p=0.00073931, left_c2n=0.00073393, vc_max_mv=30.014
clampres ff_cold_1v62: start_c1=0.44372, left_c1p=0.019478, left_c1n=0.00024665, left_c2p=0.00043507, left_c2n=0.00043066, vc_max_mv=19.478
clampres ff_hot_1v62: start_c1=0.41738, left_c1p=0.022378, left_c1n=0.00033992, left_c2p=0.00054762, left_c2n=0.00054014, vc_max_mv=22.378
clampres ss_low_passives: start_c1=0.45783, left_c1p=0.024193, left_c1n=0.00042284, left_c2p=0.00067051, left_c2n=0.00066718, vc_max_mv=24.193
clampres ff_high_passives: start_c1=0.42406, left_c1p=0.01638, left_c1n=4.5163e-05, left_c2p=0.00022184, left_c2n=0.00021716, vc_max_mv=16.38
row clamp_residue, met: 30.0136 mV (at most 100) at ss_hot_1v62; 6 values from 16.38 to 30.014
Not a sign-off. Configured netlists; runs in build/signoff/siklo_crossings.sim.clampres/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest voltage left on C1 or C2 after the 2 us BIAS state, from charged capacitors with the DAC at full scale | at most 100 | 30.014 | mV | ss_hot_1v62 | 16.38 | 30.014 | met |
