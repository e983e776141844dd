* ---------------------------------------------------------------- *
* bias_gen.sp  constant-gm bias with start-up and headers          *
* ---------------------------------------------------------------- *

.subckt bias_gen bias_en core_en vbp vb vbg vbn ib_dac pd vdd vss

* ---------------------------------------------------------------- *
* enable inverters                                                 *
* ---------------------------------------------------------------- *
xbias_off_p  bias_off bias_en vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xbias_off_n  bias_off bias_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xcore_off_p  core_off core_en vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xcore_off_n  core_off core_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xpd_p        pd       core_en vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ drives the X-node clamps of both inductors
xpd_n        pd       core_en vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

* header
* One header feeds the core and every PMOS mirror, so its drop cancels in the mirror ratios.
xheader      core_supply bias_off vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8   $ 16 mV at 200 uA, L=0.2u to cut fast_hot leakage

* ---------------------------------------------------------------- *
* constant-gm core                                                 *
* ---------------------------------------------------------------- *
xcore_p_left   nmos_gate pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4   $ long L for mirror accuracy
xcore_p_right  pmos_gate pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xcore_n_left   nmos_gate nmos_gate vss         vss sg13_lv_nmos w=2u l=0.5u ng=1   $ unit of every NMOS copy
xcore_n_right  pmos_gate nmos_gate degeneration vss sg13_lv_nmos w=8u l=0.5u ng=4  $ K = 4
* The core resistor is three quarters rppd and one quarter rsil. The rsil share flattens the
* reference over temperature, so the tune current holds the inductors' gm at -40 C.
xcore_r        degeneration mid_r vss rppd w=1u l=12u
xcore_rsil     mid_r vss vss rsil w=0.5u l=75u                                   $ sets 25 uA at typ

* core clamps
xclamp_pgate   pmos_gate bias_en core_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xclamp_ngate   nmos_gate bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------- *
* start-up                                                         *
* ---------------------------------------------------------------- *
* The pull-up keeps drawing about 0.5 uA once the core runs, because the detector holds its drain low.
xstart_pull    startup_gate vss core_supply vdd sg13_lv_pmos w=0.15u l=8u ng=1   $ weak, sets the residual current
xstart_detect  startup_gate nmos_gate vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     $ sinks several uA once running
xstart_inject  pmos_gate startup_gate nmos_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstart_clamp   startup_gate bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------- *
* NMOS lines, fed by PMOS copies                                   *
* ---------------------------------------------------------------- *
xvb_copy       vb_feed  pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvb_copy2      vb_feed  pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvb_switch     vb       core_off  vb_feed     vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvb_diode      vb       vb        vss         vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ 62 uA/um, the stage-2 device density
xvb_clamp      vb       core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvb_cap        vb       vss       cap_cmim w=26u l=26u                              $ 1 pF, tau near 10 ns

xvbn_copy      vbn_feed pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvbn_switch    vbn      core_off  vbn_feed    vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvbn_diode     vbn      vbn       vss         vss sg13_lv_nmos w=1.02u l=0.3u ng=1   $ 25 uA/um, the buffer sink density
xvbn_clamp     vbn      core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvbn_cap       vbn      vss       cap_cmim w=26u l=26u                              $ 1 pF

* Four units in parallel set vbg, because one unit on its own source resistor is near 14 kohm
* and would give a 30 ns time constant with the buffer's gate load.
xvbg_copy1     vbg_feed pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvbg_copy2     vbg_feed pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvbg_copy3     vbg_feed pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvbg_copy4     vbg_feed pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xvbg_switch    vbg      core_off  vbg_feed    vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ 100 uA at a few mV
xvbg_diode1    vbg      vbg       vbg_source  vss sg13_lv_nmos w=0.64u l=0.13u ng=1  $ 39 uA/um, the buffer follower density
xvbg_diode2    vbg      vbg       vbg_source  vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_diode3    vbg      vbg       vbg_source  vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_diode4    vbg      vbg       vbg_source  vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_r         vbg_source vss vss rppd w=1u l=11u                                    $ 0.30 V at 100 uA, typ
xvbg_clamp     vbg      core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvbg_cap       vbg      vss       cap_cmim w=26u l=26u                              $ 1 pF

* ---------------------------------------------------------------- *
* vbp and ib_dac, fed by NMOS copies                               *
* ---------------------------------------------------------------- *
xvbp_copy      vbp_sink nmos_gate vss         vss sg13_lv_nmos w=5u l=0.5u ng=2   $ 2.5 units, 62 uA
xvbp_switch    vbp      core_en   vbp_sink    vss sg13_lv_nmos w=2u l=0.13u ng=1
xvbp_diode     vbp      vbp       vdd         vdd sg13_lv_pmos w=1.5u l=0.2u ng=1    $ 41 uA/um, the stage-1 load density
xvbp_clamp     vbp      core_en   vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xvbp_cap       vdd      vbp       cap_cmim w=36u l=36u                              $ 2 pF to vdd, tau near 5 ns

xib_copy       ib_sink  nmos_gate vss         vss sg13_lv_nmos w=2u l=0.5u ng=1   $ 1 unit, 25 uA
xib_switch     ib_dac   core_en   ib_sink     vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends bias_gen
