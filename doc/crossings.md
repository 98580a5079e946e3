# Corner crossings

Each bench of the sign-off configuration was run once at the crossings ss_cold_1v98 (ss, 1.98 V, -40 C, passives high), ss_hot_1v62 (ss, 1.62 V, 85 C, passives high), ff_cold_1v62 (ff, 1.62 V, -40 C, passives low), ff_hot_1v62 (ff, 1.62 V, 85 C, passives low), ss_low_passives (ss, 1.62 V, -40 C, passives low), ff_high_passives (ff, 1.98 V, 85 C, passives high), by `make crossings` (python3 benches/record.py crossings), which writes build/crossings/siklo_crossings.toml from signoff/siklo.toml and the limits with these corners in place of the locked ones. Rows restricted to the typical corner are left out. A miss is printed as it came.

## `signoff sim build/crossings/siklo_crossings.toml burst -j 4`

Exit status 0.

```
burst ss_cold_1v98: t_ready=8.5392e-06, ready_us=7.0392, vmax=0.55067, vmin=-0.55069, vout_vppd=1.1014
burst ss_hot_1v62: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.58461, vmin=-0.58467, vout_vppd=1.1693
burst ff_cold_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.41644, vmin=-0.41644, vout_vppd=0.83287
burst ff_hot_1v62: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.44196, vmin=-0.44196, vout_vppd=0.88391
burst ss_low_passives: t_ready=8.5393e-06, ready_us=7.0393, vmax=0.41324, vmin=-0.41324, vout_vppd=0.82648
burst ff_high_passives: t_ready=8.5391e-06, ready_us=7.0391, vmax=0.58895, vmin=-0.58901, vout_vppd=1.178
row function, met on the schematic: 1.17796 Vppd (at least 0.8, at most 1.2) at ff_high_passives; 6 values from 0.82648 to 1.178
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.burst/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro with its sequencer at every corner; the band holds the kit's resistor corners | at least 0.8, at most 1.2 | 1.178 | Vppd | ff_high_passives | 0.82648 | 1.178 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml trim -j 4`

Exit status 0.

