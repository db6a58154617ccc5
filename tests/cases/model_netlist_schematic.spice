* The cells of bench model
* vesal_core
.subckt vesal_core VDD VSS EN INP INN OUTP OUTN VCM VGCM IBOTA IBCMFB P1 P1B P1E P1EB P2 P2B
XOTA VDD VSS EN GP GN OUTP OUTN CMC IBOTA vesal_ota
XCMFB VDD VSS OUTP OUTN VCM CMC IBCMFB P1 P1B P2 P2B vesal_cmfb
.ends vesal_core
