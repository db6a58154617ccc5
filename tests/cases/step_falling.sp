step: the known RLC driven the wrong way
* The same RLC as step_known.sp, stepped down by 4 mV.
VIN IN 0 PWL(0 0 100n 0 100.01n -4m)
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
