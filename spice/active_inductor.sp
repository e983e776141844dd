* ---------------------------------------------------------------- *
* active_inductor.sp  Q-enhanced gyrator-C active inductor         *
* ---------------------------------------------------------------- *

* The two stages take different sizes and finger counts, so the cell carries them as
* parameters; the defaults are the stage-2 inductor.
.subckt active_inductor p n vtune pd vdd vss
+ wtune=30u ltune=0.2u ntune=15 wgyr=32u lgyr=0.2u ngyr=16 wfol=64u lfol=0.2u nfol=32
+ wsink=11u nsink=6 wcross=45u ncross=22 wcouple=32u

* coupling to the stage node
xcouple_p   p port_p cap_cmim w={wcouple} l={wcouple}
xcouple_n   n port_n cap_cmim w={wcouple} l={wcouple}

* tune sources
xtune_p     x_p vtune vdd vdd sg13_lv_pmos w={wtune} l={ltune} ng={ntune}
xtune_n     x_n vtune vdd vdd sg13_lv_pmos w={wtune} l={ltune} ng={ntune}

* gyrator
xgyrator_p  x_p port_p vss vss sg13_lv_nmos w={wgyr} l={lgyr} ng={ngyr}
xgyrator_n  x_n port_n vss vss sg13_lv_nmos w={wgyr} l={lgyr} ng={ngyr}
xfollow_p   vdd x_p port_p vss sg13_lv_nmos w={wfol} l={lfol} ng={nfol}  $ sets L with the gyrator, C_X / (gm_g gm_f)
xfollow_n   vdd x_n port_n vss sg13_lv_nmos w={wfol} l={lfol} ng={nfol}

* port sinks, biased from the port common mode
* Sinks and cross pair share the gyrator's gate voltage, so every current is a ratio of the tune current.
xsink_p     port_p common vss vss sg13_lv_nmos w={wsink} l={lgyr} ng={nsink}
xsink_n     port_n common vss vss sg13_lv_nmos w={wsink} l={lgyr} ng={nsink}
xsense_p    port_p common vss rppd w=0.5u l=20u                         $ about 10 kohm, the differential signal cancels at common
xsense_n    port_n common vss rppd w=0.5u l=20u
xfilter     common vss cap_cmim w=10u l=10u

* negative resistance
xcross_p    port_p port_n vss vss sg13_lv_nmos w={wcross} l={lgyr} ng={ncross}
xcross_n    port_n port_p vss vss sg13_lv_nmos w={wcross} l={lgyr} ng={ncross}

* power-down clamps
xclamp_p    x_p pd vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_n    x_n pd vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
xwire_xp    x_p vss cparasitic c=5f
xwire_xn    x_n vss cparasitic c=5f
xwire_pp    port_p vss cparasitic c=15f
xwire_pn    port_n vss cparasitic c=15f

.ends active_inductor
