* power-down supply current of the gonpeak macro
* ---------------------------------------------------------------- *
* pdown.sp  power-down supply current with the clock running       *
* ---------------------------------------------------------------- *

.include $ROOT/benches/gonpeak_sequencer.sp
.include $ROOT/benches/macro_fixture.sp

* ---------------------------------------------------------------- enable held low
venable      enable_source  vss  0

* ---------------------------------------------------------------- RF inputs, no tone
rsource_p    inp  vss  50
rsource_n    inn  vss  50

.control
set num_threads=1
save i(vsupply)
tran 1n 2u
meas tran supply_current avg i(vsupply) from=1u to=2u
let idd_ua = -supply_current * 1e6
print idd_ua
.endc

.end
