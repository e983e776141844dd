* ---------------------------------------------------------------- *
* macro_fixture.sp  macro on its supplies, clock, pads and ports   *
* ---------------------------------------------------------------- *

.include $ROOT/spice/gonpeak.sp
.include $ROOT/benches/rf_fixture.sp

* ---------------------------------------------------------------- supplies
vsupply      vdd   vss  {vdd}
vmixer       vmix  vss  {vdd}                  $ own source, so the macro's current leaves out the mixer
vground      vss   0    0

* ---------------------------------------------------------------- clock and enable
* The clock is high for 15 ns, not 15.125 ns, because ngspice 45 stops with
* 'timestep too small' at the second falling edge of the exact half period.
vclock       clock_source   vss  pulse(0 {vdd} 0 0.5n 0.5n 15n 31.25n)
rclock       clock_source   clk  50
renable      enable_source  en   50

* ---------------------------------------------------------------- input pads
xpad_p       inp  vss  rf_pad
xpad_n       inn  vss  rf_pad

* ---------------------------------------------------------------- macro, reset code 8
xdut         inp inn outp outn en clk vss vss vss vdd ready vdd vss  gonpeak

* ---------------------------------------------------------------- output ports
cblock_p     outp    port_p  20p               $ 1 ns with the port, short against the wake-up
cblock_n     outn    port_n  20p
rport_p      port_p  vss     50
rport_n      port_n  vss     50
xmixer       outp outn vmix vss  mixer_load
xready_wire  ready vss  cparasitic c=20f

.options method=gear