```
trim ss_cold_1v98 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.97406, f3db_untrimmed_mhz=0.81541
trim ss_cold_1v98 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.9734, f3db_untrimmed_mhz=0.81524
trim ss_cold_1v98 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.91978, f3db_untrimmed_mhz=0.76909
trim ss_cold_1v98 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.91924, f3db_untrimmed_mhz=0.76897
trim ss_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.97406, f3db_untrimmed_mhz=0.81541
trim ss_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.9734, f3db_untrimmed_mhz=0.81524
trim ss_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.91978, f3db_untrimmed_mhz=0.76909
trim ss_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0518, f3db_pick_code1_mhz=0.94888, f3db_pick_code2_mhz=0.86401, f3db_pick_code3_mhz=0.79421, f3db_pick_code4_mhz=0.73389, f3db_pick_code5_mhz=0.68259, f3db_pick_code6_mhz=0.63819, f3db_pick_code7_mhz=0.59925, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=1, f3db_mhz=0.91924, f3db_untrimmed_mhz=0.76897
trim ff_cold_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.0395, f3db_untrimmed_mhz=1.3781
trim ff_cold_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.0393, f3db_untrimmed_mhz=1.3772
trim ff_cold_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.98028, f3db_untrimmed_mhz=1.3017
trim ff_cold_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.98011, f3db_untrimmed_mhz=1.3008
trim ff_hot_1v62 temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.0395, f3db_untrimmed_mhz=1.3781
trim ff_hot_1v62 temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.0393, f3db_untrimmed_mhz=1.3772
trim ff_hot_1v62 temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.98028, f3db_untrimmed_mhz=1.3017
trim ff_hot_1v62 temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7823, f3db_pick_code1_mhz=1.6058, f3db_pick_code2_mhz=1.4617, f3db_pick_code3_mhz=1.3425, f3db_pick_code4_mhz=1.2406, f3db_pick_code5_mhz=1.1533, f3db_pick_code6_mhz=1.0778, f3db_pick_code7_mhz=1.0117, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.98011, f3db_untrimmed_mhz=1.3008
trim ss_low_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.7962, f3db_pick_code1_mhz=1.618, f3db_pick_code2_mhz=1.4729, f3db_pick_code3_mhz=1.352, f3db_pick_code4_mhz=1.2499, f3db_pick_code5_mhz=1.1615, f3db_pick_code6_mhz=1.0853, f3db_pick_code7_mhz=1.0186, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.0468, f3db_untrimmed_mhz=1.3881
trim ss_low_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.7962, f3db_pick_code1_mhz=1.618, f3db_pick_code2_mhz=1.4729, f3db_pick_code3_mhz=1.352, f3db_pick_code4_mhz=1.2499, f3db_pick_code5_mhz=1.1615, f3db_pick_code6_mhz=1.0853, f3db_pick_code7_mhz=1.0186, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=1.047, f3db_untrimmed_mhz=1.3876
trim ss_low_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.7962, f3db_pick_code1_mhz=1.618, f3db_pick_code2_mhz=1.4729, f3db_pick_code3_mhz=1.352, f3db_pick_code4_mhz=1.2499, f3db_pick_code5_mhz=1.1615, f3db_pick_code6_mhz=1.0853, f3db_pick_code7_mhz=1.0186, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.98698, f3db_untrimmed_mhz=1.311
trim ss_low_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.7962, f3db_pick_code1_mhz=1.618, f3db_pick_code2_mhz=1.4729, f3db_pick_code3_mhz=1.352, f3db_pick_code4_mhz=1.2499, f3db_pick_code5_mhz=1.1615, f3db_pick_code6_mhz=1.0853, f3db_pick_code7_mhz=1.0186, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=7, f3db_mhz=0.9872, f3db_untrimmed_mhz=1.3106
trim ff_high_passives temp=-40 vdd=1.62: f3db_pick_code0_mhz=1.0432, f3db_pick_code1_mhz=0.94177, f3db_pick_code2_mhz=0.85764, f3db_pick_code3_mhz=0.7881, f3db_pick_code4_mhz=0.72853, f3db_pick_code5_mhz=0.6778, f3db_pick_code6_mhz=0.63382, f3db_pick_code7_mhz=0.59515, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=0, f3db_mhz=1.0713, f3db_untrimmed_mhz=0.80957
trim ff_high_passives temp=-40 vdd=1.98: f3db_pick_code0_mhz=1.0432, f3db_pick_code1_mhz=0.94177, f3db_pick_code2_mhz=0.85764, f3db_pick_code3_mhz=0.7881, f3db_pick_code4_mhz=0.72853, f3db_pick_code5_mhz=0.6778, f3db_pick_code6_mhz=0.63382, f3db_pick_code7_mhz=0.59515, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=0, f3db_mhz=1.0701, f3db_untrimmed_mhz=0.80924
trim ff_high_passives temp=85 vdd=1.62: f3db_pick_code0_mhz=1.0432, f3db_pick_code1_mhz=0.94177, f3db_pick_code2_mhz=0.85764, f3db_pick_code3_mhz=0.7881, f3db_pick_code4_mhz=0.72853, f3db_pick_code5_mhz=0.6778, f3db_pick_code6_mhz=0.63382, f3db_pick_code7_mhz=0.59515, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=0, f3db_mhz=1.0124, f3db_untrimmed_mhz=0.76369
trim ff_high_passives temp=85 vdd=1.98: f3db_pick_code0_mhz=1.0432, f3db_pick_code1_mhz=0.94177, f3db_pick_code2_mhz=0.85764, f3db_pick_code3_mhz=0.7881, f3db_pick_code4_mhz=0.72853, f3db_pick_code5_mhz=0.6778, f3db_pick_code6_mhz=0.63382, f3db_pick_code7_mhz=0.59515, f3db_shift_code0_pct=0, f3db_shift_code7_pct=0, code=0, f3db_mhz=1.0114, f3db_untrimmed_mhz=0.76339
row f3db, met on the schematic: 0.91924 MHz (at least 0.9, at most 1.1) at ss_cold_1v98 temp=85 vdd=1.98; 24 values from 0.91924 to 1.0713
Not a sign-off. Schematic of stage1, stage2, bias; runs in build/signoff/siklo_crossings.sim.trim/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency with the trim code picked at 27 C and 1.8 V for the process corner, held over supply and temperature | at least 0.9, at most 1.1 | 0.91924 | MHz | ss_cold_1v98 temp=85 vdd=1.98 | 0.91924 | 1.0713 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml tone -j 4`

