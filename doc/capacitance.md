# P/N capacitance of the drawn stages

The two sides of each stage should load their nets alike. We compare the capacitance to VSS of each P/N net pair in the stage1 layout before the layout by block (commit 9f522d8) and in the stage1 and stage2 layouts after it. The figures are from Magic's extraction of the drawn layout, capacitance only. Each is the sum of the C elements between the net and VSS in the flat netlist that `signoff extract` writes. The difference is P minus N over the mean of the two.

The top-plate nets are the three trim groups of each C1 or C2 bank. Bank P has its top plate on INP (BP in stage2) and its bottom plate on V1N (OUTN), so xc1p_top0 pairs with xc1n_top0.

`layout/capacitance.py` reads the netlist and prints the table. It stops with a message on a missing file, a net with no C element to VSS, or a C line it cannot read.

## What changed

The new layout assembles blocks from `layout/array.tcl`, `ota.tcl` and `resistors.tcl`. The capacitor array is more compact. Its top-plate verticals run interleaved as 2P 2N 1P 1N 0P 0N. A VSS lid on met5 covers the virtual-ground channels. The CMFB bypass capacitors are flipped, with their bottom plates on the outputs. Stage2 had no layout before.

## Configurations

The new layouts were extracted from `build/layout/*.gds` as built by `make layout` at commit e362bde, with this scratch configuration.

```toml
name = "scratch_caps"
include = "signoff/stage1.limits.toml"

[library]
cells = ["stage1", "stage2"]
schematic = "circuits/{cell}.spice"
layout = "build/layout/{cell}.gds"
```

For the old stage1 we ran `layout/stage1.tcl` and `layout/paint.tcl` of commit 9f522d8 in a scratch folder. The second configuration is the same with `cells = ["stage1"]` and points at that GDS and at the schematics of 9f522d8, which hold the old `cmfb.spice`. Netgen reported a unique match for all three extractions.

## Old stage1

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

## New stage1

```
cd /work/main && signoff extract /tmp/work_caps/scratch_caps.toml stage1 stage2 --to /tmp/work_caps/new --out /tmp/work_caps/log_new
python3 layout/capacitance.py /tmp/work_caps/new/stage1.spice INP/INN V1P/V1N OA1P/OA1N xc1p_top0/xc1n_top0 xc1p_top1/xc1n_top1 xc1p_top2/xc1n_top2
```

| P | N | P (fF) | N (fF) | P−N (%) |
|---|---|---:|---:|---:|
| INP | INN | 580.07 | 581.18 | −0.19 |
| V1P | V1N | 693.74 | 694.24 | −0.07 |
| OA1P | OA1N | 69.65 | 68.65 | +1.44 |
| xc1p_top0 | xc1n_top0 | 156.99 | 154.95 | +1.31 |
| xc1p_top1 | xc1n_top1 | 168.37 | 168.63 | −0.15 |
| xc1p_top2 | xc1n_top2 | 303.46 | 300.23 | +1.07 |

## New stage2

```
cd /work/main && signoff extract /tmp/work_caps/scratch_caps.toml stage1 stage2 --to /tmp/work_caps/new --out /tmp/work_caps/log_new
python3 layout/capacitance.py /tmp/work_caps/new/stage2.spice BP/BN OUTP/OUTN OA2P/OA2N xc2p_top0/xc2n_top0 xc2p_top1/xc2n_top1 xc2p_top2/xc2n_top2
```

| P | N | P (fF) | N (fF) | P−N (%) |
|---|---|---:|---:|---:|
| BP | BN | 580.82 | 581.71 | −0.15 |
| OUTP | OUTN | 697.99 | 698.49 | −0.07 |
| OA2P | OA2N | 70.70 | 68.72 | +2.85 |
| xc2p_top0 | xc2n_top0 | 156.99 | 154.95 | +1.31 |
| xc2p_top1 | xc2n_top1 | 168.37 | 168.63 | −0.15 |
| xc2p_top2 | xc2n_top2 | 303.46 | 300.23 | +1.07 |

## Reading

In the old stage1 the sides differed by up to 18% on the top plates of the largest trim group, 13% at the amplifier outputs and 9% at the virtual grounds. In the new stage1 no pair differs by more than 1.5%, and in stage2 by no more than 2.9%, at OA2P/OA2N. The virtual-ground and amplifier-output nets carry more capacitance to VSS than before on both sides. The top-plate nets read the same in both new stages, which place the same array block.
