# Integration limits

Sweeps of the sign-off benches beyond their own conditions, by `make integration` (python3 benches/record.py integration): loop margins at fast against the load, whose resistance is differential and capacitance a side; burst at every corner with 9 and 11 uA into IREF; loops at every corner with 9 and 11 uA into IREF; tone at every corner with 9 and 11 uA into IREF. The loads go one step past the datasheet's limit of 5 pF a side, where the common-mode loop of OA2 is expected to miss. The function_typical row is the typical corner's, so at slow and fast it prints as missed where the amplitude follows RFB. The netlist is the sign-off configuration's: the drawn stage1, stage2 and bias as their extractions, with the sequencer's kit cells as schematics.

## `signoff sim signoff/siklo.toml loops --corner fast --at load_r=20k,10k,8k --at load_c=2p,3p,5p,8p -j 4`

Exit status 1.

```
loops fast load_c=2p load_r=20k: pm_oa1_filter_code0_deg=88.824, ugf_oa1_filter_code0_mhz=57.569, pm_oa2_filter_code0_deg=87.238, ugf_oa2_filter_code0_mhz=48.24, pm_oa1_filter_code7_deg=87.133, ugf_oa1_filter_code7_mhz=58.929, pm_oa2_filter_code7_deg=86.435, ugf_oa2_filter_code7_mhz=47.938, pm_cm1_filter_deg=57.03, ugf_cm1_filter_mhz=25.264, pm_cm2_filter_deg=55.664, ugf_cm2_filter_mhz=24.646, pm_oa1_clamp_code0_deg=82.379, ugf_oa1_clamp_code0_mhz=52.576, pm_oa2_clamp_code0_deg=87.801, ugf_oa2_clamp_code0_mhz=50.446, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.3, pm_oa2_clamp_code7_deg=87.649, ugf_oa2_clamp_code7_mhz=50.244, pm_cm1_clamp_deg=56.367, ugf_cm1_clamp_mhz=24.601, pm_cm2_clamp_deg=56.767, ugf_cm2_clamp_mhz=25.101, pm_oa1_deg=82.379, ugf_oa1_mhz=52.576, pm_oa2_deg=86.435, ugf_oa2_mhz=47.938, pm_cm1_deg=56.367, ugf_cm1_mhz=24.601 and 6 more
loops fast load_c=2p load_r=10k: pm_oa1_filter_code0_deg=88.823, ugf_oa1_filter_code0_mhz=57.569, pm_oa2_filter_code0_deg=88.013, ugf_oa2_filter_code0_mhz=46.936, pm_oa1_filter_code7_deg=87.133, ugf_oa1_filter_code7_mhz=58.93, pm_oa2_filter_code7_deg=87.19, ugf_oa2_filter_code7_mhz=46.66, pm_cm1_filter_deg=57.03, ugf_cm1_filter_mhz=25.264, pm_cm2_filter_deg=55.664, ugf_cm2_filter_mhz=24.646, pm_oa1_clamp_code0_deg=82.379, ugf_oa1_clamp_code0_mhz=52.576, pm_oa2_clamp_code0_deg=88.419, ugf_oa2_clamp_code0_mhz=49.16, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.3, pm_oa2_clamp_code7_deg=88.27, ugf_oa2_clamp_code7_mhz=48.971, pm_cm1_clamp_deg=56.367, ugf_cm1_clamp_mhz=24.601, pm_cm2_clamp_deg=56.767, ugf_cm2_clamp_mhz=25.101, pm_oa1_deg=82.379, ugf_oa1_mhz=52.576, pm_oa2_deg=87.19, ugf_oa2_mhz=46.66, pm_cm1_deg=56.367, ugf_cm1_mhz=24.601 and 6 more
loops fast load_c=2p load_r=8k: pm_oa1_filter_code0_deg=88.823, ugf_oa1_filter_code0_mhz=57.569, pm_oa2_filter_code0_deg=88.379, ugf_oa2_filter_code0_mhz=46.312, pm_oa1_filter_code7_deg=87.133, ugf_oa1_filter_code7_mhz=58.93, pm_oa2_filter_code7_deg=87.546, ugf_oa2_filter_code7_mhz=46.04, pm_cm1_filter_deg=57.03, ugf_cm1_filter_mhz=25.264, pm_cm2_filter_deg=55.664, ugf_cm2_filter_mhz=24.646, pm_oa1_clamp_code0_deg=82.38, ugf_oa1_clamp_code0_mhz=52.576, pm_oa2_clamp_code0_deg=88.709, ugf_oa2_clamp_code0_mhz=48.526, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.3, pm_oa2_clamp_code7_deg=88.562, ugf_oa2_clamp_code7_mhz=48.338, pm_cm1_clamp_deg=56.367, ugf_cm1_clamp_mhz=24.601, pm_cm2_clamp_deg=56.767, ugf_cm2_clamp_mhz=25.101, pm_oa1_deg=82.38, ugf_oa1_mhz=52.576, pm_oa2_deg=87.546, ugf_oa2_mhz=46.04, pm_cm1_deg=56.367, ugf_cm1_mhz=24.601 and 6 more
loops fast load_c=3p load_r=20k: pm_oa1_filter_code0_deg=88.825, ugf_oa1_filter_code0_mhz=57.571, pm_oa2_filter_code0_deg=83.449, ugf_oa2_filter_code0_mhz=46.658, pm_oa1_filter_code7_deg=87.134, ugf_oa1_filter_code7_mhz=58.93, pm_oa2_filter_code7_deg=82.64, ugf_oa2_filter_code7_mhz=46.389, pm_cm1_filter_deg=57.002, ugf_cm1_filter_mhz=25.281, pm_cm2_filter_deg=53.33, ugf_cm2_filter_mhz=24.497, pm_oa1_clamp_code0_deg=82.38, ugf_oa1_clamp_code0_mhz=52.575, pm_oa2_clamp_code0_deg=84.012, ugf_oa2_clamp_code0_mhz=48.893, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.299, pm_oa2_clamp_code7_deg=83.881, ugf_oa2_clamp_code7_mhz=48.702, pm_cm1_clamp_deg=56.342, ugf_cm1_clamp_mhz=24.615, pm_cm2_clamp_deg=54.558, ugf_cm2_clamp_mhz=24.977, pm_oa1_deg=82.38, ugf_oa1_mhz=52.575, pm_oa2_deg=82.64, ugf_oa2_mhz=46.389, pm_cm1_deg=56.342, ugf_cm1_mhz=24.615 and 6 more
loops fast load_c=3p load_r=10k: pm_oa1_filter_code0_deg=88.825, ugf_oa1_filter_code0_mhz=57.572, pm_oa2_filter_code0_deg=84.33, ugf_oa2_filter_code0_mhz=45.524, pm_oa1_filter_code7_deg=87.134, ugf_oa1_filter_code7_mhz=58.93, pm_oa2_filter_code7_deg=83.5, ugf_oa2_filter_code7_mhz=45.262, pm_cm1_filter_deg=57.002, ugf_cm1_filter_mhz=25.281, pm_cm2_filter_deg=53.33, ugf_cm2_filter_mhz=24.497, pm_oa1_clamp_code0_deg=82.381, ugf_oa1_clamp_code0_mhz=52.575, pm_oa2_clamp_code0_deg=84.738, ugf_oa2_clamp_code0_mhz=47.737, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.299, pm_oa2_clamp_code7_deg=84.61, ugf_oa2_clamp_code7_mhz=47.549, pm_cm1_clamp_deg=56.342, ugf_cm1_clamp_mhz=24.615, pm_cm2_clamp_deg=54.558, ugf_cm2_clamp_mhz=24.977, pm_oa1_deg=82.381, ugf_oa1_mhz=52.575, pm_oa2_deg=83.5, ugf_oa2_mhz=45.262, pm_cm1_deg=56.342, ugf_cm1_mhz=24.615 and 6 more
loops fast load_c=3p load_r=8k: pm_oa1_filter_code0_deg=88.824, ugf_oa1_filter_code0_mhz=57.572, pm_oa2_filter_code0_deg=84.747, ugf_oa2_filter_code0_mhz=44.959, pm_oa1_filter_code7_deg=87.134, ugf_oa1_filter_code7_mhz=58.93, pm_oa2_filter_code7_deg=83.909, ugf_oa2_filter_code7_mhz=44.707, pm_cm1_filter_deg=57.002, ugf_cm1_filter_mhz=25.281, pm_cm2_filter_deg=53.33, ugf_cm2_filter_mhz=24.497, pm_oa1_clamp_code0_deg=82.381, ugf_oa1_clamp_code0_mhz=52.575, pm_oa2_clamp_code0_deg=85.083, ugf_oa2_clamp_code0_mhz=47.18, pm_oa1_clamp_code7_deg=82.73, ugf_oa1_clamp_code7_mhz=53.299, pm_oa2_clamp_code7_deg=84.956, ugf_oa2_clamp_code7_mhz=47.005, pm_cm1_clamp_deg=56.342, ugf_cm1_clamp_mhz=24.615, pm_cm2_clamp_deg=54.558, ugf_cm2_clamp_mhz=24.977, pm_oa1_deg=82.381, ugf_oa1_mhz=52.575, pm_oa2_deg=83.909, ugf_oa2_mhz=44.707, pm_cm1_deg=56.342, ugf_cm1_mhz=24.615 and 6 more
loops fast load_c=5p load_r=20k: pm_oa1_filter_code0_deg=88.827, ugf_oa1_filter_code0_mhz=57.577, pm_oa2_filter_code0_deg=77.072, ugf_oa2_filter_code0_mhz=43.655, pm_oa1_filter_code7_deg=87.136, ugf_oa1_filter_code7_mhz=58.932, pm_oa2_filter_code7_deg=76.234, ugf_oa2_filter_code7_mhz=43.431, pm_cm1_filter_deg=56.927, ugf_cm1_filter_mhz=25.318, pm_cm2_filter_deg=49.003, ugf_cm2_filter_mhz=24.11, pm_oa1_clamp_code0_deg=82.383, ugf_oa1_clamp_code0_mhz=52.573, pm_oa2_clamp_code0_deg=77.552, ugf_oa2_clamp_code0_mhz=45.867, pm_oa1_clamp_code7_deg=82.732, ugf_oa1_clamp_code7_mhz=53.298, pm_oa2_clamp_code7_deg=77.455, ugf_oa2_clamp_code7_mhz=45.696, pm_cm1_clamp_deg=56.277, ugf_cm1_clamp_mhz=24.645, pm_cm2_clamp_deg=50.439, ugf_cm2_clamp_mhz=24.644, pm_oa1_deg=82.383, ugf_oa1_mhz=52.573, pm_oa2_deg=76.234, ugf_oa2_mhz=43.431, pm_cm1_deg=56.277, ugf_cm1_mhz=24.645 and 6 more
loops fast load_c=5p load_r=10k: pm_oa1_filter_code0_deg=88.826, ugf_oa1_filter_code0_mhz=57.578, pm_oa2_filter_code0_deg=78.064, ugf_oa2_filter_code0_mhz=42.781, pm_oa1_filter_code7_deg=87.136, ugf_oa1_filter_code7_mhz=58.932, pm_oa2_filter_code7_deg=77.207, ugf_oa2_filter_code7_mhz=42.562, pm_cm1_filter_deg=56.927, ugf_cm1_filter_mhz=25.318, pm_cm2_filter_deg=49.003, ugf_cm2_filter_mhz=24.11, pm_oa1_clamp_code0_deg=82.383, ugf_oa1_clamp_code0_mhz=52.574, pm_oa2_clamp_code0_deg=78.398, ugf_oa2_clamp_code0_mhz=44.973, pm_oa1_clamp_code7_deg=82.732, ugf_oa1_clamp_code7_mhz=53.299, pm_oa2_clamp_code7_deg=78.302, ugf_oa2_clamp_code7_mhz=44.806, pm_cm1_clamp_deg=56.277, ugf_cm1_clamp_mhz=24.645, pm_cm2_clamp_deg=50.439, ugf_cm2_clamp_mhz=24.644, pm_oa1_deg=82.383, ugf_oa1_mhz=52.574, pm_oa2_deg=77.207, ugf_oa2_mhz=42.562, pm_cm1_deg=56.277, ugf_cm1_mhz=24.645 and 6 more
loops fast load_c=5p load_r=8k: pm_oa1_filter_code0_deg=88.826, ugf_oa1_filter_code0_mhz=57.578, pm_oa2_filter_code0_deg=78.541, ugf_oa2_filter_code0_mhz=42.342, pm_oa1_filter_code7_deg=87.135, ugf_oa1_filter_code7_mhz=58.932, pm_oa2_filter_code7_deg=77.679, ugf_oa2_filter_code7_mhz=42.136, pm_cm1_filter_deg=56.927, ugf_cm1_filter_mhz=25.318, pm_cm2_filter_deg=49.003, ugf_cm2_filter_mhz=24.11, pm_oa1_clamp_code0_deg=82.384, ugf_oa1_clamp_code0_mhz=52.574, pm_oa2_clamp_code0_deg=78.809, ugf_oa2_clamp_code0_mhz=44.541, pm_oa1_clamp_code7_deg=82.732, ugf_oa1_clamp_code7_mhz=53.299, pm_oa2_clamp_code7_deg=78.715, ugf_oa2_clamp_code7_mhz=44.383, pm_cm1_clamp_deg=56.277, ugf_cm1_clamp_mhz=24.645, pm_cm2_clamp_deg=50.439, ugf_cm2_clamp_mhz=24.644, pm_oa1_deg=82.384, ugf_oa1_mhz=52.574, pm_oa2_deg=77.679, ugf_oa2_mhz=42.136, pm_cm1_deg=56.277, ugf_cm1_mhz=24.645 and 6 more
loops fast load_c=8p load_r=20k: pm_oa1_filter_code0_deg=88.826, ugf_oa1_filter_code0_mhz=57.588, pm_oa2_filter_code0_deg=69.75, ugf_oa2_filter_code0_mhz=39.784, pm_oa1_filter_code7_deg=87.137, ugf_oa1_filter_code7_mhz=58.936, pm_oa2_filter_code7_deg=68.85, ugf_oa2_filter_code7_mhz=39.62, pm_cm1_filter_deg=56.754, ugf_cm1_filter_mhz=25.381, pm_cm2_filter_deg=43.459, ugf_cm2_filter_mhz=23.388, pm_oa1_clamp_code0_deg=82.388, ugf_oa1_clamp_code0_mhz=52.572, pm_oa2_clamp_code0_deg=70.012, ugf_oa2_clamp_code0_mhz=41.923, pm_oa1_clamp_code7_deg=82.734, ugf_oa1_clamp_code7_mhz=53.298, pm_oa2_clamp_code7_deg=69.95, ugf_oa2_clamp_code7_mhz=41.785, pm_cm1_clamp_deg=56.138, ugf_cm1_clamp_mhz=24.697, pm_cm2_clamp_deg=45.02, ugf_cm2_clamp_mhz=23.993, pm_oa1_deg=82.388, ugf_oa1_mhz=52.572, pm_oa2_deg=68.85, ugf_oa2_mhz=39.62, pm_cm1_deg=56.138, ugf_cm1_mhz=24.697 and 6 more
loops fast load_c=8p load_r=10k: pm_oa1_filter_code0_deg=88.825, ugf_oa1_filter_code0_mhz=57.588, pm_oa2_filter_code0_deg=70.809, ugf_oa2_filter_code0_mhz=39.182, pm_oa1_filter_code7_deg=87.137, ugf_oa1_filter_code7_mhz=58.936, pm_oa2_filter_code7_deg=69.891, ugf_oa2_filter_code7_mhz=39.021, pm_cm1_filter_deg=56.754, ugf_cm1_filter_mhz=25.381, pm_cm2_filter_deg=43.459, ugf_cm2_filter_mhz=23.388, pm_oa1_clamp_code0_deg=82.388, ugf_oa1_clamp_code0_mhz=52.572, pm_oa2_clamp_code0_deg=70.934, ugf_oa2_clamp_code0_mhz=41.307, pm_oa1_clamp_code7_deg=82.734, ugf_oa1_clamp_code7_mhz=53.298, pm_oa2_clamp_code7_deg=70.87, ugf_oa2_clamp_code7_mhz=41.17, pm_cm1_clamp_deg=56.138, ugf_cm1_clamp_mhz=24.697, pm_cm2_clamp_deg=45.02, ugf_cm2_clamp_mhz=23.993, pm_oa1_deg=82.388, ugf_oa1_mhz=52.572, pm_oa2_deg=69.891, ugf_oa2_mhz=39.021, pm_cm1_deg=56.138, ugf_cm1_mhz=24.697 and 6 more
loops fast load_c=8p load_r=8k: pm_oa1_filter_code0_deg=88.825, ugf_oa1_filter_code0_mhz=57.588, pm_oa2_filter_code0_deg=71.323, ugf_oa2_filter_code0_mhz=38.878, pm_oa1_filter_code7_deg=87.136, ugf_oa1_filter_code7_mhz=58.936, pm_oa2_filter_code7_deg=70.396, ugf_oa2_filter_code7_mhz=38.719, pm_cm1_filter_deg=56.754, ugf_cm1_filter_mhz=25.381, pm_cm2_filter_deg=43.459, ugf_cm2_filter_mhz=23.388, pm_oa1_clamp_code0_deg=82.388, ugf_oa1_clamp_code0_mhz=52.573, pm_oa2_clamp_code0_deg=71.381, ugf_oa2_clamp_code0_mhz=40.997, pm_oa1_clamp_code7_deg=82.734, ugf_oa1_clamp_code7_mhz=53.298, pm_oa2_clamp_code7_deg=71.316, ugf_oa2_clamp_code7_mhz=40.86, pm_cm1_clamp_deg=56.138, ugf_cm1_clamp_mhz=24.697, pm_cm2_clamp_deg=45.02, ugf_cm2_clamp_mhz=23.993, pm_oa1_deg=82.388, ugf_oa1_mhz=52.573, pm_oa2_deg=70.396, ugf_oa2_mhz=38.719, pm_cm1_deg=56.138, ugf_cm1_mhz=24.697 and 6 more
row stability_oa1, met: 82.37912 deg (at least 60) at fast load_c=2p load_r=20k; 12 values from 82.379 to 82.388
row stability_oa2, met: 68.85045 deg (at least 60) at fast load_c=8p load_r=20k; 12 values from 68.85 to 87.546
row stability_cm1, met: 56.13799 deg (at least 45) at fast load_c=8p load_r=20k; 12 values from 56.138 to 56.367
row stability_cm2, missed: 43.4593 deg (at least 45) at fast load_c=8p load_r=10k; 12 values from 43.459 to 55.664, 3 outside
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.loops/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 82.379 | deg | fast load_c=2p load_r=20k | 82.379 | 82.388 | met |
| phase margin of the second amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 68.85 | deg | fast load_c=8p load_r=20k | 68.85 | 87.546 | met |
| phase margin of the first amplifier's common-mode loop, worst of both modes | at least 45 | 56.138 | deg | fast load_c=8p load_r=20k | 56.138 | 56.367 | met |
| phase margin of the second amplifier's common-mode loop, worst of both modes | at least 45 | 43.459 | deg | fast load_c=8p load_r=10k | 43.459 | 55.664 | missed |

## `signoff sim signoff/siklo.toml burst --corner tt,slow,fast --at iref=9u,11u -j 4`

Exit status 1.

```
burst tt iref=9u: t_ready=5.0392e-06, ready_us=3.5392, vmax=0.50009, vmin=-0.50009, vout_vppd=1.0002
burst tt iref=11u: t_ready=5.0392e-06, ready_us=3.5392, vmax=0.49984, vmin=-0.49984, vout_vppd=0.99968
burst slow iref=9u: t_ready=5.0393e-06, ready_us=3.5393, vmax=0.55106, vmin=-0.55106, vout_vppd=1.1021
burst slow iref=11u: t_ready=5.0393e-06, ready_us=3.5393, vmax=0.55077, vmin=-0.55077, vout_vppd=1.1016
burst fast iref=9u: t_ready=5.0391e-06, ready_us=3.5391, vmax=0.44206, vmin=-0.44207, vout_vppd=0.88413
burst fast iref=11u: t_ready=5.0391e-06, ready_us=3.5391, vmax=0.44188, vmin=-0.44188, vout_vppd=0.88377
row function_typical, missed on the schematic: 0.883767 Vppd (at least 0.95, at most 1.05) at fast iref=11u; 6 values from 0.88377 to 1.1021, 4 outside
row function, met on the schematic: 0.883767 Vppd (at least 0.8, at most 1.2) at fast iref=11u; 6 values from 0.88377 to 1.1021
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/signoff/siklo.sim.burst/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro with its sequencer: after READY, a full-scale 200 kHz DAC tone gives 1 Vppd | at least 0.95, at most 1.05 | 0.88377 | Vppd | fast iref=11u | 0.88377 | 1.1021 | missed on the schematic |
| whole macro with its sequencer at every corner; the band holds the kit's resistor corners | at least 0.8, at most 1.2 | 0.88377 | Vppd | fast iref=11u | 0.88377 | 1.1021 | met on the schematic |