Exit status 0.

```
tone ss_cold_1v98: drive_ua=90.835, rt_ohm=5504.5, isupply=-0.0019144, vsupply=1.98, power_mw=3.7906, thd_dbc=-97.247, hd2_dbc=-215.37, hd3_dbc=-97.315, vppd=1.0005, periods=2
tone ss_hot_1v62: drive_ua=85.626, rt_ohm=5839.4, isupply=-0.001849, vsupply=1.62, power_mw=2.9953, thd_dbc=-90.464, hd2_dbc=-195.85, hd3_dbc=-90.531, vppd=1.0008, periods=2
tone ff_cold_1v62: drive_ua=120.18, rt_ohm=4160.3, isupply=-0.0018762, vsupply=1.62, power_mw=3.0394, thd_dbc=-92.9, hd2_dbc=-208.58, hd3_dbc=-93.213, vppd=1.0003, periods=2
tone ff_hot_1v62: drive_ua=113.31, rt_ohm=4412.8, isupply=-0.0018505, vsupply=1.62, power_mw=2.9978, thd_dbc=-88.921, hd2_dbc=-186.28, hd3_dbc=-89.163, vppd=1.0004, periods=2
tone ss_low_passives: drive_ua=121.11, rt_ohm=4128.4, isupply=-0.001884, vsupply=1.62, power_mw=3.052, thd_dbc=-92.963, hd2_dbc=-206.17, hd3_dbc=-93.274, vppd=1.0003, periods=2
tone ff_high_passives: drive_ua=84.963, rt_ohm=5884.9, isupply=-0.0018868, vsupply=1.98, power_mw=3.7358, thd_dbc=-92.43, hd2_dbc=-198.87, hd3_dbc=-92.488, vppd=1.0007, periods=2
row thd, met on the schematic: -88.92085 dBc (at most -60) at ff_hot_1v62; 6 values from -97.247 to -88.921
row thd_stretch, met on the schematic: -88.92085 dBc (at most -66) at ff_hot_1v62; 6 values from -97.247 to -88.921
Not a sign-off. Schematic of bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -88.921 | dBc | ff_hot_1v62 | -97.247 | -88.921 | met on the schematic |
| thd_stretch | at most -66 | -88.921 | dBc | ff_hot_1v62 | -97.247 | -88.921 | met on the schematic (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml noise -j 4`

Exit status 0.

