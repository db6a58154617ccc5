* VESAL bias block

.subckt vesal_bias VDD VSS BIAS_EN IBOTA IBCMFB VCM VGCM

* enable inverter
xinvp disable BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, five gates of load
xinvn disable BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 0.5 for low off leakage in power-down

* beta multiplier
xmp1 ndrain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/sq keeps pgate near 0.4 V at ss -40 C
xmp2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmp1
xmn1 ndrain ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ moderate inversion at 10 uA
xmn2_1 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one of eight units, 8:1 against xmn1
xmn2_2 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_3 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_4 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_5 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_6 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_7 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_8 pgate ndrain degen VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdegen degen VSS VSS sky130_fd_pr__res_high_po w=0.69 l=44 $ sets 10 uA at tt

* gate lift
* The divider holds the gates of the xmn2 units 30% of Vgs above xmn1. That share of Vgs
* falls at fast and hot corners and rises at slow and cold ones, against the PTAT/R trend.
* A plain beta multiplier here spreads from about -30% to +40% over the corners, this one
* from -12% to +16%.
xrlift1 ndrain lift1 VSS sky130_fd_pr__res_high_po w=0.69 l=53 $ same unit as rbleed, 3:10
xrlift2 lift1 lift2 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrlift3 lift2 ngate VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed1 ngate bleed1 VSS sky130_fd_pr__res_high_po w=0.69 l=53 $ 2.4 uA at tt, a quarter of the branch
xrbleed2 bleed1 bleed2 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed3 bleed2 bleed3 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed4 bleed3 bleed4 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed5 bleed4 bleed5 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed6 bleed5 bleed6 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed7 bleed6 bleed7 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed8 bleed7 bleed8 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed9 bleed8 bleed9 VSS sky130_fd_pr__res_high_po w=0.69 l=53
xrbleed10 bleed9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=53

* output mirror
xmp3 mirror pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA copy
xmp4 cascode pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA for the cascode bias
xmcb cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, leaves 0.13 to 0.18 V across xmm
xmmc mirror cascode mirror_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a low saturation voltage
xmm mirror_tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ area for matching
xibota_cascode1 IBOTA cascode ibota_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units of each, 20 uA
xibota_cascode2 IBOTA cascode ibota_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xibota_mirror1 ibota_tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibota_mirror2 ibota_tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibcmfb_cascode1 IBCMFB cascode ibcmfb_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units of each, 20 uA
xibcmfb_cascode2 IBCMFB cascode ibcmfb_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xibcmfb_mirror1 ibcmfb_tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibcmfb_mirror2 ibcmfb_tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamps
xpdp pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 keeps its leakage off pgate
xpdn1 ngate disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the clamped nodes carry no current
xpdn2 mirror disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn3 cascode disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick is high whenever ndrain is low, in power-down and in a dead state alike, so the
* reference restarts by itself after any collapse. Running, the pull-up leaks about 13 nA
* at tt and 0.13 uA at ff 105 C into xsdn.
* We tie the gate of xsup2 to VSS. With ndrain on that gate too, its channel coupled the
* rising ndrain onto kick and lifted kick 0.26 V above VDD at ff 105 C.
xsup1 kick_pull ndrain VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak pull-up
xsup2 kick VSS kick_pull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series resistance only
xsdn kick ndrain VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins once ndrain passes 0.44 to 0.52 V
xskick pgate kick kick_tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, so the kick stays near the working current
xsen kick_tail BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ blocks the kick in power-down

* common-mode ladder
xlsw ladder_top disable VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 250 Ohm, 0.4% of the ladder
xrl34 ladder_top ladder33 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3 $ unit of 34 at 1.9 kOhm, VCM at 9 and VGCM at 3
xrl33 ladder33 ladder32 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl32 ladder32 ladder31 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl31 ladder31 ladder30 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl30 ladder30 ladder29 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl29 ladder29 ladder28 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl28 ladder28 ladder27 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl27 ladder27 ladder26 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl26 ladder26 ladder25 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl25 ladder25 ladder24 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl24 ladder24 ladder23 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl23 ladder23 ladder22 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl22 ladder22 ladder21 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl21 ladder21 ladder20 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl20 ladder20 ladder19 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl19 ladder19 ladder18 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl18 ladder18 ladder17 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl17 ladder17 ladder16 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl16 ladder16 ladder15 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl15 ladder15 ladder14 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl14 ladder14 ladder13 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl13 ladder13 ladder12 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl12 ladder12 ladder11 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl11 ladder11 ladder10 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl10 ladder10 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl9 VCM ladder8 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl8 ladder8 ladder7 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl7 ladder7 ladder6 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl6 ladder6 ladder5 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl5 ladder5 ladder4 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl4 ladder4 VGCM VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl3 VGCM ladder2 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl2 ladder2 ladder1 VSS sky130_fd_pr__res_high_po w=2.85 l=15.3
xrl1 ladder1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=15.3

* decoupling
xcvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF each, 25 ns with the ladder
xcvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvgcm VGCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated wire loads
cwpgate pgate VSS 10f
cwmirror mirror VSS 10f
cwcascode cascode VSS 10f
cwvcm VCM VSS 20f
cwvgcm VGCM VSS 20f

.ends vesal_bias
