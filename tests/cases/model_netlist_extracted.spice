* The cells of bench model
* vesal_core, extracted by Magic
.subckt vesal_core VDD VSS EN INP INN OUTP OUTN VCM VGCM IBOTA IBCMFB P1 P1B P1E P1EB P2 P2B
X0 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
C0 OUTP VSS 95.8f
.ends
* vesal_ota
.subckt vesal_ota VDD VSS EN GP GN OUTP OUTN CMC IBIAS
XM9 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=17
.ends vesal_ota
