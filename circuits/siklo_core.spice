* SIKLO analog core: bias, first and second stage
.include bias.spice
.include stage1.spice
.include stage2.spice

.subckt siklo_core VDD VSS INP INN OUTP OUTN IREF BIAS_ON CLAMP TRIM0 TRIM1 TRIM2
XBIAS VDD VSS IREF BIAS_ON VCM IB_OA1 IB_CM1 IB_OA2 IB_CM2 bias
XS1   VDD VSS INP INN V1P V1N V1P V1N OUTP OUTN VCM IB_OA1 IB_CM1 CLAMP TRIM0 TRIM1 TRIM2 stage1
XS2   VDD VSS V1P V1N OUTP OUTN OUTP OUTN VCM IB_OA2 IB_CM2 CLAMP TRIM0 TRIM1 TRIM2 stage2
.ends siklo_core
