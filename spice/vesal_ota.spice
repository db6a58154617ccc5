* vesal_ota: two-stage fully differential OTA
.subckt vesal_ota VDD VSS EN GP GN OUTP OUTN CMC IBIAS

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 keeps its leakage low in power-down
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the clamp gates

* Every device is written as its drawn fingers (W per finger, m fingers),
* because the models are binned by the finger width. Mirrors share one finger
* and one L, so their ratios are finger counts. Copies made with m share one
* mismatch draw, so a mismatch run on this schematic is pessimistic for
* the input pair and the sinks; the extracted core draws every finger.

* bias input, 22 uA sunk by vesal_bias
XMB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 22 uA at 0.73 uA per um; every L = 1 PMOS copy of IBIAS uses this 15 um finger, so the fixed top source can be half of it
* tail, ten times the bias diode at the same finger, width and L
XMT1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ with XMT2, 220 uA, ten times XMB0 by finger count, for input-pair gm against noise
XMT2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ second half of the tail
* NMOS sink bias, 22 uA
XMB1 VBN1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 22 uA copy
XMB1N VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2/15 of a folding sink; every L = 0.5 NMOS copy of VBN1 uses this 6 um finger
* cascode bias: diode at the cascode's density plus a 15k drop for the sink's Vds
XMB2 VBN2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 22 uA copy
XRB2 VBN2 VBN2R VSS sky130_fd_pr__res_high_po W=0.69 L=30.04 $ 14.7 kohm at a generator width
XMB2N VBN2R VBN2R VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/5 of a cascode by finger count, so the cascode density at 22 uA
* output-stage replica, 1/17 of the common-source device sets the first stage's output CM
XMB3 VREF1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 22 uA copy
XMB3N VREF1 VREF1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the output NMOS, 1/17 of it

* input pair, own n-well tied to the common source
XM1 FP GP TAIL TAIL sky130_fd_pr__pfet_01v8 W=12 L=0.25 m=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 110 uA, 12 um fingers to keep the count at 20; L 0.25 doubles the gm at the first cut's gate area, which would lower beta, and lowers Vgs
XM2 FN GN TAIL TAIL sky130_fd_pr__pfet_01v8 W=12 L=0.25 m=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XM1

* folding sinks, 165 uA each
XM3 FP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the pair's 110 uA plus the cascode's 55 uA, 7.5 times XMB1N
XM4 FN VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM3
* cascodes, 55 uA each
XM5 O1N VBN2 FP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a high pole at the fold
XM6 O1P VBN2 FN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM5
* top sources, a fixed 11 uA plus 0 to 88 uA from the local CM loop
XM7 O1N VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ four times XMCD
XM8 O1P VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches XM7
XM7F O1N IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fixed 11 uA, half of XMB0, so the loop-controlled part sits at its nominal 44 uA with the sinks' drop in current at the fold node's low Vds
XM8F O1P IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches XM7F

* first-stage CM loop: sense pair against the replica, 22 uA tail
XMC0 CTAIL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 22 uA, a copy of XMB1N
XMCA1 VDD O1P CTAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gm at a low Vgs
XMCA2 VDD O1N CTAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMCA1
XMCB1 VCMB VREF1 CTAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMCA1
XMCB2 VCMB VREF1 CTAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMCA1
* diode carries half the tail, the top sources' controlled part four times that
XMCD VCMB VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1/4 of XM7

* output stage
XM9 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=17 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Vov near 0.12 V for swing down to 0.21 V, 17 fingers of the replica XMB3N
XM10 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=17 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM9
XM11 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.5 m=17 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ carries the output current at CMC near VDD - 1.2 V, 17 fingers of the CMFB replica
XM12 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.5 m=17 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches XM11

* Miller compensation with nulling resistor
XCC1 O1N ZP sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 $ 1.3 pF for noise; the hold loop still crosses at 44 MHz at ss_105 with the drawn core's loads
XRZ1 ZP OUTP VSS sky130_fd_pr__res_high_po W=2.85 L=2.5 $ 0.43 kohm, above 1/gm of XM9 for 55 degrees in auto-zero at ss with low res and cap
XCC2 O1P ZN sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 $ matches XCC1
XRZ2 ZN OUTN VSS sky130_fd_pr__res_high_po W=2.85 L=2.5 $ matches XRZ1

* power-down clamps, small since they only need to win against leakage
XMPD1 IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 VCMB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 CMC EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMPD4 VBN1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD5 VBN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD6 VREF1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD7 O1P ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD8 O1N ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The inputs float through power-down. Waking with them high turns the input
* pair off, and the auto-zero loop then holds them high through the outputs, so
* they start from VSS. Long and narrow to keep leakage off the held charge.
XMPD9 GP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD10 GN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The outputs start from VSS too, so that the first auto-zero phase cannot carry
* a high output CM onto the inputs.
XMPD11 OUTP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD12 OUTN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vesal_ota
