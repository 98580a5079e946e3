.subckt bias VDD VSS IREF BIAS_ON VCM IB_OA1 IB_CM1 IB_OA2 IB_CM2

* LOCAL INVERTER
XINVP on_b BIAS_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN on_b BIAS_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* The cascode sits inside the diode loop, so the reference device sees the same drain voltage as every output.
* Mirror devices are 8/2 for matching and about 0.14 V of overdrive, cascodes 8/1.
XMC0 IREF vbc r0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM0 r0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
* Half-width copy without a cascode, so VBC comes up from IREF alone and no loop needs a start-up path.
XMX px IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 px px VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vbc px VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Long diode sets VBC one overdrive above a cascode gate, leaving 0.22 to 0.28 V across each mirror device.
XMB vbc vbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SINKS
* Exact copies of the reference pair. Each output stays within 0.4 % of its value at 1.1 V down to 0.35 V.
XM1 s1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 IB_OA1 vbc s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 s2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 IB_CM1 vbc s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 s3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 IB_OA2 vbc s3 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 s4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4 IB_CM2 vbc s4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* POWER-DOWN CLAMPS
* The IREF pull-down also takes the reference current to VSS while the block is off.
XPD0 IREF on_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 vbc on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 px BIAS_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM DIVIDER
* Twenty equal 10 kOhm units, 9 above VCM and 11 below, so the ratio holds over the resistor corners and temperature.
* Wide and long switch keeps its on resistance near 0.2 % of the string and its leakage low at fast.
XSW dtop on_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRT1 dtop t1 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT7 t6 t7 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT8 t7 t8 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRT9 t8 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB1 VCM b1 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB2 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB3 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB4 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB5 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB6 b5 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB7 b6 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB8 b7 b8 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB9 b8 b9 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB10 b9 b10 VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRB11 b10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42
XPD3 VCM on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
