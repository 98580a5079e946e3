# P/N capacitance of the drawn stages

The two sides of each stage should load their nets alike. We compare the capacitance of each P/N net pair in the stage1 layout before the layout by block (commit 9f522d8), in the stage1 and stage2 layouts of the layout by block (commit f2cfdc6), and in those layouts with their channel reordered and covered (this tree). The figures are from Magic's extraction of the drawn layout, capacitance only. Each is the sum of the C elements between the net and VSS in the flat netlist that `signoff extract` writes. The total is the sum of every C element on the net, to VSS and to every other net. Each difference is P minus N over the mean of the two.

The top-plate nets are the three trim groups of each C1 or C2 bank. Bank P has its top plate on INP (BP in stage2) and its bottom plate on V1N (OUTN), so xc1p_top0 pairs with xc1n_top0.

`layout/capacitance.py` reads the netlist and prints both columns. It stops with a message on a missing file, a net with no C element to VSS, or a C line it cannot read.

## What changed

The new layout assembles blocks from `layout/array.tcl`, `ota.tcl` and `resistors.tcl`. The capacitor array is more compact. Its top-plate verticals run interleaved as 2P 2N 1P 1N 0P 0N. A VSS lid on met5 covers the virtual-ground channels. The CMFB bypass capacitors are flipped, with their bottom plates on the outputs. Stage2 had no layout before.

## Configurations

Each layout was extracted from `build/layout/*.gds` as built by `make layout`, with this scratch configuration.

```toml
name = "scratch_caps"
include = "signoff/stage1.limits.toml"

[library]
cells = ["stage1", "stage2"]
schematic = "circuits/{cell}.spice"
layout = "build/layout/{cell}.gds"
```

For the old stage1 we ran `layout/stage1.tcl` and `layout/paint.tcl` of commit 9f522d8 in a scratch folder. The second configuration is the same with `cells = ["stage1"]` and points at that GDS and at the schematics of 9f522d8, which hold the old `cmfb.spice`. Netgen reported a unique match for all three extractions.

## Stage1 before the layout by block

Capacitance to VSS only, as read at the time.

```
cd /tmp/work_caps/old && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /tmp/work_caps/old/stage1.tcl </dev/null
cd /work/main && signoff extract /tmp/work_caps/scratch_caps_old.toml stage1 --to /tmp/work_caps/old/extracted --out /tmp/work_caps/log_old
python3 layout/capacitance.py /tmp/work_caps/old/extracted/stage1.spice INP/INN V1P/V1N OA1P/OA1N xc1p_top0/xc1n_top0 xc1p_top1/xc1n_top1 xc1p_top2/xc1n_top2
```

| P | N | P (fF) | N (fF) | P−N (%) |
|---|---|---:|---:|---:|
| INP | INN | 458.71 | 504.03 | −9.41 |
| V1P | V1N | 678.17 | 675.08 | +0.46 |
| OA1P | OA1N | 56.18 | 49.35 | +12.95 |
| xc1p_top0 | xc1n_top0 | 151.20 | 153.90 | −1.77 |
| xc1p_top1 | xc1n_top1 | 152.90 | 168.14 | −9.49 |
| xc1p_top2 | xc1n_top2 | 262.69 | 314.58 | −17.98 |

## Stages of the layout by block, first channel order

The channel between the array and the op amp ran INP INN OA1P OA1N V1N V1P (BP BN OA2P OA2N OUTN OUTP in stage2), with no lid. INN stood beside OA1P (12.8 fF) while INP faced OA1N only through INN, so the totals of INP and INN differed by 1.6 %. Extracted at commit f2cfdc6 (`git worktree add` of that commit, then `make layout` there).

```
signoff extract scratch_caps.toml stage1 stage2 --to old
python3 layout/capacitance.py old/stage1.spice INP/INN V1P/V1N OA1P/OA1N xc1p_top0/xc1n_top0 xc1p_top1/xc1n_top1 xc1p_top2/xc1n_top2
python3 layout/capacitance.py old/stage2.spice BP/BN OUTP/OUTN OA2P/OA2N xc2p_top0/xc2n_top0 xc2p_top1/xc2n_top1 xc2p_top2/xc2n_top2
```

