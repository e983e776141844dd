* tune reference current of the drawn bias_gen over supply
* ---------------------------------------------------------------- *
* bias_gen_current.sp  tune current out of ib_dac against supply   *
* ---------------------------------------------------------------- *

* ---------------------------------------------------------------- supply and enables
* The enables follow the supply, which the sweep takes over the specified range.
vsupply     vdd     0 {vdd}
venable     vdd     en 0

* ---------------------------------------------------------------- block
* ib_dac is held at 0.6 V, inside the range that the DAC's string foot spans, so that only
* the block's own supply rejection moves the current.
xbias       en en vbp vb vbg vbn ib_dac pd vdd 0 bias_gen
vdac        ib_dac  0 0.6

.control
set num_threads=1
save i(vdac)
dc vsupply 1.08 1.32 0.12
let ib = -i(vdac)*1e6
let ib_low_ua = ib[0]
let ib_ua = ib[1]
let ib_high_ua = ib[2]
let shift_pct = 100*maximum(abs(ib - ib_ua))/ib_ua
echo ib_low_ua = $&ib_low_ua
echo ib_ua = $&ib_ua
echo ib_high_ua = $&ib_high_ua
echo shift_pct = $&shift_pct
.endc
.end
