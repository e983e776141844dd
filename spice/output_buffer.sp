* ---------------------------------------------------------------- *
* output_buffer.sp  source-follower buffer to the mixer            *
* ---------------------------------------------------------------- *

.subckt output_buffer inp inn outp outn vbg vbn vdd vss

* coupling and gate bias
xcin_p    inp gate_p cap_cmim w=60u l=60u                        $ 5.4 pF, large beside the follower's gate
xcin_n    inn gate_n cap_cmim w=60u l=60u
xbias_p   vbg gate_p vss rppd w=0.5u l=9u                        $ about 5 kohm
xbias_n   vbg gate_n vss rppd w=0.5u l=9u

* followers from vbg
xfollow_p vdd gate_p outp vss sg13_lv_nmos w=104u l=0.13u ng=20  $ 4 mA, output near 0.33 V
xfollow_n vdd gate_n outn vss sg13_lv_nmos w=104u l=0.13u ng=20

* sinks from vbn
xsink_p   outp vbn vss vss sg13_lv_nmos w=104u l=0.3u ng=20
xsink_n   outn vbn vss vss sg13_lv_nmos w=104u l=0.3u ng=20

* wire loads
xwire_gp  gate_p vss cparasitic c=20f
xwire_gn  gate_n vss cparasitic c=20f
xwire_op  outp vss cparasitic c=30f
xwire_on  outn vss cparasitic c=30f

.ends output_buffer