| P | N | P to VSS (fF) | N to VSS (fF) | P−N (%) | P total (fF) | N total (fF) | P−N (%) |
|---|---|---:|---:|---:|---:|---:|---:|
| INP | INN | 580.07 | 581.18 | −0.19 | 944.45 | 959.92 | −1.62 |
| V1P | V1N | 693.74 | 694.24 | −0.07 | 1380.46 | 1379.33 | +0.08 |
| OA1P | OA1N | 69.65 | 68.65 | +1.44 | 309.74 | 309.39 | +0.11 |
| BP | BN | 580.82 | 581.71 | −0.15 | 944.82 | 958.24 | −1.41 |
| OUTP | OUTN | 697.99 | 698.49 | −0.07 | 1390.53 | 1388.69 | +0.13 |
| OA2P | OA2N | 70.73 | 68.72 | +2.89 | 309.38 | 309.69 | −0.10 |

## Stages with the channel reordered and covered

The channel now runs OA1N INP INN OA1P V1N V1P (OA2N BP BN OA2P OUTN OUTP in stage2). Each virtual ground has the other one and one amplifier output beside it, and each output faces the virtual ground of the bank that it already drives (OA1N drives V1N, the bottom plate of C1P, whose top plate is INP). A VSS met5 lid covers the whole channel from the stage's VSS rail to its top edge, tied to the rail by via4. Extracted from this tree with the same commands.

| P | N | P to VSS (fF) | N to VSS (fF) | P−N (%) | P total (fF) | N total (fF) | P−N (%) |
|---|---|---:|---:|---:|---:|---:|---:|
| INP | INN | 584.45 | 590.21 | −0.98 | 957.56 | 968.83 | −1.17 |
| V1P | V1N | 700.62 | 701.14 | −0.07 | 1387.35 | 1386.27 | +0.08 |
| OA1P | OA1N | 89.32 | 80.40 | +10.52 | 319.96 | 316.69 | +1.03 |
| xc1p_top0 | xc1n_top0 | 156.99 | 154.95 | +1.31 | 196.03 | 194.50 | +0.78 |
| xc1p_top1 | xc1n_top1 | 168.37 | 168.63 | −0.15 | 235.64 | 236.29 | −0.28 |
| xc1p_top2 | xc1n_top2 | 303.46 | 300.23 | +1.07 | 439.13 | 437.21 | +0.44 |
| BP | BN | 585.32 | 589.55 | −0.72 | 956.16 | 965.65 | −0.99 |
| OUTP | OUTN | 705.43 | 706.12 | −0.10 | 1397.95 | 1396.34 | +0.12 |
| OA2P | OA2N | 90.31 | 81.40 | +10.38 | 319.92 | 316.38 | +1.11 |

The top-plate nets of stage2 read as those of stage1, since both place the same array block.

## Reading

In the old stage1 the sides differed by up to 18 % to VSS on the top plates of the largest trim group, 13 % at the amplifier outputs and 9 % at the virtual grounds. The layout by block brought every pair within 2.9 % to VSS, but left the virtual grounds 1.6 % apart in total, from the trunk order.

With the channel reordered, the couplings of the virtual grounds to the amplifier outputs are equal (INP to OA1N 13.1 fF, INN to OA1P 12.9 fF, read from the same netlist), and the totals differ by 1.17 % in stage1 and 0.99 % in stage2. What remains comes from two places. The bank's own wiring gives INN 4.4 fF more to V1P than INP has to V1N, as it did before (287.0 against 291.4 fF), which is 0.014 % of C1. The lid adds 4.4 fF to VSS on INP and 9.0 fF on INN, which was not broken down further. The amplifier outputs now differ by 10 % to VSS, because OA1N runs at the channel's edge under the lid, but by 1 % in total, on nets driven by the op amp.
