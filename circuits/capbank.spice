.subckt capbank VG OUT TRIM0 TRIM1 TRIM2 VDD VSS

* FIXED UNITS
XC1 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC2 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC3 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC4 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC5 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC6 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC7 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC8 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC9 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC10 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC11 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC12 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC13 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC14 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC15 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC16 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC17 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC18 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC19 VG OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05

* TRIM0 GROUP
XC20 top0 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC21 top0 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05

* TRIM1 GROUP
XC22 top1 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC23 top1 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC24 top1 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC25 top1 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05

* TRIM2 GROUP
XC26 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC27 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC28 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC29 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC30 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC31 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC32 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
XC33 top2 OUT sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05

* TRIM SWITCHES
* Native devices at 2.5 um of width per unit, so every group has the same Ron*C, about 3 ns at slow with VG at 1.0 V.
* L stays at 0.6 um because the 0.5 um bin has a low threshold and leaks tens of nA when off at fast.
XS0 VG TRIM0 top0 VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS1 VG TRIM1 top1 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 VG TRIM2 top2 VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TOP-PLATE TIES
* An off group is parked at OUT, which shorts its capacitors and keeps its top plate from floating.
XT0 top0 trim0_b OUT VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 top1 trim1_b OUT VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 top2 trim2_b OUT VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOCAL INVERTERS
XI0P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
