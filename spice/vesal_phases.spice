* vesal_phases: gated non-overlapping clock phases and switch drivers
.subckt vesal_phases VDD VSS CLK RUN P1 P1B P1E P1EB P2 P2B

* Every PMOS has L of 0.25 um or more to keep power-down leakage at ff, 105 C in the
* picoamps. CLK reaches only this gate and the P1E NAND, and RUN holds both, so nothing
* inside toggles while RUN is low.

* clock gate, PMOS wide for the lead path
XGATEPC CLOCK_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGATEPR CLOCK_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGATENR CLOCK_N RUN GATE_MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATENC GATE_MID CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLOCKP CLOCK CLOCK_N VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCLOCKN CLOCK CLOCK_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1E pre-driver, NAND of CLK, RUN and P1
* P1E must fall first, so CLK and RUN reach its driver through this one gate, with wide PMOS.
XEARLYPC EARLY_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XEARLYPR EARLY_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEARLYPP EARLY_N P1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEARLYNP EARLY_N P1 EARLY_MID1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XEARLYNR EARLY_MID1 RUN EARLY_MID2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XEARLYNC EARLY_MID2 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The lead and clear delays charge a PMOS gate capacitor through res_high_po. Gate oxide
* spreads far less over the corners than the MIM does, which keeps P2 within 3 ns of CLK at ss.

* lead delay, P1 falls 0.6 ns after P1E at ff
XLEADCHG LEAD_TOP CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLEADR LEAD_TOP LEAD_RC VSS sky130_fd_pr__res_high_po W=0.35 L=15
XLEADDIS LEAD_RC CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEADCAP VDD LEAD_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XLEADDETP CLOCK_LATE LEAD_RC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLEADDETN CLOCK_LATE LEAD_RC VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* P2 seen late, long first PMOS for the P2 to P1 gap
XLATE1P P2_DELAY1 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATE1N P2_DELAY1 P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATE2P P2_DELAY2 P2_DELAY1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATE2N P2_DELAY2 P2_DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATE3P P2_CLEAR P2_DELAY2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLATE3N P2_CLEAR P2_DELAY2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* P1 pre-driver, PMOS wide only on CLOCK_LATE, which ends P1
XAUTOZEROPC AUTOZERO_N CLOCK_LATE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XAUTOZEROPL AUTOZERO_N P2_CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAUTOZERONC AUTOZERO_N CLOCK_LATE AUTOZERO_MID VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XAUTOZERONL AUTOZERO_MID P2_CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold end delay, P2 falls 3.4 ns after CLK rises at ff and 6.7 ns at ss, -40 C
XHOLDENDCHG HOLDEND_TOP CLOCK_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOLDENDR HOLDEND_TOP HOLDEND_RC VSS sky130_fd_pr__res_high_po W=0.35 L=95
XHOLDENDDIS HOLDEND_RC CLOCK_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLDENDCAP HOLDEND_RC VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
* small detector, since its input ramps for several ns
XHOLDENDDETP HOLDEND_DET HOLDEND_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHOLDENDDETN HOLDEND_DET HOLDEND_RC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHOLDENDBUF1P HOLDEND_DET_N HOLDEND_DET VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDENDBUF1N HOLDEND_DET_N HOLDEND_DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLDENDBUF2P HOLD_OK HOLDEND_DET_N VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
XHOLDENDBUF2N HOLD_OK HOLDEND_DET_N VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clear delay, P2 rises 0.57 ns after P1 falls at ff
XCLEARCHG CLEAR_TOP P1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLEARR CLEAR_TOP CLEAR_RC VSS sky130_fd_pr__res_high_po W=0.35 L=5
XCLEARDIS CLEAR_RC P1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLEARCAP VDD CLEAR_RC VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XCLEARDETP P1_BUSY CLEAR_RC VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCLEARDETN P1_BUSY CLEAR_RC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLEARBUFP P1_CLEAR P1_BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLEARBUFN P1_CLEAR P1_BUSY VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P2 pre-driver, PMOS wide only on HOLD_OK, which ends the hold
XHOLDPO HOLD_N HOLD_OK VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHOLDPC HOLD_N P1_CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHOLDPR HOLD_N RUN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHOLDNR HOLD_N RUN HOLD_MID1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHOLDNO HOLD_MID1 HOLD_OK HOLD_MID2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHOLDNC HOLD_MID2 P1_CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Each driver sees 250 fF of switch gates and keeps its edges within 0.3 ns at ss, -40 C.

* P1E drivers
* P1E is driven straight from the NAND to keep its fall early, so P1EB lags it by one
* inverter, 0.15 ns at most.
XP1EBUFP EARLY EARLY_N VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
XP1EBUFN EARLY EARLY_N VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XP1EDRVP P1E EARLY_N VDD VDD sky130_fd_pr__pfet_01v8 W=34 L=0.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XP1EDRVN P1E EARLY_N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1EBDRVP P1EB EARLY VDD VDD sky130_fd_pr__pfet_01v8 W=34 L=0.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XP1EBDRVN P1EB EARLY VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P1 drivers
* The pass gate matches the pre-driver, so P1 and P1B switch together. P1 is wider
* because it also drives the P1E gate and the clear delay.
XP1PREP P1_PRE AUTOZERO_N VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
XP1PREN P1_PRE AUTOZERO_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP1PASSN P1_PASS VDD AUTOZERO_N VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1PASSP P1_PASS VSS AUTOZERO_N VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1BDRVP P1B P1_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=34 L=0.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XP1BDRVN P1B P1_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1DRVP P1 P1_PASS VDD VDD sky130_fd_pr__pfet_01v8 W=38 L=0.25 ad=11.02 as=11.02 pd=76.58 ps=76.58
XP1DRVN P1 P1_PASS VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P2 drivers
XP2PREP P2_PRE HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
XP2PREN P2_PRE HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP2PASSN P2_PASS VDD HOLD_N VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2PASSP P2_PASS VSS HOLD_N VDD sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2BDRVP P2B P2_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=34 L=0.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XP2BDRVN P2B P2_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2DRVP P2 P2_PASS VDD VDD sky130_fd_pr__pfet_01v8 W=37 L=0.25 ad=10.73 as=10.73 pd=74.58 ps=74.58
XP2DRVN P2 P2_PASS VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
CWP1 P1 VSS 5f
CWP1B P1B VSS 5f
CWP1E P1E VSS 5f
CWP1EB P1EB VSS 5f
CWP2 P2 VSS 5f
CWP2B P2B VSS 5f
CWEARLYN EARLY_N VSS 2f
CWEARLY EARLY VSS 2f
CWAUTOZERON AUTOZERO_N VSS 2f
CWHOLDN HOLD_N VSS 2f
CWP1PRE P1_PRE VSS 2f
CWP1PASS P1_PASS VSS 2f
CWP2PRE P2_PRE VSS 2f
CWP2PASS P2_PASS VSS 2f

.ends vesal_phases
