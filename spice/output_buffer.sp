* ---------------------------------------------------------------- *
* output_buffer.sp  source-follower buffer to the mixer            *
* ---------------------------------------------------------------- *

.subckt output_buffer inp inn outp outn vbg vbn vdd vss

* coupling and gate bias
* The stage-2 drain falls about 0.5 V when the core wakes, and the coupling caps pass that step
* to vbg. Their charge must come from vbg's 100 uA, so they are kept near 3 pF, not larger.
xcin_p    inp gate_p cap_cmim w=44u l=44u                        $ 2.9 pF, 0.3 dB against the follower gate
xcin_n    inn gate_n cap_cmim w=44u l=44u
xbias_p   vbg gate_p vss rppd w=0.5u l=9u                        $ about 5 kohm, 15 ns with the coupling cap
xbias_n   vbg gate_n vss rppd w=0.5u l=9u

* followers from vbg, each in an isolated p-well with its body on its source
* The wells' NWell rings and nBuLay sit on vdd. The kit's isolbox junctions are left out, because
* the LVS that signs this cell off has no isolbox device. A schematic trial with them lost about
* 0.1 dB of buffer gain.
xfollow_p vdd gate_p outp outp sg13_lv_nmos w=208u l=0.13u ng=40 $ 4.9 mA at lower density for gm, output near 0.3 V
xfollow_n vdd gate_n outn outn sg13_lv_nmos w=208u l=0.13u ng=40

* sinks from vbn
xsink_p   outp vbn vss vss sg13_lv_nmos w=166.4u l=0.3u ng=32
xsink_n   outn vbn vss vss sg13_lv_nmos w=166.4u l=0.3u ng=32

.ends output_buffer
