* First stage: lossless integrator OA1 with C1, its clamp and the RFB pair
* OA1P and OA1N are the amplifier outputs and V1P and V1N the network side.
* The core joins them, and the loop bench breaks the loop there.
.include ota1.spice
.include cmfb.spice
.include capbank.spice
.include clamp.spice

.subckt stage1 VDD VSS INP INN V1P V1N OA1P OA1N OUTP OUTN VCM IB_OA IB_CM CLAMP TRIM0 TRIM1 TRIM2

* AMPLIFIER
XOA   VDD VSS INP INN OA1P OA1N CMC IB_OA ota1
XCM   VDD VSS V1P V1N VCM CMC IB_CM cmfb

* C1 PAIR
XC1P  INP V1N TRIM0 TRIM1 TRIM2 VDD VSS capbank
XC1N  INN V1P TRIM0 TRIM1 TRIM2 VDD VSS capbank
XCL   VDD VSS INP V1N INN V1P CLAMP clamp

* RFB PAIR
* Two segments a side, drawn ABBA between dummies. Each carries its own head, so each is sized to 2.5 kOhm.
XRFBP1 OUTP rfbp VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBP2 rfbp INP  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBN1 OUTN rfbn VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFBN2 rfbn INN  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
.ends stage1