## `signoff sim signoff/siklo.toml loops --corner tt,slow,fast --at iref=9u,11u -j 4`

Exit status 0.

```
loops tt iref=9u: pm_oa1_filter_code0_deg=95.157, ugf_oa1_filter_code0_mhz=60.899, pm_oa2_filter_code0_deg=93.309, ugf_oa2_filter_code0_mhz=48.319, pm_oa1_filter_code7_deg=93.606, ugf_oa1_filter_code7_mhz=62.405, pm_oa2_filter_code7_deg=92.648, ugf_oa2_filter_code7_mhz=47.977, pm_cm1_filter_deg=70.395, ugf_cm1_filter_mhz=21.107, pm_cm2_filter_deg=68.972, ugf_cm2_filter_mhz=20.53, pm_oa1_clamp_code0_deg=89.907, ugf_oa1_clamp_code0_mhz=52.766, pm_oa2_clamp_code0_deg=94.956, ugf_oa2_clamp_code0_mhz=50.994, pm_oa1_clamp_code7_deg=89.777, ugf_oa1_clamp_code7_mhz=53.966, pm_oa2_clamp_code7_deg=94.72, ugf_oa2_clamp_code7_mhz=50.842, pm_cm1_clamp_deg=69.597, ugf_cm1_clamp_mhz=20.517, pm_cm2_clamp_deg=70.248, ugf_cm2_clamp_mhz=20.942, pm_oa1_deg=89.777, ugf_oa1_mhz=53.966, pm_oa2_deg=92.648, ugf_oa2_mhz=47.977, pm_cm1_deg=69.597, ugf_cm1_mhz=20.517 and 6 more
loops tt iref=11u: pm_oa1_filter_code0_deg=96.122, ugf_oa1_filter_code0_mhz=82.036, pm_oa2_filter_code0_deg=96.561, ugf_oa2_filter_code0_mhz=62.379, pm_oa1_filter_code7_deg=94.387, ugf_oa1_filter_code7_mhz=83.892, pm_oa2_filter_code7_deg=96.055, ugf_oa2_filter_code7_mhz=61.833, pm_cm1_filter_deg=71.179, ugf_cm1_filter_mhz=25.05, pm_cm2_filter_deg=69.935, ugf_cm2_filter_mhz=24.526, pm_oa1_clamp_code0_deg=93.384, ugf_oa1_clamp_code0_mhz=68.922, pm_oa2_clamp_code0_deg=97.703, ugf_oa2_clamp_code0_mhz=65.662, pm_oa1_clamp_code7_deg=92.76, ugf_oa1_clamp_code7_mhz=70.752, pm_oa2_clamp_code7_deg=97.468, ugf_oa2_clamp_code7_mhz=65.376, pm_cm1_clamp_deg=70.521, ugf_cm1_clamp_mhz=24.496, pm_cm2_clamp_deg=70.945, ugf_cm2_clamp_mhz=24.882, pm_oa1_deg=92.76, ugf_oa1_mhz=70.752, pm_oa2_deg=96.055, ugf_oa2_mhz=61.833, pm_cm1_deg=70.521, ugf_cm1_mhz=24.496 and 6 more
loops slow iref=9u: pm_oa1_filter_code0_deg=99.661, ugf_oa1_filter_code0_mhz=88.916, pm_oa2_filter_code0_deg=101.56, ugf_oa2_filter_code0_mhz=62.927, pm_oa1_filter_code7_deg=97.844, ugf_oa1_filter_code7_mhz=91.004, pm_oa2_filter_code7_deg=101.16, ugf_oa2_filter_code7_mhz=62.316, pm_cm1_filter_deg=85.429, ugf_cm1_filter_mhz=16.865, pm_cm2_filter_deg=84.196, ugf_cm2_filter_mhz=16.301, pm_oa1_clamp_code0_deg=99.094, ugf_oa1_clamp_code0_mhz=70.09, pm_oa2_clamp_code0_deg=103.4, ugf_oa2_clamp_code0_mhz=68.686, pm_oa1_clamp_code7_deg=98.014, ugf_oa1_clamp_code7_mhz=71.972, pm_oa2_clamp_code7_deg=103.17, ugf_oa2_clamp_code7_mhz=68.284, pm_cm1_clamp_deg=84.729, ugf_cm1_clamp_mhz=16.317, pm_cm2_clamp_deg=85.427, ugf_cm2_clamp_mhz=16.565, pm_oa1_deg=97.844, ugf_oa1_mhz=91.004, pm_oa2_deg=101.16, ugf_oa2_mhz=62.316, pm_cm1_deg=84.729, ugf_cm1_mhz=16.317 and 6 more
loops slow iref=11u: pm_oa1_filter_code0_deg=91.015, ugf_oa1_filter_code0_mhz=135.42, pm_oa2_filter_code0_deg=101.15, ugf_oa2_filter_code0_mhz=91.985, pm_oa1_filter_code7_deg=89.395, ugf_oa1_filter_code7_mhz=136.54, pm_oa2_filter_code7_deg=101.05, ugf_oa2_filter_code7_mhz=90.795, pm_cm1_filter_deg=87.933, ugf_cm1_filter_mhz=19.504, pm_cm2_filter_deg=86.914, ugf_cm2_filter_mhz=18.941, pm_oa1_clamp_code0_deg=96.72, ugf_oa1_clamp_code0_mhz=105.21, pm_oa2_clamp_code0_deg=101.13, ugf_oa2_clamp_code0_mhz=101.24, pm_oa1_clamp_code7_deg=95.255, ugf_oa1_clamp_code7_mhz=106.96, pm_oa2_clamp_code7_deg=101.08, ugf_oa2_clamp_code7_mhz=100.27, pm_cm1_clamp_deg=87.397, ugf_cm1_clamp_mhz=18.945, pm_cm2_clamp_deg=87.867, ugf_cm2_clamp_mhz=19.163, pm_oa1_deg=89.395, ugf_oa1_mhz=136.54, pm_oa2_deg=101.05, ugf_oa2_mhz=90.795, pm_cm1_deg=87.397, ugf_cm1_mhz=18.945 and 6 more
loops fast iref=9u: pm_oa1_filter_code0_deg=87.527, ugf_oa1_filter_code0_mhz=51.438, pm_oa2_filter_code0_deg=85.61, ugf_oa2_filter_code0_mhz=43.362, pm_oa1_filter_code7_deg=85.834, ugf_oa1_filter_code7_mhz=52.652, pm_oa2_filter_code7_deg=84.723, ugf_oa2_filter_code7_mhz=43.127, pm_cm1_filter_deg=56.8, ugf_cm1_filter_mhz=23.393, pm_cm2_filter_deg=55.327, ugf_cm2_filter_mhz=22.72, pm_oa1_clamp_code0_deg=80.411, ugf_oa1_clamp_code0_mhz=47.261, pm_oa2_clamp_code0_deg=86.302, ugf_oa2_clamp_code0_mhz=45.583, pm_oa1_clamp_code7_deg=80.867, ugf_oa1_clamp_code7_mhz=47.784, pm_oa2_clamp_code7_deg=86.153, ugf_oa2_clamp_code7_mhz=45.406, pm_cm1_clamp_deg=56.054, ugf_cm1_clamp_mhz=22.688, pm_cm2_clamp_deg=56.591, ugf_cm2_clamp_mhz=23.235, pm_oa1_deg=80.411, ugf_oa1_mhz=47.261, pm_oa2_deg=84.723, ugf_oa2_mhz=43.127, pm_cm1_deg=56.054, ugf_cm1_mhz=22.688 and 6 more
loops fast iref=11u: pm_oa1_filter_code0_deg=89.939, ugf_oa1_filter_code0_mhz=63.953, pm_oa2_filter_code0_deg=88.709, ugf_oa2_filter_code0_mhz=53.172, pm_oa1_filter_code7_deg=88.232, ugf_oa1_filter_code7_mhz=65.474, pm_oa2_filter_code7_deg=87.976, ugf_oa2_filter_code7_mhz=52.818, pm_cm1_filter_deg=57.336, ugf_cm1_filter_mhz=27.065, pm_cm2_filter_deg=56.012, ugf_cm2_filter_mhz=26.479, pm_oa1_clamp_code0_deg=84.131, ugf_oa1_clamp_code0_mhz=58.012, pm_oa2_clamp_code0_deg=89.154, ugf_oa2_clamp_code0_mhz=55.433, pm_oa1_clamp_code7_deg=84.354, ugf_oa1_clamp_code7_mhz=58.986, pm_oa2_clamp_code7_deg=88.998, ugf_oa2_clamp_code7_mhz=55.207, pm_cm1_clamp_deg=56.699, ugf_cm1_clamp_mhz=26.421, pm_cm2_clamp_deg=57.021, ugf_cm2_clamp_mhz=26.895, pm_oa1_deg=84.131, ugf_oa1_mhz=58.012, pm_oa2_deg=87.976, ugf_oa2_mhz=52.818, pm_cm1_deg=56.699, ugf_cm1_mhz=26.421 and 6 more
row stability_oa1, met: 80.41144 deg (at least 60) at fast iref=9u; 6 values from 80.411 to 97.844
row stability_oa2, met: 84.72292 deg (at least 60) at fast iref=9u; 6 values from 84.723 to 101.16
row stability_cm1, met: 56.05358 deg (at least 45) at fast iref=9u; 6 values from 56.054 to 87.397
row stability_cm2, met: 55.32719 deg (at least 45) at fast iref=9u; 6 values from 55.327 to 86.914
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.loops/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the first amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 80.411 | deg | fast iref=9u | 80.411 | 97.844 | met |
| phase margin of the second amplifier's differential loop, worst of filter and clamp modes and of trim codes 0 and 7 | at least 60 | 84.723 | deg | fast iref=9u | 84.723 | 101.16 | met |
| phase margin of the first amplifier's common-mode loop, worst of both modes | at least 45 | 56.054 | deg | fast iref=9u | 56.054 | 87.397 | met |
| phase margin of the second amplifier's common-mode loop, worst of both modes | at least 45 | 55.327 | deg | fast iref=9u | 55.327 | 86.914 | met |

## `signoff sim signoff/siklo.toml tone --corner tt,slow,fast --at iref=9u,11u -j 4`

Exit status 0.

```
tone tt iref=9u: drive_ua=100.16, rt_ohm=4992.2, isupply=-0.0016957, vsupply=1.8, power_mw=3.0522, thd_dbc=-88.393, hd2_dbc=-151.78, hd3_dbc=-88.615, vppd=1.0006, periods=2
tone tt iref=11u: drive_ua=100.16, rt_ohm=4992.2, isupply=-0.0020588, vsupply=1.8, power_mw=3.7058, thd_dbc=-96.199, hd2_dbc=-158.08, hd3_dbc=-96.267, vppd=1.0005, periods=2
tone slow iref=9u: drive_ua=90.834, rt_ohm=5504.6, isupply=-0.0016848, vsupply=1.62, power_mw=2.7294, thd_dbc=-90.195, hd2_dbc=-154.02, hd3_dbc=-90.338, vppd=1.0006, periods=2
tone slow iref=11u: drive_ua=90.834, rt_ohm=5504.6, isupply=-0.0020548, vsupply=1.62, power_mw=3.3288, thd_dbc=-97.348, hd2_dbc=-157.71, hd3_dbc=-97.398, vppd=1.0005, periods=2
tone fast iref=9u: drive_ua=113.3, rt_ohm=4413.1, isupply=-0.0017169, vsupply=1.98, power_mw=3.3994, thd_dbc=-85.14, hd2_dbc=-149.42, hd3_dbc=-85.598, vppd=1.0005, periods=2
tone fast iref=11u: drive_ua=113.3, rt_ohm=4413.2, isupply=-0.0020829, vsupply=1.98, power_mw=4.1241, thd_dbc=-94.13, hd2_dbc=-155.84, hd3_dbc=-94.249, vppd=1.0004, periods=2
row thd, met: -85.13969 dBc (at most -60) at fast iref=9u; 6 values from -97.348 to -85.14
row thd_stretch, met: -85.13969 dBc (at most -66) at fast iref=9u; 6 values from -97.348 to -85.14
row power, met: 4.12414 mW (at most 5) at fast iref=11u; 6 values from 2.7294 to 4.1241
Not a sign-off. Configured netlists; runs in build/signoff/siklo.sim.tone/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz tone, 1 Vppd output | at most -60 | -85.14 | dBc | fast iref=9u | -97.348 | -85.14 | met |
| thd_stretch | at most -66 | -85.14 | dBc | fast iref=9u | -97.348 | -85.14 | met (stretch) |
| active power with a full-scale tone | at most 5 | 4.1241 | mW | fast iref=11u | 2.7294 | 4.1241 | met |
