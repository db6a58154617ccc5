pd: supply current in power-down entered from a running state
* The drawn macro with its routed sequencer wakes, runs its twelve refresh
* cycles and raises READY. PD rises 25 ns into a full-scale hold, with
* the clock still running. The figure is the supply current averaged over ten
* clock periods, 2 us later, plus what the clock driver spends charging the
* CLK pin, which feeds the phase generator and the sequencer's clock gate.

.param vcmb={0.265*vdd}
.csparam supply={vdd}

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock, reset and power-down request, through real source impedances
VCLK CLKS 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50
VRSTN RSTNS 0 PWL(0 0 100n 0 101n {vdd})
RRSTN RSTNS RST_N 100
VPD PDS 0 PWL(0 {vdd} 210n {vdd} 211n 0 1875n 0 1876n {vdd})
RPD PDS PD 100

.include spice/vesal_core.spice
.include spice/vesal_top.spice
.include spice/vesal.spice
XDUT VDD 0 CLK PD RST_N INP INN OUTP OUTN READY vesal
CREADY READY 0 20f

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler, a full-scale sample in the last hold
VRST RSTS 0 PULSE(0 {vdd} 12n 0.5n 0.5n 27.5n 100n)
RRST RSTS RST 100
VRES RES 0 {vcmb}
VBOT BOT 0 PWL(0 0 1850n 0 1850.5n 0.4)
RBOT BOT BOTP 50
EBOTN BOTNS 0 BOT 0 -1
RBOTN BOTNS BOTN 50
.include benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

* Steps of up to 1 ns halve the run time. With 0.2 ns steps at ff_105 the
* figure came out within 0.1% of this.
.tran 0.2n 4900n 0 1n
.options method=gear
.save i(vdd) i(vclk) v(xdut.run) v(ready)

.control
run
let isupply = -i(vdd)
let iclk = -i(vclk)
let iclk_charge = iclk*(iclk gt 0)
let half = supply/2
meas tran ready_at when v(ready)=$&half rise=1
meas tran off_at when v(xdut.run)=$&half fall=1
meas tran irun avg isupply from=1400n to=1600n
meas tran ioff avg isupply from=3900n to=4900n
meas tran ioffclk avg iclk_charge from=3900n to=4900n
let run_ua = 1e6*irun
let clk_ua = 1e6*ioffclk
let current_ua = 1e6*(ioff + ioffclk)
let ready_us = 1e6*ready_at
let off_us = 1e6*off_at
echo "ready_us = $&ready_us"
echo "off_us = $&off_us"
echo "run_ua = $&run_ua"
echo "clk_ua = $&clk_ua"
echo "current_ua = $&current_ua"
.endc
.end
