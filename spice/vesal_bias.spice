* VESAL bias block

.subckt vesal_bias VDD VSS BIAS_EN IBOTA IBCMFB VCM VGCM

* enable inverter
XINVP DISABLE BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, five gates of load
XINVN DISABLE BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 0.5 for low off leakage in power-down

* beta multiplier
* Every PMOS copy of PGATE uses one 4 um finger at L = 1, so the ratios are finger counts.
XMP1 NDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/sq keeps PGATE near 0.4 V at ss -40 C
XMP2 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP1
XMN1 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 10 uA, four fingers for a square unit of the 3 by 3 array
XMN2_1 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight units, 8:1 against XMN1
XMN2_2 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_3 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_4 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_5 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_6 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_7 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_8 PGATE NDRAIN DEGEN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDEGEN DEGEN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=44 $ sets 10 uA at tt

* gate lift
* The divider holds the gates of the XMN2 units 30% of Vgs above XMN1. That share of Vgs
* falls at fast and hot corners and rises at slow and cold ones, against the PTAT/R trend.
* A plain beta multiplier here spreads from about -30% to +40% over the corners, this one
* from -12% to +16%.
XRLIFT1 NDRAIN LIFT1 VSS sky130_fd_pr__res_high_po W=0.69 L=53 $ same unit as XRBLEED, 3:10
XRLIFT2 LIFT1 LIFT2 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRLIFT3 LIFT2 NGATE VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED1 NGATE BLEED1 VSS sky130_fd_pr__res_high_po W=0.69 L=53 $ 2.4 uA at tt, a quarter of the branch
XRBLEED2 BLEED1 BLEED2 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED3 BLEED2 BLEED3 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED4 BLEED3 BLEED4 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED5 BLEED4 BLEED5 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED6 BLEED5 BLEED6 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED7 BLEED6 BLEED7 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED8 BLEED7 BLEED8 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED9 BLEED8 BLEED9 VSS sky130_fd_pr__res_high_po W=0.69 L=53
XRBLEED10 BLEED9 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=53

* output mirror
* The NMOS mirror uses one 4 um finger at L = 1 and its cascodes one 2 um finger at L = 0.5,
* so 22 uA against the 10 uA reference is 11 fingers against 5.
XMP3 MIRROR PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy
XMP4 CASCODE PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA for the cascode bias
XMCB CASCODE CASCODE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, leaves 0.13 to 0.18 V across XMM
XMMC MIRROR CASCODE MIRROR_TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for a low saturation voltage
XMM MIRROR_TAIL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for matching
XIBOTA_CASCODE IBOTA CASCODE IBOTA_TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 22 uA, and its eleventh finger lifts beta*GBW above 45 MHz at ss 105 C
XIBOTA_MIRROR IBOTA_TAIL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIBCMFB_CASCODE IBCMFB CASCODE IBCMFB_TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
XIBCMFB_MIRROR IBCMFB_TAIL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XPDP PGATE BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 keeps its leakage off PGATE
XPDN1 NGATE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the clamped nodes carry no current
XPDN2 MIRROR DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN3 CASCODE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* KICK is high whenever NDRAIN is low, in power-down and in a dead state alike, so the
* reference restarts by itself after any collapse. Running, the pull-up leaks about 13 nA
* at tt and 0.13 uA at ff 105 C into XSDN.
* We tie the gate of XSUP2 to VSS. With NDRAIN on that gate too, its channel coupled the
* rising NDRAIN onto KICK and lifted KICK 0.26 V above VDD at ff 105 C.
XSUP1 KICK_PULL NDRAIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak pull-up
XSUP2 KICK VSS KICK_PULL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series resistance only
XSDN KICK NDRAIN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins once NDRAIN passes 0.44 to 0.52 V
XSKICK PGATE KICK KICK_TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, so the kick stays near the working current
XSEN KICK_TAIL BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ blocks the kick in power-down

* common-mode ladder
XLSW LADDER_TOP DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 250 Ohm, 0.4% of the ladder
XRL34 LADDER_TOP LADDER33 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3 $ unit of 34 at 1.9 kOhm, VCM at 9 and VGCM at 3
XRL33 LADDER33 LADDER32 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL32 LADDER32 LADDER31 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL31 LADDER31 LADDER30 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL30 LADDER30 LADDER29 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL29 LADDER29 LADDER28 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL28 LADDER28 LADDER27 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL27 LADDER27 LADDER26 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL26 LADDER26 LADDER25 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL25 LADDER25 LADDER24 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL24 LADDER24 LADDER23 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL23 LADDER23 LADDER22 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL22 LADDER22 LADDER21 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL21 LADDER21 LADDER20 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL20 LADDER20 LADDER19 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL19 LADDER19 LADDER18 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL18 LADDER18 LADDER17 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL17 LADDER17 LADDER16 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL16 LADDER16 LADDER15 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL15 LADDER15 LADDER14 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL14 LADDER14 LADDER13 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL13 LADDER13 LADDER12 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL12 LADDER12 LADDER11 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL11 LADDER11 LADDER10 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL10 LADDER10 VCM VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL9 VCM LADDER8 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL8 LADDER8 LADDER7 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL7 LADDER7 LADDER6 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL6 LADDER6 LADDER5 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL5 LADDER5 LADDER4 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL4 LADDER4 VGCM VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL3 VGCM LADDER2 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL2 LADDER2 LADDER1 VSS sky130_fd_pr__res_high_po W=2.85 L=15.3
XRL1 LADDER1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=15.3

* decoupling
XCVCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF each, 25 ns with the ladder
XCVCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCVGCM VGCM VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

.ends vesal_bias
