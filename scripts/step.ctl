* step: overshoot of a loop's response to a small step
.control
* inputs: resp, the response; tstep, when the step is applied; tend, the end
* of the run, by which the response must have settled; step names the figures
let before_from = tstep - 10n
let after_from = tend - 50n
meas tran step_before avg resp from=$&before_from to=$&tstep
meas tran step_peak max resp from=$&tstep to=$&tend
meas tran step_after avg resp from=$&after_from to=$&tend
let step_mv = 1000*(step_after - step_before)

* A response that falls or stays put answers the step the wrong way, so it
* gets 1000%.
let rising = step_mv gt 0.01
let overshoot_pct = rising*100*(step_peak - step_after)/(step_after - step_before + 1 - rising) + 1000*(1 - rising)
echo "{$step}_step_mv = $&step_mv"
echo "{$step}_overshoot_pct = $&overshoot_pct"
.endc
