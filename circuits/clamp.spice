.subckt clamp VDD VSS A1 B1 A2 B2 CLAMP

* LOCAL INVERTER
XMIP clampb CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN clampb CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE 1
* The native device carries the range up to about 1.1 V at slow, where body effect turns it off and the PMOS takes over.
* Keep L at 0.6 um. The 0.5 um bin has a low threshold and leaks about 4 nA/um when off at fast.
* The widths give at most 410 Ohm at slow and 0.8 mV of injection into 31.8 pF.
XN1 A1 CLAMP B1 VSS sky130_fd_pr__nfet_03v3_nvt w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
XP1 A1 clampb B1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* GATE 2
XN2 A2 CLAMP B2 VSS sky130_fd_pr__nfet_03v3_nvt w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58
XP2 A2 clampb B2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
