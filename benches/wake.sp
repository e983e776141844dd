* wake-up, tone gain and active power of the gonpeak macro
* ---------------------------------------------------------------- *
* wake.sp  wake-up, tone gain and active power of the macro        *
* ---------------------------------------------------------------- *

.include $ROOT/benches/sequencer_cosim.sp
.include $ROOT/benches/macro_fixture.sp

* ---------------------------------------------------------------- enable at 20 ns
venable      enable_source  vss  pwl(0 0 20n 0 20.5n {vdd})

* current tolerance
* With the default 1 pA the slow_cold run stopped on 'timestep too small' 15 ns after core_en,
* where every node was smooth. 100 pA is far below the bias currents that the run settles.
.options abstol=1e-10

* ---------------------------------------------------------------- RF inputs
* -40 dBm available from 50 ohm is 6.325 mV peak open circuit, per side.
vtone_p      tone_p  vss  sin(0 6.325m 4G 0 0 0)
vtone_n      tone_n  vss  sin(0 6.325m 4G 0 0 180)
rsource_p    tone_p  inp  50
rsource_n    tone_n  inn  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tone_p) v(tone_n) v(outp) v(outn) v(en) v(xdut.bias_en) v(xdut.core_en) v(ready) i(vsupply)
tran 10p 650n 0 10p
linearize v(tone_p) v(tone_n) v(outp) v(outn) v(en) v(xdut.bias_en) v(xdut.core_en) v(ready) i(vsupply)
wrdata wake.txt v(tone_p) v(tone_n) v(outp) v(outn) v(en) v(xdut.bias_en) v(xdut.core_en) v(ready) i(vsupply)
.endc

.end
