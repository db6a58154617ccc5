* vesal_cmfb: switched-capacitor common-mode feedback
.subckt vesal_cmfb VDD VSS OUTP OUTN VCM CMC IBIAS P1 P1B P2 P2B

* bias input, 20 uA sunk by vesal_bias, turned into a local sink
XMB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 20 uA, the OTA's 15 um finger at L = 1
XMB1 VN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 20 uA copy
XMB1N VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ local diode, the OTA's 6 um finger at L = 0.5
XMB2N VB VN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sinks 20 uA from the replica

* load replica, 1/17 of the output stage's PMOS
XMR VB VB VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.5 m=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger of the output stage PMOS, 1/17 of it, so VB is the CMC that gives the output current

* sense capacitors, one 250 fF unit a side
XCSP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ one 250 fF unit, small against the 1 pF feedback network
XCSN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ matches XCSP

* refresh capacitors, Cr = Cs
XCRP RPO RPC sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cr = Cs removes half the error a cycle
XCRN RNO RNC sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ matches XCRP

* P2 charges Cr to VCM - VB, 1 um switches settle 250 fF in well under a phase
XS1N RPO P2 VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P RPO P2B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N RPC P2 VB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P RPC P2B VB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N RNO P2 VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P RNO P2B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N RNC P2 VB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P RNC P2B VB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1 puts Cr across Cs
XS5N RPO P1 OUTP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5P RPO P1B OUTP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N RPC P1 CMC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6P RPC P1B CMC VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7N RNO P1 OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7P RNO P1B OUTN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8N RNC P1 CMC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8P RNC P1B CMC VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vesal_cmfb
