settle: the full-scale sample is missing
* Holds 1 to 5 are +FS after zero, +FS, -FS, -FS and +FS; holds 6 and 11 are
* the stretched +FS and -FS references.
VP2 P2 0 PWL(0n 0 151.5n 0 152n 1.8 201.5n 1.8 202n 0 251.5n 0 252n 1.8 301.5n 1.8 302n 0 351.5n 0 352n 1.8 401.5n 1.8 402n 0 451.5n 0 452n 1.8 501.5n 1.8 502n 0 551.5n 0 552n 1.8 601.5n 1.8 602n 0 651.5n 0 652n 1.8 1101.5n 1.8 1102n 0 1151.5n 0 1152n 1.8 1601.5n 1.8 1602n 0)
VVD VD 0 PWL(0n 0 151.5n 0 152n 0.4001 251.5n 0.4001 252n 0.4 351.5n 0.4 352n -0.4003 451.5n -0.4003 452n -0.4 551.5n -0.4 552n 0.4002 651.5n 0.4002 652n 0.412 681.5n 0.412 682n 0.41 1151.5n 0.41 1152n -0.403 1171.5n -0.403 1172n -0.4)
.tran 0.1n 1650n
.control
run
let vd = v(vd)
let p2 = v(p2)
let half = 0.9
let ref_pos = 640n
let ref_neg = 1140n
compose pos values 140n 240n 540n
compose neg values 340n 440n
let like_pos = 240n
let opp_pos = 540n
let like_neg = 440n
let opp_neg = 340n
source scripts/settle.ctl
.endc
.end