```
noise ss_cold_1v98: vn_code0=26.123, vn_code1=26.797, vn_code2=27.325, vn_code3=27.724, vn_code4=28.016, vn_code5=28.218, vn_code6=28.352, vn_code7=28.431, rfb_floor_uvrms=12.807, vn_uvrms=28.431, worst_code=7
noise ss_hot_1v62: vn_code0=36.798, vn_code1=37.657, vn_code2=38.284, vn_code3=38.718, vn_code4=39.001, vn_code5=39.164, vn_code6=39.238, vn_code7=39.246, rfb_floor_uvrms=12.807, vn_uvrms=39.246, worst_code=7
noise ff_cold_1v62: vn_code0=21.961, vn_code1=22.623, vn_code2=23.283, vn_code3=23.926, vn_code4=24.539, vn_code5=25.111, vn_code6=25.637, vn_code7=26.11, rfb_floor_uvrms=12.807, vn_uvrms=26.11, worst_code=7
noise ff_hot_1v62: vn_code0=29.505, vn_code1=30.502, vn_code2=31.472, vn_code3=32.393, vn_code4=33.246, vn_code5=34.019, vn_code6=34.706, vn_code7=35.305, rfb_floor_uvrms=12.807, vn_uvrms=35.305, worst_code=7
noise ss_low_passives: vn_code0=22.339, vn_code1=23.008, vn_code2=23.677, vn_code3=24.328, vn_code4=24.952, vn_code5=25.536, vn_code6=26.073, vn_code7=26.558, rfb_floor_uvrms=12.807, vn_uvrms=26.558, worst_code=7
noise ff_high_passives: vn_code0=34.847, vn_code1=35.638, vn_code2=36.211, vn_code3=36.604, vn_code4=36.853, vn_code5=36.994, vn_code6=37.05, vn_code7=37.046, rfb_floor_uvrms=12.807, vn_uvrms=37.05, worst_code=6
row noise, met on the schematic: 39.2457 uVrms (at most 60) at ss_hot_1v62; 6 values from 26.11 to 39.246
row noise_stretch, met on the schematic: 39.2457 uVrms (at most 45) at ss_hot_1v62; 6 values from 26.11 to 39.246
Not a sign-off. Schematic of bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.noise/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output noise from 10 kHz to 1 MHz, from .noise | at most 60 | 39.246 | uVrms | ss_hot_1v62 | 26.11 | 39.246 | met on the schematic |
| noise_stretch | at most 45 | 39.246 | uVrms | ss_hot_1v62 | 26.11 | 39.246 | met on the schematic (stretch) |

## `signoff sim build/crossings/siklo_crossings.toml wakeup -j 4`

Exit status 0.

```
wakeup ss_cold_1v98: t_release=3.5396e-06, t_ready=8.5392e-06, settle_s=1.3044e-06, settle_us=1.3044, final_value=0.27524, release_us=3.5396
wakeup ss_hot_1v62: t_release=3.5397e-06, t_ready=8.5393e-06, settle_s=1.3891e-06, settle_us=1.3891, final_value=0.29197, release_us=3.5397
wakeup ff_cold_1v62: t_release=3.5395e-06, t_ready=8.5391e-06, settle_s=7.7825e-07, settle_us=0.77825, final_value=0.20801, release_us=3.5395
wakeup ff_hot_1v62: t_release=3.5395e-06, t_ready=8.5391e-06, settle_s=8.3022e-07, settle_us=0.83022, final_value=0.22064, release_us=3.5395
wakeup ss_low_passives: t_release=3.5397e-06, t_ready=8.5393e-06, settle_s=7.7155e-07, settle_us=0.77155, final_value=0.20642, release_us=3.5397
wakeup ff_high_passives: t_release=3.5394e-06, t_ready=8.5391e-06, settle_s=1.4015e-06, settle_us=1.4015, final_value=0.29424, release_us=3.5394
row wakeup, met on the schematic: 1.401476 us (at most 5) at ff_high_passives; 6 values from 0.77155 to 1.4015
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.wakeup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from clamp release to within 1% of the final output, half-scale DC input, whole macro with its sequencer | at most 5 | 1.4015 | us | ff_high_passives | 0.77155 | 1.4015 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml idle -j 4`

Exit status 0.

```
idle ss_cold_1v98: i_run=-2.3635e-09, i_pd_ua=0.0023635, i_stop=-1.1729e-09, i_pd_stopped_ua=0.0011729, i_dac=-2.6084e-09, v_inp_dac_on=-0.49614, i_pd_dac_on_ua=0.0026085
idle ss_hot_1v62: i_run=-1.2814e-08, i_pd_ua=0.012814, i_stop=-1.1815e-08, i_pd_stopped_ua=0.011815, i_dac=-1.2815e-08, v_inp_dac_on=-0.0096155, i_pd_dac_on_ua=0.012815
idle ff_cold_1v62: i_run=-1.87e-09, i_pd_ua=0.00187, i_stop=-8.37e-10, i_pd_stopped_ua=0.000837, i_dac=-1.871e-09, v_inp_dac_on=-0.0052866, i_pd_dac_on_ua=0.001871
idle ff_hot_1v62: i_run=-3.109e-07, i_pd_ua=0.3109, i_stop=-3.0984e-07, i_pd_stopped_ua=0.30984, i_dac=-3.109e-07, v_inp_dac_on=-0.008636, i_pd_dac_on_ua=0.3109
idle ss_low_passives: i_run=-1.5782e-09, i_pd_ua=0.0015782, i_stop=-5.9381e-10, i_pd_stopped_ua=0.00059382, i_dac=-1.5713e-09, v_inp_dac_on=-0.46522, i_pd_dac_on_ua=0.0015713
idle ff_high_passives: i_run=-6.2013e-07, i_pd_ua=0.62013, i_stop=-6.1896e-07, i_pd_stopped_ua=0.61896, i_dac=-6.2013e-07, v_inp_dac_on=-0.0077458, i_pd_dac_on_ua=0.62013
row power_down, met on the schematic: 0.620125 uA (at most 2) at ff_high_passives; 6 values from 0.0015782 to 0.62013
row power_down_dac_on, met on the schematic: 0.620126 uA (at most 2) at ff_high_passives; 6 values from 0.0015713 to 0.62013
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_0, sky130_fd_sc_hd__nor2b_1, sky130_fd_sc_hd__and3_1, sky130_fd_sc_hd__a21oi_1 and 14 more; runs in build/signoff/siklo_crossings.sim.idle/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current powered down, sequencer included, reference off; the fast corner is at 85 C | at most 2 | 0.62013 | uA | ff_high_passives | 0.0015782 | 0.62013 | met on the schematic |
| supply current powered down as in power_down, with the DAC left sinking its 50 uA common mode from each pin | at most 2 | 0.62013 | uA | ff_high_passives | 0.0015713 | 0.62013 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml headroom -j 4`

Exit status 0.

```
headroom ss_cold_1v98: tail_min_v=0.66934
headroom ss_hot_1v62: tail_min_v=0.54122
headroom ff_cold_1v62: tail_min_v=0.6001
headroom ff_hot_1v62: tail_min_v=0.64169
headroom ss_low_passives: tail_min_v=0.56075
headroom ff_high_passives: tail_min_v=0.75878
row headroom, met on the schematic: 0.541219 V (at least 0.2) at ss_hot_1v62; 6 values from 0.54122 to 0.75878
Not a sign-off. Schematic of bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.headroom/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest tail voltage of every differential pair, filter and clamp modes, DAC on and off | at least 0.2 | 0.54122 | V | ss_hot_1v62 | 0.54122 | 0.75878 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml loops -j 4`

Exit status 0.

```
loops ss_cold_1v98: pm_oa1_filter_code0_deg=97.305, ugf_oa1_filter_code0_mhz=71.014, pm_oa2_filter_code0_deg=92.488, ugf_oa2_filter_code0_mhz=60.184, pm_oa1_filter_code7_deg=96.052, ugf_oa1_filter_code7_mhz=72.701, pm_oa2_filter_code7_deg=91.87, ugf_oa2_filter_code7_mhz=60.033, pm_cm1_filter_deg=76.208, ugf_cm1_filter_mhz=23.828, pm_cm2_filter_deg=74.547, ugf_cm2_filter_mhz=23.32, pm_oa1_clamp_code0_deg=92.818, ugf_oa1_clamp_code0_mhz=64.976, pm_oa2_clamp_code0_deg=94.281, ugf_oa2_clamp_code0_mhz=61.344, pm_oa1_clamp_code7_deg=92.45, ugf_oa1_clamp_code7_mhz=66.428, pm_oa2_clamp_code7_deg=93.849, ugf_oa2_clamp_code7_mhz=61.47, pm_cm1_clamp_deg=75.666, ugf_cm1_clamp_mhz=23.373, pm_cm2_clamp_deg=75.39, ugf_cm2_clamp_mhz=23.604, pm_oa1_deg=92.45, ugf_oa1_mhz=66.428, pm_oa2_deg=91.87, ugf_oa2_mhz=60.033, pm_cm1_deg=75.666, ugf_cm1_mhz=23.373 and 2 more
loops ss_hot_1v62: pm_oa1_filter_code0_deg=91.333, ugf_oa1_filter_code0_mhz=43.182, pm_oa2_filter_code0_deg=88.135, ugf_oa2_filter_code0_mhz=36.795, pm_oa1_filter_code7_deg=89.948, ugf_oa1_filter_code7_mhz=44.039, pm_oa2_filter_code7_deg=87.405, ugf_oa2_filter_code7_mhz=36.69, pm_cm1_filter_deg=69.733, ugf_cm1_filter_mhz=19.249, pm_cm2_filter_deg=68.091, ugf_cm2_filter_mhz=18.906, pm_oa1_clamp_code0_deg=87.656, ugf_oa1_clamp_code0_mhz=39.549, pm_oa2_clamp_code0_deg=89.378, ugf_oa2_clamp_code0_mhz=37.221, pm_oa1_clamp_code7_deg=87.145, ugf_oa1_clamp_code7_mhz=40.383, pm_oa2_clamp_code7_deg=88.858, ugf_oa2_clamp_code7_mhz=37.338, pm_cm1_clamp_deg=69.289, ugf_cm1_clamp_mhz=18.983, pm_cm2_clamp_deg=68.908, ugf_cm2_clamp_mhz=19.173, pm_oa1_deg=87.145, ugf_oa1_mhz=40.383, pm_oa2_deg=87.405, ugf_oa2_mhz=36.69, pm_cm1_deg=69.289, ugf_cm1_mhz=18.983 and 2 more
loops ff_cold_1v62: pm_oa1_filter_code0_deg=87.592, ugf_oa1_filter_code0_mhz=71.233, pm_oa2_filter_code0_deg=83.896, ugf_oa2_filter_code0_mhz=62.58, pm_oa1_filter_code7_deg=85.871, ugf_oa1_filter_code7_mhz=73.15, pm_oa2_filter_code7_deg=83.058, ugf_oa2_filter_code7_mhz=62.443, pm_cm1_filter_deg=69.118, ugf_cm1_filter_mhz=25.676, pm_cm2_filter_deg=67.555, ugf_cm2_filter_mhz=25.025, pm_oa1_clamp_code0_deg=83.479, ugf_oa1_clamp_code0_mhz=66.02, pm_oa2_clamp_code0_deg=85.204, ugf_oa2_clamp_code0_mhz=63.392, pm_oa1_clamp_code7_deg=82.973, ugf_oa1_clamp_code7_mhz=67.736, pm_oa2_clamp_code7_deg=84.665, ugf_oa2_clamp_code7_mhz=63.651, pm_cm1_clamp_deg=68.917, ugf_cm1_clamp_mhz=25.134, pm_cm2_clamp_deg=68.311, ugf_cm2_clamp_mhz=25.401, pm_oa1_deg=82.973, ugf_oa1_mhz=67.736, pm_oa2_deg=83.058, ugf_oa2_mhz=62.443, pm_cm1_deg=68.917, ugf_cm1_mhz=25.134 and 2 more
loops ff_hot_1v62: pm_oa1_filter_code0_deg=84.584, ugf_oa1_filter_code0_mhz=50.176, pm_oa2_filter_code0_deg=81.9, ugf_oa2_filter_code0_mhz=43.834, pm_oa1_filter_code7_deg=82.698, ugf_oa1_filter_code7_mhz=51.411, pm_oa2_filter_code7_deg=80.904, ugf_oa2_filter_code7_mhz=43.739, pm_cm1_filter_deg=58.513, ugf_cm1_filter_mhz=24.097, pm_cm2_filter_deg=56.727, ugf_cm2_filter_mhz=23.555, pm_oa1_clamp_code0_deg=79.936, ugf_oa1_clamp_code0_mhz=46.692, pm_oa2_clamp_code0_deg=82.603, ugf_oa2_clamp_code0_mhz=44.293, pm_oa1_clamp_code7_deg=79.698, ugf_oa1_clamp_code7_mhz=47.729, pm_oa2_clamp_code7_deg=82.071, ugf_oa2_clamp_code7_mhz=44.539, pm_cm1_clamp_deg=58.24, ugf_cm1_clamp_mhz=23.67, pm_cm2_clamp_deg=57.448, ugf_cm2_clamp_mhz=23.962, pm_oa1_deg=79.698, ugf_oa1_mhz=47.729, pm_oa2_deg=80.904, ugf_oa2_mhz=43.739, pm_cm1_deg=58.24, ugf_cm1_mhz=23.67 and 2 more
loops ss_low_passives: pm_oa1_filter_code0_deg=86.678, ugf_oa1_filter_code0_mhz=69.866, pm_oa2_filter_code0_deg=83.096, ugf_oa2_filter_code0_mhz=61.774, pm_oa1_filter_code7_deg=84.893, ugf_oa1_filter_code7_mhz=71.589, pm_oa2_filter_code7_deg=82.277, ugf_oa2_filter_code7_mhz=61.595, pm_cm1_filter_deg=72.905, ugf_cm1_filter_mhz=23.743, pm_cm2_filter_deg=71.485, ugf_cm2_filter_mhz=23.089, pm_oa1_clamp_code0_deg=83.211, ugf_oa1_clamp_code0_mhz=65.056, pm_oa2_clamp_code0_deg=84.476, ugf_oa2_clamp_code0_mhz=62.565, pm_oa1_clamp_code7_deg=82.323, ugf_oa1_clamp_code7_mhz=66.738, pm_oa2_clamp_code7_deg=83.86, ugf_oa2_clamp_code7_mhz=62.759, pm_cm1_clamp_deg=72.81, ugf_cm1_clamp_mhz=23.223, pm_cm2_clamp_deg=72.229, ugf_cm2_clamp_mhz=23.432, pm_oa1_deg=82.323, ugf_oa1_mhz=66.738, pm_oa2_deg=82.277, ugf_oa2_mhz=61.595, pm_cm1_deg=72.81, ugf_cm1_mhz=23.223 and 2 more
loops ff_high_passives: pm_oa1_filter_code0_deg=92.593, ugf_oa1_filter_code0_mhz=48.452, pm_oa2_filter_code0_deg=88.912, ugf_oa2_filter_code0_mhz=40.77, pm_oa1_filter_code7_deg=91.264, ugf_oa1_filter_code7_mhz=49.476, pm_oa2_filter_code7_deg=88.194, ugf_oa2_filter_code7_mhz=40.679, pm_cm1_filter_deg=64.891, ugf_cm1_filter_mhz=22.203, pm_cm2_filter_deg=63.012, ugf_cm2_filter_mhz=21.818, pm_oa1_clamp_code0_deg=87.606, ugf_oa1_clamp_code0_mhz=44.525, pm_oa2_clamp_code0_deg=90.06, ugf_oa2_clamp_code0_mhz=41.349, pm_oa1_clamp_code7_deg=87.661, ugf_oa1_clamp_code7_mhz=45.242, pm_oa2_clamp_code7_deg=89.723, ugf_oa2_clamp_code7_mhz=41.488, pm_cm1_clamp_deg=64.275, ugf_cm1_clamp_mhz=21.856, pm_cm2_clamp_deg=63.903, ugf_cm2_clamp_mhz=22.119, pm_oa1_deg=87.606, ugf_oa1_mhz=44.525, pm_oa2_deg=88.194, ugf_oa2_mhz=40.679, pm_cm1_deg=64.275, ugf_cm1_mhz=21.856 and 2 more
row stability_oa1, met on the schematic: 79.69841 deg (at least 60) at ff_hot_1v62; 6 values from 79.698 to 92.45
row stability_oa2, met on the schematic: 80.90419 deg (at least 60) at ff_hot_1v62; 6 values from 80.904 to 91.87
row stability_cm1, met on the schematic: 58.23992 deg (at least 45) at ff_hot_1v62; 6 values from 58.24 to 75.666
row stability_cm2, met on the schematic: 56.72733 deg (at least 45) at ff_hot_1v62; 6 values from 56.727 to 74.547
Not a sign-off. Schematic of bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.loops/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 79.698 | deg | ff_hot_1v62 | 79.698 | 92.45 | met on the schematic |
| phase margin of the second amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 80.904 | deg | ff_hot_1v62 | 80.904 | 91.87 | met on the schematic |
| phase margin of the first amplifier's common-mode loop, worst of both modes | at least 45 | 58.24 | deg | ff_hot_1v62 | 58.24 | 75.666 | met on the schematic |
| phase margin of the second amplifier's common-mode loop, worst of both modes | at least 45 | 56.727 | deg | ff_hot_1v62 | 56.727 | 74.547 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml startup -j 4`

