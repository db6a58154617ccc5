* settle: error, memory and settling time of full-scale transfers
.control
* inputs: vd, p2, half, sample (the full-scale sample, 0.8 V) and search
* times that each lie just before a hold starts. ref_pos and ref_neg: the
* stretched holds after a zero sample, whose value 400 ns in is the reference. pos and neg: the other holds of each sign.
* like_pos, opp_pos, like_neg, opp_neg: a sample after a like and after an
* opposite one.

* references
meas tran tref_pos when p2=$&half rise=1 td=$&ref_pos
meas tran tref_neg when p2=$&half rise=1 td=$&ref_neg
let at = tref_pos + 400n
meas tran final_pos find vd at=$&at
let at = tref_neg + 400n
meas tran final_neg find vd at=$&at

* gain, held output over the sample, from the two references
let gain = (final_pos - final_neg)/(2*sample)
echo "gain = $&gain"

* every hold 45 ns in, against the reference of its sign
let at = tref_pos + 45n
meas tran held find vd at=$&at
let worst = abs(held - final_pos)
let at = tref_neg + 45n
meas tran held find vd at=$&at
let worst = max(worst, abs(held - final_neg))
let index = 0
while index lt length(pos)
  let search = pos[$&index]
  meas tran start when p2=$&half rise=1 td=$&search
  let at = start + 45n
  meas tran held find vd at=$&at
  let worst = max(worst, abs(held - final_pos))
  let index = index + 1
end
let index = 0
while index lt length(neg)
  let search = neg[$&index]
  meas tran start when p2=$&half rise=1 td=$&search
  let at = start + 45n
  meas tran held find vd at=$&at
  let worst = max(worst, abs(held - final_neg))
  let index = index + 1
end
let error_mv = 2000*worst
echo "error_mv = $&error_mv"

* memory: the same sample after a like and after an opposite one
meas tran start when p2=$&half rise=1 td=$&like_pos
let at = start + 45n
meas tran held_like_pos find vd at=$&at
meas tran start when p2=$&half rise=1 td=$&opp_pos
let at = start + 45n
meas tran held_opp_pos find vd at=$&at
meas tran start when p2=$&half rise=1 td=$&like_neg
let at = start + 45n
meas tran held_like_neg find vd at=$&at
meas tran start when p2=$&half rise=1 td=$&opp_neg
let at = start + 45n
meas tran held_opp_neg find vd at=$&at
let memory_mv = 2000*max(abs(held_like_pos - held_opp_pos), abs(held_like_neg - held_opp_neg))
echo "memory_mv = $&memory_mv"

* settling to 0.8 mV input-referred, in the stretched holds
let dev_pos = abs(vd - final_pos)
let dev_neg = abs(vd - final_neg)
let until = tref_pos + 400n
meas tran last_pos when dev_pos=0.4m cross=last from=$&tref_pos to=$&until
let until = tref_neg + 400n
meas tran last_neg when dev_neg=0.4m cross=last from=$&tref_neg to=$&until
let settle_ns = 1e9*max(last_pos - tref_pos, last_neg - tref_neg)
echo "settle_ns = $&settle_ns"
.endc
