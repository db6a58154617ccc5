* holds: worst held value against half the sample, over a run of holds
.control
* inputs: vd, vs, p2, clk, half, tstart, tstop (all vectors)
* Each hold is read 45 ns after P2 rises and 3 ns after the next CLK rise,
* the ADC's sampling edge plus the output hold time.
let worst = 0
let count = 0
let t = tstart
while t lt tstop
  let at = t + 45n
  meas tran held find vd at=$&at
  meas tran sample find vs at=$&at
  let worst = max(worst, abs(held - 0.5*sample))
  meas tran tadc when clk=$&half rise=1 td=$&at
  let at = tadc + 3n
  meas tran held_late find vd at=$&at
  let worst = max(worst, abs(held_late - 0.5*sample))
  let count = count + 1

* A failed measure keeps its old value, so t is parked at tstop first: the
* loop ends after the last hold instead of repeating it.
  let at = t + 60n
  let t = tstop
  meas tran t when p2=$&half rise=1 td=$&at
end
let transfer_error_mv = 2000*worst
echo "holds_checked = $&count"
echo "transfer_error_mv = $&transfer_error_mv"
.endc
