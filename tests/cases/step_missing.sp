step: no response vector, so no figure
VIN IN 0 PWL(0 0 100n 0 100.01n 4m)
R1 IN B 1k
C1 B 0 20p
.tran 0.2n 1u
.control
run
let tstep = 100n
let tend = 1u
set step = known
source scripts/step.ctl
.endc
.end
