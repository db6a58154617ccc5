* vesal_phases: gated non-overlapping clock phases and switch drivers
.subckt vesal_phases VDD VSS CLK RUN P1 P1B P1E P1EB P2 P2B

* Every PMOS has L of 0.25 um or more to keep power-down leakage at ff, 105 C in the
* picoamps. CLK reaches only this gate and the P1E NAND, and RUN holds both, so nothing
* inside toggles while RUN is low. Each device is written as drawn, one finger of W
* and a count m, because the models are binned by finger width.
* The delays are set on the extracted layout, whose wiring puts 10 to 45 fF on every
* internal net. This schematic has none of it and runs about 40% fast, so its own
* phase timing is not a sign-off figure.

* clock gate
XGATEPC CLOCK_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for the lead path, small for the CLK pin
XGATEPR CLOCK_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, so a stop by RUN ends P1E before P1
XGATENR CLOCK_N RUN GATE_MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATENC GATE_MID CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLOCKP CLOCK CLOCK_N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCLOCKN CLOCK CLOCK_N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ its fall starts the lead delay

* P1E pre-driver, NAND of CLK, RUN and P1
* P1E must fall first, so CLK and RUN reach its driver through this one gate, with wide PMOS.
XEARLYPC EARLY_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ most of the CLK pin's load
XEARLYPR EARLY_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a stop by RUN keeps the P1E lead
XEARLYPP EARLY_N P1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEARLYNP EARLY_N P1 EARLY_MID1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEARLYNR EARLY_MID1 RUN EARLY_MID2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEARLYNC EARLY_MID2 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The three delays charge a PMOS gate capacitor through res_high_po units of 0.35 by
* 5.5 um. Gate oxide spreads far less over the corners than the MIM does, and the RC part
* of a delay spreads less than the gates around it, which keeps P2 within 3 ns of CLK at
* ss while P1 and P2 stay 0.6 ns apart at ff.

* lead delay
XLEADCHG LEAD_TOP CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLEADR LEAD_TOP LEAD_RC VSS sky130_fd_pr__res_high_po W=0.35 L=5.5 $ P1 falls 0.67 ns after P1E at ff, drawn
XLEADDIS LEAD_RC CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEADCAP VDD LEAD_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XLEADDETP CLOCK_LATE LEAD_RC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLEADDETN CLOCK_LATE LEAD_RC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 28 fF of wiring

* P2 seen late
XLATE1P P2_DELAY1 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long, it sets the P2 to P1 gap, 1 ns at ff drawn
XLATE1N P2_DELAY1 P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATE2P P2_DELAY2 P2_DELAY1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATE2N P2_DELAY2 P2_DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATE3P P2_CLEAR P2_DELAY2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLATE3N P2_CLEAR P2_DELAY2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* P1 pre-driver, PMOS wide only on CLOCK_LATE, which ends P1
XAUTOZEROPC AUTOZERO_N CLOCK_LATE VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ its rise ends P1
XAUTOZEROPL AUTOZERO_N P2_CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAUTOZERONC AUTOZERO_N CLOCK_LATE AUTOZERO_MID VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XAUTOZERONL AUTOZERO_MID P2_CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold end delay
XHOLDENDCHG HOLDEND_TOP CLOCK_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOLDENDR1 HOLDEND_TOP HOLDEND_R1 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5 $ eight units, P2 falls 3.8 ns after CLK rises at ff, drawn
XHOLDENDR2 HOLDEND_R1 HOLDEND_R2 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR3 HOLDEND_R2 HOLDEND_R3 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR4 HOLDEND_R3 HOLDEND_R4 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR5 HOLDEND_R4 HOLDEND_R5 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR6 HOLDEND_R5 HOLDEND_R6 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR7 HOLDEND_R6 HOLDEND_R7 VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDR8 HOLDEND_R7 HOLDEND_RC VSS sky130_fd_pr__res_high_po W=0.35 L=5.5
XHOLDENDDIS HOLDEND_RC CLOCK_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLDENDCAP VDD HOLDEND_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1.4 m=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ the wiring adds 25 fF
XHOLDENDDETP HOLDEND_DET HOLDEND_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, since its input ramps for several ns
XHOLDENDDETN HOLDEND_DET HOLDEND_RC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHOLDENDBUF1P HOLDEND_DET_N HOLDEND_DET VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDENDBUF1N HOLDEND_DET_N HOLDEND_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLDENDBUF2P HOLD_OK HOLDEND_DET_N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDENDBUF2N HOLD_OK HOLDEND_DET_N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clear delay
XCLEARCHG CLEAR_TOP P1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, the clear delay is on the P2 rise path
XCLEARR CLEAR_TOP CLEAR_RC VSS sky130_fd_pr__res_high_po W=0.35 L=5.5 $ P2 rises 0.66 ns after P1 falls at ff, drawn
XCLEARDIS CLEAR_RC P1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLEARCAP VDD CLEAR_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XCLEARDETP P1_BUSY CLEAR_RC VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCLEARDETN P1_BUSY CLEAR_RC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on the P2 rise path
XCLEARBUFP P1_CLEAR P1_BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCLEARBUFN P1_CLEAR P1_BUSY VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P2 pre-driver, PMOS wide only on HOLD_OK, which ends the hold
XHOLDPO HOLD_N HOLD_OK VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHOLDPC HOLD_N P1_CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHOLDPR HOLD_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDNR HOLD_N RUN HOLD_MID1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series pull HOLD_N and 34 fF of wiring down
XHOLDNO HOLD_MID1 HOLD_OK HOLD_MID2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDNC HOLD_MID2 P1_CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P1E drivers
* P1E is driven straight from the NAND to keep its fall early, so P1EB lags it by one
* inverter. Only the edges that end P1 need speed, so the PMOS of P1E and the buffer's
* PMOS are small to unload EARLY_N.
XP1EBUFP EARLY EARLY_N VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP1EBUFN EARLY EARLY_N VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ P1EB follows the fall of P1E closely
XP1EDRVP P1E EARLY_N VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half the others, P1E rises late in P1 anyway
XP1EDRVN P1E EARLY_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the early fall
XP1EBDRVP P1EB EARLY VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ the core's lines with their wiring
XP1EBDRVN P1EB EARLY VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P1 drivers
* The pass gate matches the pre-driver, so P1 and P1B switch together.
XP1PREP P1_PRE AUTOZERO_N VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.25 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP1PREN P1_PRE AUTOZERO_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP1PASSN P1_PASS VDD AUTOZERO_N VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1PASSP P1_PASS VSS AUTOZERO_N VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1BDRVP P1B P1_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XP1BDRVN P1B P1_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1DRVP P1 P1_PASS VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XP1DRVN P1 P1_PASS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ P1's fall is on the P2 rise path

* P2 drivers
XP2PREP P2_PRE HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.25 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP2PREN P2_PRE HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP2PASSN P2_PASS VDD HOLD_N VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2PASSP P2_PASS VSS HOLD_N VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2BDRVP P2B P2_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XP2BDRVN P2B P2_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2DRVP P2 P2_PASS VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XP2DRVN P2 P2_PASS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends vesal_phases
