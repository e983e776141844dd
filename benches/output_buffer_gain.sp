* differential gain of the drawn output_buffer
* ---------------------------------------------------------------- *
* output_buffer_gain.sp  buffer differential gain at 4 GHz         *
* ---------------------------------------------------------------- *

.include $ROOT/benches/rf_fixture.sp

* ---------------------------------------------------------------- supplies, enables and the reset code
* The buffer has a supply of its own, so that buffer_ma leaves out the bias and the DAC.
vsupply     vdd     0 {vdd}
vbuffer     vdd_buf 0 {vdd}
vmixer      vmix    0 {vdd}
venable     en      0 {vdd}
vtrim0      trim0   0 0
vtrim1      trim1   0 0
vtrim2      trim2   0 0
vtrim3      trim3   0 {vdd}

* ---------------------------------------------------------------- blocks
xbias       en en vbp vb vbg vbn ib_dac pd vdd 0 bias_gen
xdac        trim0 trim1 trim2 trim3 en ib_dac vtune vdd 0 tune_dac
xbuffer     inp inn outp outn vbg vbn vdd_buf 0 output_buffer

* ---------------------------------------------------------------- 50 ohm source, each side
vsource_p   source_p 0 dc 0 ac 0.5
vsource_n   source_n 0 dc 0 ac 0.5 180
rsource_p   source_p inp 50
rsource_n   source_n inn 50

* ---------------------------------------------------------------- mixer and 50 ohm port behind a DC block, each side
xmixer      outp outn vmix 0 mixer_load
xblock_p    outp tee_p cparasitic c=100p
xblock_n    outn tee_n cparasitic c=100p
rload_p     tee_p 0 50
rload_n     tee_n 0 50

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vbuffer)
op
let buffer_ma = -i(vbuffer)*1e3
let output_v = v(outp)
echo buffer_ma = $&buffer_ma
echo output_v = $&output_v
ac lin 1 4g 4g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = mean(gain)
echo gain_db = $&gain_db
.endc
.end
