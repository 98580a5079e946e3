* Resistive-sense continuous-time CMFB with a native NMOS error amplifier
.subckt cmfb VDD VSS OUTP OUTN VCM CMC IB

* SENSE
* 50 kOhm a side, light next to the 20 kOhm load. Four segments a side, interdigitated
* between dummies, each sized to 12.5 kOhm with its own head.
XRSP1 OUTP sp1 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSP2 sp1 sp2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSP3 sp2 sp3 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSP4 sp3 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSN1 OUTN sn1 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSN2 sn1 sn2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSN3 sn2 sn3 VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XRSN4 sn3 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=25.41
XCSP  SENSE OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF bypass, zero near 16 MHz, bottom plate on the output
XCSN  SENSE OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* TAIL BIAS
XMPD  IB   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMPM  NBD  IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMND  NBD  NBD  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT   TAIL NBD  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 20 uA

* ERROR AMPLIFIER
* The loads are lvt diodes because a standard PMOS diode sits below VCM at
* the slow corner and leaves the pair no drain voltage.
XM1   CMC  SENSE TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small gm keeps the CM loop near 25 MHz, 55 deg at fast
XM2   DUMP VCM   TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3   CMC  CMC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ one sixth of each control device in the op amp
XM4   DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
.ends cmfb
