* vesal_top: the analog macro, core with its bias and phase generator
.subckt vesal_top VDD VSS CLK BIAS_EN RUN INP INN OUTP OUTN
XBIAS VDD VSS BIAS_EN IBOTA IBCMFB VCM VGCM vesal_bias
XPH VDD VSS CLK RUN P1 P1B P1E P1EB P2 P2B vesal_phases
XCORE VDD VSS BIAS_EN INP INN OUTP OUTN VCM VGCM IBOTA IBCMFB P1 P1B P1E P1EB P2 P2B vesal_core
.ends vesal_top
