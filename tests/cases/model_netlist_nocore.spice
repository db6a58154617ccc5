* The cells of bench model
* vesal_ota
.subckt vesal_ota VDD VSS EN GP GN OUTP OUTN CMC IBIAS
XM9 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=17
.ends vesal_ota
