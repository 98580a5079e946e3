* Second stage: lossy integrator OA2 with C2 and R1, its clamp and the RFF pair
* OA2P and OA2N are the amplifier outputs and OUTP and OUTN the network side.
.include ota2.spice
.include cmfb.spice
.include capbank.spice
.include clamp.spice

.subckt stage2 VDD VSS V1P V1N OUTP OUTN OA2P OA2N VCM IB_OA IB_CM CLAMP TRIM0 TRIM1 TRIM2

* AMPLIFIER
XOA   VDD VSS BP BN OA2P OA2N CMC IB_OA ota2
XCM   VDD VSS OUTP OUTN VCM CMC IB_CM cmfb

* RFF PAIR
* Segmented like RFB, so the ratios track: two 2.5 kOhm pieces a side with their heads
XRFFP1 V1N rffp VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFFP2 rffp BP  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFFN1 V1P rffn VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRFFN2 rffn BN  VSS sky130_fd_pr__res_high_po w=2.85 l=20.66

* C2 AND R1 PAIRS
XC2P  BP OUTN TRIM0 TRIM1 TRIM2 VDD VSS capbank
XC2N  BN OUTP TRIM0 TRIM1 TRIM2 VDD VSS capbank
* 3.54 kOhm sets Q to 0.707, in two 1.77 kOhm pieces with their heads
XR1P1 BP r1p VSS sky130_fd_pr__res_high_po w=2.85 l=14.26
XR1P2 r1p OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=14.26
XR1N1 BN r1n VSS sky130_fd_pr__res_high_po w=2.85 l=14.26
XR1N2 r1n OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=14.26
XCL   VDD VSS BP OUTN BN OUTP CLAMP clamp

.ends stage2
