step: a series RLC with a known damping ratio
* L = 1 uH, C = 1 nF and R = 19 ohm give a damping ratio of 0.3004, so the
* capacitor overshoots a 4 mV step by exp(-pi*0.3004/sqrt(1 - 0.3004^2)),
* 37.18%.
VIN IN 0 PWL(0 0 100n 0 100.01n 4m)
R1 IN A 19
L1 A B 1u
C1 B 0 1n
.tran 0.2n 5u
.control
run
let resp = v(b)
let tstep = 100n
let tend = 5u
set step = known
source scripts/step.ctl
.endc
.end
