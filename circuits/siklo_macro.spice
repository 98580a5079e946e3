* SIKLO hard macro: the analog core and the routed sequencer
* The sequencer is the flow's netlist with its clock buffers and tie cell, written by
* flow/gl2spice.py. Its outputs drive the core directly, through the flow's own buffers.
.include siklo_core.spice
.include sequencer_routed.spice

.subckt siklo_macro VDD VSS INP INN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 EN CLK RST_N READY
XSEQ  BIAS_ON CLAMP CLK EN READY RST_N VDD VSS sequencer_routed
XCORE VDD VSS INP INN OUTP OUTN IREF BIAS_ON CLAMP TRIM0 TRIM1 TRIM2 siklo_core
.ends siklo_macro
