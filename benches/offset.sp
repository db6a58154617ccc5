offset: residual offset after auto-zero, zero input
* The macro wakes from power-down and latches zero samples. The held value 45 ns
* into the tenth hold phase, divided by the gain of 0.5, is the residual offset.

.param vcmb={0.265*vdd}
.csparam supply={vdd}

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock and enables
VCLK CLKS 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50
VEN ENS 0 PWL(0 0 51n 0 52n {vdd})
REN ENS EN 100

.include spice/vesal_core.spice
.include spice/vesal_top.spice
XDUT VDD 0 CLK EN EN INP INN OUTP OUTN vesal_top

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler, bottom plates at rest, top plates reset between holds
VRST RSTS 0 PULSE(0 {vdd} 12n 0.5n 0.5n 27.5n 100n)
RRST RSTS RST 100
VRES RES 0 {vcmb}
XCSP1 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCSP2 TOPP 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XMRSP TOPP RST RES 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSP TOPP INP 0 sky130_fd_pr__res_high_po W=1 L=1.9
XCSN1 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCSN2 TOPN 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XMRSN TOPN RST RES 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSN TOPN INN 0 sky130_fd_pr__res_high_po W=1 L=1.9

.tran 0.2n 1100n
.options method=gear
.save v(outp) v(outn) v(xdut.p2)

.control
run
let vd = v(outp) - v(outn)
let half = supply/2
meas tran t10 when v(xdut.p2)=$&half rise=1 td=1040n
let at = t10 + 45n
meas tran v10 find vd at=$&at
let residual_mv = 2000*v10
echo "residual_mv = $&residual_mv"
.endc
.end
