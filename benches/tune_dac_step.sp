* least step of the drawn tune_dac between adjacent codes
* ---------------------------------------------------------------- *
* tune_dac_step.sp  tune DAC output at each of its 16 codes        *
* ---------------------------------------------------------------- *

* ---------------------------------------------------------------- supply, enable and the string current
vsupply     vdd   0 {vdd}
venable     en    0 {vdd}
isink       ib    0 25u

* ---------------------------------------------------------------- code
* One DC point a code. The trim pins follow the swept code through behavioural sources; the half
* added before floor() keeps each point clear of the rounding edge.
vcode       code  0 0
btrim0      trim0 0 v = {vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
btrim1      trim1 0 v = {vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
btrim2      trim2 0 v = {vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
btrim3      trim3 0 v = {vdd}*floor((v(code)+0.5)/8)

* ---------------------------------------------------------------- block
xdac        trim0 trim1 trim2 trim3 en ib vtune vdd 0 tune_dac

.control
set num_threads=1
save v(vtune)
dc vcode 0 15 1
let level = v(vtune)
let step = level[0,14] - level[1,15]
let step_min_mv = 1e3*vecmin(step)
let step_max_mv = 1e3*vecmax(step)
let span_mv = 1e3*(level[0] - level[15])
echo step_min_mv = $&step_min_mv
echo step_max_mv = $&step_max_mv
echo span_mv = $&span_mv
.endc
.end
