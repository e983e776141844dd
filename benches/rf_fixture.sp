* ---------------------------------------------------------------- *
* rf_fixture.sp  input pads and mixer load of the RF benches       *
* ---------------------------------------------------------------- *

* input pad, one side
.subckt rf_pad pad vss
xpad pad vss cparasitic c=150f                        $ bond pad and ESD, as the specification states
.ends rf_pad

* mixer transconductor pair on its own supply vmix
.subckt mixer_load inp inn vmix vss
xcouple_p inp gate_p cap_cmim w=18u l=18u             $ 0.49 pF, corner near 70 MHz with the gate resistor
xcouple_n inn gate_n cap_cmim w=18u l=18u
xbias_p   vbias gate_p vss rppd w=0.5u l=10u         $ about 5 kohm gate feed
xbias_n   vbias gate_n vss rppd w=0.5u l=10u
xtop      vmix vbias vss rppd w=0.5u l=10u           $ divider sets the gates near 0.55 V
xbottom   vbias vss vss rppd w=0.5u l=8.5u
xdecouple vbias vss cap_cmim w=20u l=20u
xgm_p     vmix gate_p vss vss sg13_lv_nmos w=24u l=0.13u ng=12   $ 1 mA a side, Cgs about 40 fF
xgm_n     vmix gate_n vss vss sg13_lv_nmos w=24u l=0.13u ng=12
.ends mixer_load
