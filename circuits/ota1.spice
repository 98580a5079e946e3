* First op amp: NMOS-input folded cascode with a Miller second stage
.subckt ota1 VDD VSS INP INN OUTP OUTN CMC IB

* BIAS LINES
* The bias block sinks 10 uA out of IB through the PMOS diode XMPD and its cascode XMPDC, so IB
* is the gate line of every PMOS source, each a multiple of that 10 uA by its width.
* The references copy the cascoded branches (wide-swing mirrors), so the
* folding currents match to a few percent and the CMFB stays mid-range.
XMPD  PR   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 4 um fingers like every PMOS source
XMPDC IB   PCD  PR  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density
XMPM1 NR   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMNDC NR   NCD  NS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density
XMND  NS   NR   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 4 um fingers at the sinks' length
XMPM2 NCD  IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMNCD NCD  NCD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets about 0.25 V across the sinks
XMNM1 PCD  NT   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCD PCD  PCD  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets about 0.3 V across the sources
XMPM3 NT   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMNT  NT   NT   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain diode, its drain near the tail's

* INPUT PAIR
XM1   FN   INP  TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.6 nf=6 ad=8.7 as=11.6 pd=66.5 ps=88.7 $ native, 36 um2 a device for the output offset
XM2   FP   INN  TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.6 nf=6 ad=8.7 as=11.6 pd=66.5 ps=88.7
XMT   TAIL NT   VSS  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=49.6 ps=59.5 $ 100 uA

* FOLDING SOURCES
XM3   FN   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.06 pd=30.5 ps=35.5 $ 30 uA fixed, below the 40 uA sinks so a starved pair cannot latch O1 high
XM4   FP   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.06 pd=30.5 ps=35.5
XMC3  FN   CMC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=79.2 ps=89.2 $ 60 uA from the CMFB, about 4.5 times its lvt diode at this drain voltage
XMC4  FP   CMC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=79.2 ps=89.2

* CASCODES
* PCD holds about 0.3 V across the PMOS sources and NCD about 0.25 V across the NMOS sinks, the
* least that keeps both in saturation, so O1 swings widest. XM5 and XM6 fold the pair's drain
* current into O1.
XM5   O1N  PCD  FN  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8
XM6   O1P  PCD  FP  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8
XM7   O1N  NCD  XN  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.6 ps=14.4
XM8   O1P  NCD  XP  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.6 ps=14.4
XM9   XN   NR   VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=38.4 ps=48 $ 40 uA, l=2 for a quarter of the flicker noise at l=1
XM10  XP   NR   VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=38.4 ps=48

* OUTPUT STAGE
* 300 uA a side covers the 200 uA peak into R1, RFB and the load at the slow corner
XM11  OUTP O1N  VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=62.9 ps=83.8 $ gm near 3.3 mS
XM12  OUTN O1P  VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=62.9 ps=83.8
XM13  OUTP IB   VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.4 pd=283 ps=288
XM14  OUTN IB   VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.4 pd=283 ps=288

* COMPENSATION
* Miller capacitor from each output back to the gate of its output device (O1), with a series
* resistor for the zero. It splits the poles of the two stages.
XCCP  ZP   OUTP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
XCCN  ZN   OUTN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRZP  O1N  ZP   VSS sky130_fd_pr__res_high_po w=0.69 l=1.9 $ 1.4 kOhm: the zero lands near 90 MHz and gives back the phase that the drawn V1 load takes
XRZN  O1P  ZN   VSS sky130_fd_pr__res_high_po w=0.69 l=1.9
.ends ota1
