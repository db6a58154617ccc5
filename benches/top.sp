top: the whole macro with its sequencer, two wake-ups and a sample pattern
* The sequencer runs in d_cosim. PD is released at 1.01 us, samples of
* -0.6 V stand still around the first READY so the first valid hold can be
* compared with the same sample eight cycles later, then a pattern of full,
* half and zero samples runs, with the sampler's CM at VCM + 0.1 V and then
* at VCM - 0.1 V, the edges of the input CM range. PD rises 30 ns into a
* full-scale hold at 6.08 us, is released at 6.51 us, and samples of +0.6 V
* stand around the second READY. Held values are read 45 ns after P2 rises
* and again 3 ns after the following CLK rise, the ADC's sampling edge.

.param fs=0.8 vcmb={0.265*vdd}
.csparam supply={vdd}

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock, reset and power-down request, through real source impedances
VCLK CLKS 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50
VRSTN RSTNS 0 PWL(0 0 200n 0 201n {vdd})
RRSTN RSTNS RST_N 100
VPD PDS 0 PWL(0 {vdd} 1010n {vdd} 1011n 0 6080n 0 6081n {vdd} 6510n {vdd} 6511n 0)
RPD PDS PD 100

* sequencer
AIN [CLK RST_N PD] [CLKD RSTND PDD] logic_in
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
ASEQ [CLKD RSTND PDD] [BIAS_END RUND READYD] sequencer
.model sequencer d_cosim(simulation="$ROOT/build/vesal_cosim.so")
AOUT [BIAS_END RUND READYD] [BIAS_ENS RUNS READY] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
RBE BIAS_ENS BIAS_EN 100
RRUN RUNS RUN 100
CREADY READY 0 20f

.include spice/vesal_core.spice
.include spice/vesal_top.spice
XDUT VDD 0 CLK BIAS_EN RUN INP INN OUTP OUTN vesal_top

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler reset, 12 ns after CLK rises until 10 ns before it falls
VRST RSTS 0 PULSE(0 {vdd} 12n 0.5n 0.5n 27.5n 100n)
RRST RSTS RST 100
* sampler CM steps between resets
VRES RES 0 PWL(0 {vcmb} 3600n {vcmb} 3601n {vcmb+0.1} 4700n {vcmb+0.1} 4701n {vcmb-0.1} 5900n {vcmb-0.1} 5901n {vcmb})

* sampler bottom plates, Vs/2 each side. The level changes 20 ns before CLK
* falls, the plates step to it as CLK falls and return to zero 20 ns after CLK
* rises, while the top plates are held in reset.
VLEVEL LEVEL 0 PWL(0 0
+ 1530n 0 1530.5n -0.3
+ 3630n -0.3 3630.5n {fs/2}
+ 3730n {fs/2} 3730.5n {-fs/2}
+ 3830n {-fs/2} 3830.5n {fs/2}
+ 3930n {fs/2} 3930.5n {fs/4}
+ 4030n {fs/4} 4030.5n {-fs/4}
+ 4130n {-fs/4} 4130.5n 0
+ 4230n 0 4230.5n {-fs/2}
+ 4330n {-fs/2} 4330.5n {fs/2}
+ 4430n {fs/2} 4430.5n 0
+ 4530n 0 4530.5n {fs/4}
+ 4630n {fs/4} 4630.5n {fs/4}
+ 4730n {fs/4} 4730.5n {-fs/4}
+ 4830n {-fs/4} 4830.5n {-fs/2}
+ 4930n {-fs/2} 4930.5n {-fs/2}
+ 5030n {-fs/2} 5030.5n {fs/2}
+ 5130n {fs/2} 5130.5n 0
+ 5230n 0 5230.5n {-fs/4}
+ 5330n {-fs/4} 5330.5n {fs/2}
+ 5430n {fs/2} 5430.5n {-fs/2}
+ 5530n {-fs/2} 5530.5n {fs/4}
+ 5630n {fs/4} 5630.5n {-fs/2}
+ 5730n {-fs/2} 5730.5n {fs/2}
+ 5830n {fs/2} 5830.5n 0
+ 5930n 0 5930.5n {fs/2}
+ 6130n {fs/2} 6130.5n 0
+ 6530n 0 6530.5n 0.3)
VGATE GATE 0 PULSE(0 1 50n 0.5n 0.5n 69.5n 100n)
BBOT BOT 0 V={v(level)*v(gate)}
EBOTP BOTPS 0 BOT 0 1
EBOTN BOTNS 0 BOT 0 -1
RBOTP BOTPS BOTP 50
RBOTN BOTNS BOTN 50

* sampler
.include benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

.tran 1n 9000n
.options method=gear
.save v(outp) v(outn) v(xdut.p2) v(clk) v(ready) v(level) i(vdd)

.control
run
let vd = v(outp) - v(outn)
let vs = 2*v(level)
let half = supply/2

* first wake-up
meas tran tready1 when v(ready)=$&half rise=1
meas tran thold1 when v(xdut.p2)=$&half rise=1 td=$&tready1
let at = thold1 + 45n
meas tran first1 find vd at=$&at
let at = thold1 + 845n
meas tran later1 find vd at=$&at
let wake1 = thold1 + 45n - 1010.5n

* second wake-up
meas tran tready2 when v(ready)=$&half rise=1 td=6600n
meas tran thold2 when v(xdut.p2)=$&half rise=1 td=$&tready2
let at = thold2 + 45n
meas tran first2 find vd at=$&at
let at = thold2 + 845n
meas tran later2 find vd at=$&at
let wake2 = thold2 + 45n - 6510.5n

* waveform for the datasheet
let ready = v(ready)
set tranplot = $curplot
linearize vd ready
wrdata wakeup.txt vd ready
setplot $tranplot

let wakeup_us = 1e6*max(wake1, wake2)
let ready_error_mv = 2000*max(abs(first1 - later1), abs(first2 - later2))
echo "wakeup_us = $&wakeup_us"
echo "ready_error_mv = $&ready_error_mv"

* power while latching
meas tran isupply avg i(vdd) from=4000n to=5000n
let power_mw = -1000*supply*isupply
echo "power_mw = $&power_mw"

* every valid hold after each READY
let vs = 2*v(level)
let p2 = v(xdut.p2)
let clk = v(clk)
let tstart = thold1
let tstop = 6000n
source scripts/holds.ctl
let tstart = thold2
let tstop = 8900n
source scripts/holds.ctl
.endc
.end
