* loopgain: Middlebrook's double injection to loop gain, phase margin and sign
.control
* inputs: tv = -v(return)/v(forward) from the voltage injection, iz = the
* current through the series source from the current injection of 1 A, both
* over the same sweep; loop names the loop in the printed figures
let ti = iz/(1 - iz)
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac ugf when t_db=0 fall=1
meas ac ph find t_ph when t_db=0 fall=1

* A loop that is positive feedback at the low end gets a margin of -180, so
* no row can pass it on a phase that happens to look fine.
let loop_sign = 2*(real(t[0]) gt 0) - 1
let pm = (180 + ph)*(loop_sign gt 0) - 180*(loop_sign lt 0)
let ugf_mhz = ugf/1e6
echo "pm_{$loop}_deg = $&pm"
echo "{$loop}_sign = $&loop_sign"
echo "ugf_{$loop}_mhz = $&ugf_mhz"
.endc
