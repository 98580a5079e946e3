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
XRFFP V1N BP VSS sky130_fd_pr__res_high_po w=2.85 l=42.57 $ 5 kOhm with its head
XRFFN V1P BN VSS sky130_fd_pr__res_high_po w=2.85 l=42.57

* C2 AND R1 PAIRS
XC2P  BP OUTN TRIM0 TRIM1 TRIM2 VDD VSS capbank
XC2N  BN OUTP TRIM0 TRIM1 TRIM2 VDD VSS capbank
XR1P  BP OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=29.78 $ 3.54 kOhm sets Q to 0.707
XR1N  BN OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=29.78
XCL   VDD VSS BP OUTN BN OUTP CLAMP clamp
.ends stage2
