* DAC staircase: a sine of frequency F sampled at 16 MS/s, with 1 ns linear edges
.func dac_stair(t, f) {sin(2*pi*f*(floor(t*16meg)-1)/16meg) + (sin(2*pi*f*floor(t*16meg)/16meg) - sin(2*pi*f*(floor(t*16meg)-1)/16meg))*min((t-floor(t*16meg)/16meg)/1n, 1)}

* DAC output port: capacitance and leakage of one current-steering side
.subckt dac_port PIN VSS
CDAC PIN VSS 2p
RDAC PIN VSS 1meg
.ends dac_port

* Bench reference: 10 uA from a source of 10 MOhm and 1 pF
.subckt reference IREF VSS
IREF VSS IREF 10u
RREF IREF VSS 10meg
CREF IREF VSS 1p
.ends reference

* The same reference switched on from zero at DELAY
.subckt reference_from IREF VSS delay=1u
IREF VSS IREF pwl(0 0 {delay} 0 {delay+1n} 10u)
RREF IREF VSS 10meg
CREF IREF VSS 1p
.ends reference_from

* Output load: 20 kOhm differential and 2 pF a side
.subckt load OUTP OUTN VSS
RLOAD OUTP OUTN 20k
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.ends load

