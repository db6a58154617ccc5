model settle: full-scale transfers on the transistors, for the settling time
* The core with its phases and bias, as in the settle bench. Twelve cycles
* after the enable the clock and the sampler reset are masked for four cycles
* twice, which stretches the holds of a +FS sample (CLK falls at 1350 ns) and
* of a -FS sample (1950 ns) to 450 ns, each after a zero sample.

.param fs=0.8 vcmb={0.265*vdd}

* supply
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock, 100 ns, 0.5 ns edges, through 50 ohm
VCKP CKP 0 PULSE(0 1 0 0.5n 0.5n 49.5n 100n)
VMASK MASK 0 PWL(0 1 1375n 1 1376n 0 1775n 0 1776n 1 1975n 1 1976n 0 2375n 0 2376n 1)
BCLK CLKS 0 V={vdd*v(ckp)*v(mask)}
RCLK CLKS CLK 50

* enables, high shortly after a falling clock edge
VEN ENS 0 PWL(0 0 151n 0 152n {vdd})
REN ENS EN 100

.include $ROOT/spice/vesal_top.spice
XDUT VDD 0 CLK EN EN INP INN OUTP OUTN vesal_top

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler reset, 12 ns after CLK rises until 10 ns before it falls
VRSTP RSTP 0 PULSE(0 1 12n 0.5n 0.5n 27.5n 100n)
BRST RSTS 0 V={vdd*v(rstp)*v(mask)}
RRST RSTS RST 100
VRES RES 0 {vcmb}

* sampler bottom plates: zero, +FS long, zero, -FS long
VBOT BOT 0 PWL(0 0
+ 1350n 0 1350.5n {fs/2} 1820n {fs/2} 1820.5n 0
+ 1950n 0 1950.5n {-fs/2} 2420n {-fs/2} 2420.5n 0)
EBOTP BOTPS 0 BOT 0 1
EBOTN BOTNS 0 BOT 0 -1
RBOTP BOTPS BOTP 50
RBOTN BOTNS BOTN 50

.include $ROOT/benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

.tran 0.2n 2356n
.options method=gear
.save v(outp) v(outn) v(xdut.p2)

.control
set num_threads=1
run
let vd = v(outp) - v(outn)
let p2 = v(xdut.p2)
wrdata settle_tran.txt vd p2
echo "settle_done = 1"
.endc
.end
