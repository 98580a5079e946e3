* DAC staircase: a sine of frequency F sampled at 16 MS/s, with 1 ns linear edges
.func dac_stair(t, f) {sin(2*pi*f*(floor(t*16meg)-1)/16meg) + (sin(2*pi*f*floor(t*16meg)/16meg) - sin(2*pi*f*(floor(t*16meg)-1)/16meg))*min((t-floor(t*16meg)/16meg)/1n, 1)}

* DAC output port: capacitance and leakage of one current-steering side
.subckt dac_port PIN VSS
CDAC PIN VSS 2p
RDAC PIN VSS 1meg
.ends dac_port

* Bench reference: 10 uA from a source of 10 MOhm and 1 pF
.param iref=10u
.subckt reference IREF VSS
IREF VSS IREF {iref}
RREF IREF VSS 10meg
CREF IREF VSS 1p
.ends reference

* The same reference switched on from zero at DELAY
.subckt reference_from IREF VSS delay=1u
IREF VSS IREF pwl(0 0 {delay} 0 {delay+1n} {iref})
RREF IREF VSS 10meg
CREF IREF VSS 1p
.ends reference_from

* Output load: 20 kOhm differential and 2 pF a side
* `signoff sim ... --at load_r=10k --at load_c=5p` tries another.
.param load_r=20k load_c=2p
.subckt load OUTP OUTN VSS
RLOAD OUTP OUTN {load_r}
CLP OUTP VSS {load_c}
CLN OUTN VSS {load_c}
.ends load

