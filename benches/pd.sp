pd: supply current in power-down entered from a running state
* The macro runs for 12 cycles, then BIAS_EN and RUN fall together in the
* middle of a hold, with the clock still running. The figure is the supply
* current averaged over ten clock periods, 2 us later, plus what the clock
* driver spends charging the CLK pin.

.param vcmb={0.265*vdd}

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock and enables
VCLK CLKS 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50
VEN ENS 0 PWL(0 0 51n 0 52n {vdd} 1270n {vdd} 1271n 0)
REN ENS EN 100

.include spice/vesal_core.spice
.include spice/vesal_top.spice
XDUT VDD 0 CLK EN EN INP INN OUTP OUTN vesal_top

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler, a full-scale sample in the last hold
VRST RSTS 0 PULSE(0 {vdd} 12n 0.5n 0.5n 27.5n 100n)
RRST RSTS RST 100
VRES RES 0 {vcmb}
VBOT BOT 0 PWL(0 0 1250n 0 1250.5n 0.4)
RBOT BOT BOTP 50
EBOTN BOTNS 0 BOT 0 -1
RBOTN BOTNS BOTN 50
.include benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

.tran 0.2n 4300n
.options method=gear
.save i(vdd) i(vclk)

.control
run
let isupply = -i(vdd)
let iclk = -i(vclk)
let iclk_charge = iclk*(iclk gt 0)
meas tran irun avg isupply from=1000n to=1200n
meas tran ioff avg isupply from=3300n to=4300n
meas tran ioffclk avg iclk_charge from=3300n to=4300n
let run_ua = 1e6*irun
let current_ua = 1e6*(ioff + ioffclk)
let clk_ua = 1e6*ioffclk
echo "run_ua = $&run_ua"
echo "clk_ua = $&clk_ua"
echo "current_ua = $&current_ua"
.endc
.end
