* ---------------------------------------------------------------- *
* active_inductor.sp  Q-enhanced gyrator-C active inductor         *
* ---------------------------------------------------------------- *

* Common-gate and common-source gyrator, seen at port as L = C_X / (gm_cg gm_cs) with the
* common-gate gm as its loss. X sits at one common-source VGS, so the tune PMOS keeps its
* saturation margin at 1.08 V. The sizes below are the stage-2 cell's, and stage 1 passes its own.
.subckt active_inductor p n vtune pd vdd vss
+ wcouple=40u wtune=8u ntune=4 wcg=24u lcg=0.26u ncg=6 wcs=16u ncs=8
+ wcross=20u ncross=10 wcc=16u wrep=2u nrep=1 wrepcs=1.25u lrepr=10u

* coupling to the stage node
xcouple_p   p port_p cap_cmim w={wcouple} l={wcouple}
xcouple_n   n port_n cap_cmim w={wcouple} l={wcouple}

* tune sources
xtune_p     x_p vtune vdd vdd sg13_lv_pmos w={wtune} l=0.2u ng={ntune}  $ L of the DAC replica, so the code sets its current
xtune_n     x_n vtune vdd vdd sg13_lv_pmos w={wtune} l=0.2u ng={ntune}

* gyrator
xcg_p       x_p vcg port_p vss sg13_lv_nmos w={wcg} l={lcg} ng={ncg}     $ long L for low drain conductance at X
xcg_n       x_n vcg port_n vss sg13_lv_nmos w={wcg} l={lcg} ng={ncg}
xcs_p       port_p x_p vss vss sg13_lv_nmos w={wcs} l=0.13u ng={ncs}
xcs_n       port_n x_n vss vss sg13_lv_nmos w={wcs} l=0.13u ng={ncs}

* negative resistance
* The cross pair's gates are AC-coupled and biased from vtune, so each cross device is a copy
* of the tune source. A DC-coupled pair on a tail does not fit above the port at 1.08 V.
xcross_p    port_p gate_p vdd vdd sg13_lv_pmos w={wcross} l=0.2u ng={ncross}  $ cancellation ratio near 0.3, 0.4 at 3 sigma
xcross_n    port_n gate_n vdd vdd sg13_lv_pmos w={wcross} l=0.2u ng={ncross}
xcc_p       port_n gate_p cap_cmim w={wcc} l={wcc}
xcc_n       port_p gate_n cap_cmim w={wcc} l={wcc}
xcb_p       vtune gate_p vss rppd w=0.5u l=30u                            $ about 16 kohm
xcb_n       vtune gate_n vss rppd w=0.5u l=30u

* common-gate bias, a half-cell replica at the tune current
xrep_tune   vcg vtune vdd vdd sg13_lv_pmos w={wrep} l=0.2u ng={nrep}
xrep_r      vcg rep_x vss rppd w=0.5u l={lrepr}
xrep_cs     rep_x rep_x vss vss sg13_lv_nmos w={wrepcs} l=0.13u ng=1
xrep_cap    vcg vss cap_cmim w=18u l=18u

* power-down clamps
xclamp_p    x_p pd vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_n    x_n pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends active_inductor
