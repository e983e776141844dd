* differential gain of the drawn lna_core
* ---------------------------------------------------------------- *
* lna_core_gain.sp  core differential gain at 4 GHz                *
* ---------------------------------------------------------------- *

* ---------------------------------------------------------------- supply, enables and the reset code
vsupply     vdd   0 {vdd}
venable     en    0 {vdd}
vtrim0      trim0 0 0
vtrim1      trim1 0 0
vtrim2      trim2 0 0
vtrim3      trim3 0 {vdd}

* ---------------------------------------------------------------- blocks
xbias       en en vbp vb vbg vbn ib_dac pd vdd 0 bias_gen
xdac        trim0 trim1 trim2 trim3 en ib_dac vtune vdd 0 tune_dac
xcore       inp inn outp outn vtune vbp vb pd vdd 0 lna_core
xbuffer     outp outn bufp bufn vbg vbn vdd 0 output_buffer

* ---------------------------------------------------------------- 50 ohm source and load, each side
vsource_p   source_p 0 dc 0 ac 0.5
vsource_n   source_n 0 dc 0 ac 0.5 180
rsource_p   source_p inp 50
rsource_n   source_n inn 50
xblock_p    bufp tee_p cparasitic c=100p
xblock_n    bufn tee_n cparasitic c=100p
rload_p     tee_p 0 50
rload_n     tee_n 0 50

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vsupply)
op
let supply_ma = -i(vsupply)*1e3
echo supply_ma = $&supply_ma
ac lin 1 4g 4g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = mean(gain)
echo gain_db = $&gain_db
.endc
.end
