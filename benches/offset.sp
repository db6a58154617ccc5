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
.include benches/sampler.spice
XSP INP TOPP 0 RST RES 0 bench_sampler
XSN INN TOPN 0 RST RES 0 bench_sampler

.tran 1n 1100n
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
