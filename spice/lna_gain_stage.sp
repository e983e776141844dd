* ---------------------------------------------------------------- *
* lna_gain_stage.sp  second common-source gain stage               *
* ---------------------------------------------------------------- *

.subckt lna_gain_stage inp inn outp outn vb vdd vss

* coupling and gate bias
xcin_p    inp gate_p cap_cmim w=30u l=30u                        $ 1.35 pF against the 5 kohm feed, corner 24 MHz
xcin_n    inn gate_n cap_cmim w=30u l=30u
xbias_p   vb gate_p vss rppd w=0.5u l=9u                         $ about 5 kohm
xbias_n   vb gate_n vss rppd w=0.5u l=9u

* common source from vb
xcs_p     outp gate_p vss vss sg13_lv_nmos w=54.5u l=0.13u ng=21 $ 3.8 mA at high density, Cgs small for stage 1
xcs_n     outn gate_n vss vss sg13_lv_nmos w=54.5u l=0.13u ng=21

* drain loads
xload_p   vdd outp vss rppd w=4u l=2.6u                          $ about 200 ohm, drain near 0.5 V at typ
xload_n   vdd outn vss rppd w=4u l=2.6u


.ends lna_gain_stage