Exit status 0.

```
startup ss_cold_1v98: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0019183, i_settled=-0.0019159, supply_pct=100.13, cm1_release=0.013276, cm2_release=0.014933, cm_mv=14.933
startup ss_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018536, i_settled=-0.0018512, supply_pct=100.13, cm1_release=0.01856, cm2_release=0.017333, cm_mv=18.56
startup ff_cold_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018806, i_settled=-0.0018788, supply_pct=100.1, cm1_release=0.015935, cm2_release=0.017157, cm_mv=17.157
startup ff_hot_1v62: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018547, i_settled=-0.0018528, supply_pct=100.1, cm1_release=0.031287, cm2_release=0.029859, cm_mv=31.287
startup ss_low_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018886, i_settled=-0.0018868, supply_pct=100.1, cm1_release=0.028867, cm2_release=0.029906, cm_mv=29.905
startup ff_high_passives: t_release=2.3102e-05, t_ready=2.8102e-05, i_release=-0.0018908, i_settled=-0.0018881, supply_pct=100.14, cm1_release=0.034561, cm2_release=0.03263, cm_mv=34.56
row startup_bias, met on the schematic: 100.096 % (at least 95) at ss_low_passives; 6 values from 100.1 to 100.14
row startup_cm, met on the schematic: 34.5605 mV (at most 50) at ff_high_passives; 6 values from 14.933 to 34.56
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.startup/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at clamp release as a share of its settled value, after a supply ramp from 0 V | at least 95 | 100.1 | % | ss_low_passives | 100.1 | 100.14 | met on the schematic |
| worst output common-mode error of either amplifier at clamp release, after a supply ramp from 0 V | at most 50 | 34.56 | mV | ff_high_passives | 14.933 | 34.56 | met on the schematic |

## `signoff sim build/crossings/siklo_crossings.toml clampres -j 4`

Exit status 0.

```
clampres ss_cold_1v98: start_c1=1.283, left_c1p=0.018073, left_c1n=8.3012e-05, left_c2p=0.0002853, left_c2n=0.00028151, vc_max_mv=18.073
clampres ss_hot_1v62: start_c1=1.1504, left_c1p=0.030003, left_c1n=0.00045906, left_c2p=0.00073882, left_c2n=0.00073331, vc_max_mv=30.003
clampres ff_cold_1v62: start_c1=1.0739, left_c1p=0.019521, left_c1n=0.00024786, left_c2p=0.00043693, left_c2n=0.00043257, vc_max_mv=19.521
clampres ff_hot_1v62: start_c1=1.0837, left_c1p=0.022372, left_c1n=0.00033964, left_c2p=0.0005473, left_c2n=0.00053988, vc_max_mv=22.372
clampres ss_low_passives: start_c1=1.1096, left_c1p=0.024094, left_c1n=0.00041903, left_c2p=0.00066523, left_c2n=0.00066168, vc_max_mv=24.094
clampres ff_high_passives: start_c1=1.2709, left_c1p=0.016373, left_c1n=4.4891e-05, left_c2p=0.00022168, left_c2n=0.00021694, vc_max_mv=16.373
row clamp_residue, met on the schematic: 30.0034 mV (at most 100) at ss_hot_1v62; 6 values from 16.373 to 30.003
Not a sign-off. Schematic of bias, stage1, stage2; runs in build/signoff/siklo_crossings.sim.clampres/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest voltage left on C1 or C2 after the 2 us BIAS state, from charged capacitors with the DAC at full scale | at most 100 | 30.003 | mV | ss_hot_1v62 | 16.373 | 30.003 | met on the schematic |
