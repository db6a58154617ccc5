* vesal_switches: auto-zero and charge-transfer network
.subckt vesal_switches VDD VSS INP INN GP GN OUTP OUTN VCM VGCM P1 P1B P1E P1EB P2 P2B

* P side, feedback to OUTN
* input switch, about 0.5 kohm at VCM at ss, -40 C, and about 3 fF on the pin
XSINPN INP P2 XP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINPP INP P2B XP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X and F reset, about 0.4 kohm at VCM
XSXPN XP P1 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXPP XP P1B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFPN FP P1 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSFPP FP P1B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback switch, under 300 ohm at 0.65 V, ss, -40 C
XSFOPN FP P2 OUTN VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 um as four 6 um fingers, fewer transistors than 4 um ones
XSFOPP FP P2B OUTN VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* OTA input switch, small to keep its charge small
XSGPN GP P1E KP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGPP GP P1EB KP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* level-shift capacitor switches, L to the output inside the auto-zero loop
XSLPN LP P1 OUTN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLPP LP P1B OUTN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKPN KP P2 VGCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKPP KP P2B VGCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLVPN LP P2 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSLVPP LP P2B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cin, Cf and CL, four 250 fF units each, bottom plates on X, F and L
XCINP1 GP XP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINP2 GP XP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINP3 GP XP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINP4 GP XP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFP1 XP FP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFP2 XP FP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFP3 XP FP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFP4 XP FP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLP1 KP LP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLP2 KP LP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLP3 KP LP sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLP4 KP LP sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* N side, feedback to OUTP
* input switch, about 0.5 kohm at VCM at ss, -40 C, and about 3 fF on the pin
XSINNN INN P2 XN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINNP INN P2B XN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X and F reset, about 0.4 kohm at VCM
XSXNN XN P1 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXNP XN P1B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFNN FN P1 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSFNP FN P1B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback switch, under 300 ohm at 0.65 V, ss, -40 C
XSFONN FN P2 OUTP VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 um as four 6 um fingers, fewer transistors than 4 um ones
XSFONP FN P2B OUTP VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* OTA input switch, small to keep its charge small
XSGNN GN P1E KN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGNP GN P1EB KN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* level-shift capacitor switches, L to the output inside the auto-zero loop
XSLNN LN P1 OUTP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLNP LN P1B OUTP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKNN KN P2 VGCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKNP KN P2B VGCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSLVNN LN P2 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSLVNP LN P2B VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cin, Cf and CL, four 250 fF units each, bottom plates on X, F and L
XCINN1 GN XN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINN2 GN XN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINN3 GN XN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCINN4 GN XN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFN1 XN FN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFN2 XN FN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFN3 XN FN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCFN4 XN FN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLN1 KN LN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLN2 KN LN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLN3 KN LN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCLN4 KN LN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends vesal_switches
