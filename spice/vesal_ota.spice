* vesal_ota: two-stage fully differential OTA
.subckt vesal_ota VDD VSS EN GP GN OUTP OUTN CMC IBIAS

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 keeps its leakage low in power-down
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the clamp gates

* bias input, 20 uA sunk by vesal_bias
XMB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA at about 0.1 uA per square
* tail, 10x the bias at half the density of the bias diode, for headroom
* at 1.62 V
XMT1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ with XMT2, 200 uA, twice the first cut, for input-pair gm against noise
XMT2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ second half of the tail
* NMOS sink bias, 20 uA
XMB1 VBN1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA copy
XMB1N VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2/15 of a folding sink
* cascode bias: diode at the cascode's density plus a 15k drop for the sink's Vds
XMB2 VBN2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA copy
XRB2 VBN2 VBN2R VSS sky130_fd_pr__res_high_po W=0.69 L=30.04 $ 14.7 kohm at a generator width
XMB2N VBN2R VBN2R VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode density at 20 uA
* output-stage replica, 1/17 of the common-source device sets the first stage's output CM
XMB3 VREF1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA copy
XMB3N VREF1 VREF1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L 1/17 of the output NMOS

* input pair, own n-well tied to the common source
XM1 FP GP TAIL TAIL sky130_fd_pr__pfet_01v8 W=240 L=0.25 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 100 uA; L 0.25 doubles the gm at the first cut's gate area, which would lower beta, and lowers Vgs
XM2 FN GN TAIL TAIL sky130_fd_pr__pfet_01v8 W=240 L=0.25 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ matches XM1

* folding sinks, 150 uA each
XM3 FP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ the pair's 100 uA plus the cascode's 50 uA, at the density of XMB1N
XM4 FN VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ matches XM3
* cascodes, 50 uA each
XM5 O1N VBN2 FP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short for a high pole at the fold
XM6 O1P VBN2 FN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM5
* top sources, a fixed 13 uA plus 0 to 64 uA from the local CM loop
XM7 O1N VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four times XMCD
XM8 O1P VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XM7
XM7F O1N IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=21 L=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ fixed part from the bias
XM8F O1P IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=21 L=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ matches XM7F

* first-stage CM loop: sense pair against the replica, 20 uA tail
XMC0 CTAIL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, a copy of XMB1N
XMCA1 VDD O1P CTAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for gm at a low Vgs
XMCA2 VDD O1N CTAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMCA1
XMCB1 VCMB VREF1 CTAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMCA1
XMCB2 VCMB VREF1 CTAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMCA1
* diode carries half the tail, the top sources' controlled part four times that
XMCD VCMB VCMB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/4 of XM7

* output stage, 250 to 400 uA per side over the corners
XM9 OUTP O1N VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ Vov near 0.12 V for swing down to 0.21 V
XM10 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ matches XM9
XM11 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the output current at CMC near VDD - 1.2 V
XM12 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XM11

* Miller compensation with nulling resistor
XCC1 O1N ZP sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 $ 1.3 pF for noise, sized for 47 MHz of beta*GBW at ss_105 against the 45 MHz floor
XRZ1 ZP OUTP VSS sky130_fd_pr__res_high_po W=2.85 L=1.07 $ about 0.27 kohm, near 1/gm of XM9, so little first-stage noise passes above the crossover
XCC2 O1P ZN sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 $ matches XCC1
XRZ2 ZN OUTN VSS sky130_fd_pr__res_high_po W=2.85 L=1.07 $ matches XRZ1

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
