holds: the output has the wrong sign
VCLK CLK 0 PULSE(0 1.8 0 0.5n 0.5n 49.5n 100n)
VP2 P2 0 PULSE(0 1.8 51.5n 0.5n 0.5n 49n 100n)
VVS VS 0 PWL(0 0 40n 0 40.5n 0.8 140n 0.8 140.5n -0.4 240n -0.4 240.5n 0.2 340n 0.2 340.5n -0.8)
VVD VD 0 PWL(0 0 40n 0 40.5n -0.4 140n -0.4 140.5n 0.2 240n 0.2 240.5n -0.1 340n -0.1 340.5n 0.4)
.tran 0.1n 460n
.control
run
let vd = v(vd)
let vs = v(vs)
let p2 = v(p2)
let clk = v(clk)
let half = 0.9
let tstart = 51.75n
let tstop = 400n
source scripts/holds.ctl
.endc
.end
