settle: full-scale transfers after a zero, a like and an opposite sample
* The clock and the sampler reset are masked for four cycles twice, which
* stretches the holds of samples 24 and 30 to 450 ns for their final values.
* Error and memory are both taken against the 400 ns value of the same
* transfer after a zero sample.

.param fs=0.8 vcmb={0.265*vdd}
.csparam supply={vdd}
.csparam sample={fs}

* supply
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* clock, 100 ns, 0.5 ns edges, through 50 ohm
VCKP CKP 0 PULSE(0 1 0 0.5n 0.5n 49.5n 100n)
VMASK MASK 0 PWL(0 1 2475n 1 2476n 0 2875n 0 2876n 1 3075n 1 3076n 0 3475n 0 3476n 1)
BCLK CLKS 0 V={vdd*v(ckp)*v(mask)}
RCLK CLKS CLK 50

* enables, high shortly after a falling clock edge
VEN ENS 0 PWL(0 0 151n 0 152n {vdd})
REN ENS EN 100

.include spice/vesal_core.spice
.include spice/vesal_top.spice
XDUT VDD 0 CLK EN EN INP INN OUTP OUTN vesal_top

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler reset, 12 ns after CLK rises until 10 ns before it falls
VRSTP RSTP 0 PULSE(0 1 12n 0.5n 0.5n 27.5n 100n)
BRST RSTS 0 V={vdd*v(rstp)*v(mask)}
RRST RSTS RST 100
VRES RES 0 {vcmb}

* sampler bottom plates: 0, +FS, +FS, -FS, -FS, +FS, 0, +FS long, 0, -FS long
VBOT BOT 0 PWL(0 0
+ 1850n 0 1850.5n {fs/2} 1920n {fs/2} 1920.5n 0
+ 1950n 0 1950.5n {fs/2} 2020n {fs/2} 2020.5n 0
+ 2050n 0 2050.5n {-fs/2} 2120n {-fs/2} 2120.5n 0
+ 2150n 0 2150.5n {-fs/2} 2220n {-fs/2} 2220.5n 0
+ 2250n 0 2250.5n {fs/2} 2320n {fs/2} 2320.5n 0
+ 2450n 0 2450.5n {fs/2} 2920n {fs/2} 2920.5n 0
+ 3050n 0 3050.5n {-fs/2} 3520n {-fs/2} 3520.5n 0)
EBOTP BOTPS 0 BOT 0 1
EBOTN BOTNS 0 BOT 0 -1
RBOTP BOTPS BOTP 50
RBOTN BOTNS BOTN 50

* sampler
.include benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

.tran 0.2n 3560n
.options method=gear
.save v(outp) v(outn) v(xdut.p2)

.control
run
let vd = v(outp) - v(outn)
let p2 = v(xdut.p2)
let half = supply/2

* holds of samples 18 to 30, by the CLK fall 10 ns after each search time
let ref_pos = 2440n
let ref_neg = 3040n
compose pos values 1840n 1940n 2240n
compose neg values 2040n 2140n
let like_pos = 1940n
let opp_pos = 2240n
let like_neg = 2140n
let opp_neg = 2040n
source scripts/settle.ctl

* waveform for the datasheet, time counted from the stretched positive hold
let since = time - tref_pos
linearize since vd p2
wrdata settle_wave.txt since vd p2
.endc
.end
