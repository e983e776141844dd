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
* One header feeds both cores and every PMOS mirror, so its drop cancels in the mirror ratios.
xheader      core_supply bias_off vdd vdd sg13_lv_pmos w=80u l=0.2u ng=16  $ 20 mV at 0.6 mA, L=0.2u to cut fast_hot leakage
* With the header off nothing but leakage sets core_supply, so the gate clamps lose their drive
* and the power-down operating point at ss -40 C can fail. The pull-down holds it at vss.
xheader_pull core_supply bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, sinks only the header's leakage

* ---------------------------------------------------------------- *
* tune reference                                                   *
* ---------------------------------------------------------------- *
xcore_p_left   nmos_gate pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4   $ long L, the tune current holds to 2 % over supply
xcore_p_right  pmos_gate pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xcore_n_left   nmos_gate nmos_gate vss         vss sg13_lv_nmos w=2.8u l=0.7u ng=1
xcore_n_right  core_right nmos_gate degeneration vss sg13_lv_nmos w=11.2u l=0.7u ng=4  $ K = 4

* right-branch cascode
* The right device's drain would otherwise follow vdd, and its drain conductance moved the
* current by 6 % from 1.08 to 1.32 V. The wide diode puts its drain near the left diode's level.
xcore_cascode  pmos_gate core_cascode_gate core_right vss sg13_lv_nmos w=6u l=0.5u ng=2
xcore_cas_copy core_cascode_gate pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4
xcore_cas_wide core_cascode_gate core_cascode_gate core_cascode_mid vss sg13_lv_nmos w=32u l=0.5u ng=2
xcore_cas_unit core_cascode_mid core_cascode_mid vss vss sg13_lv_nmos w=2.8u l=0.7u ng=1
* The core resistor is three quarters rppd and one quarter rsil. The rsil share flattens the
* tune current over temperature, so the inductors' gm holds at -40 C.
xcore_r        degeneration mid_r vss rppd w=1u l=11.5u
xcore_rsil     mid_r vss vss rsil w=0.5u l=72u                                   $ sets 25 uA at typ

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
* tune current                                                     *
* ---------------------------------------------------------------- *
* The string's foot follows vdd, so ib comes through a long NMOS mirror whose drain
* conductance does not move it.
xib_feed       ib_mirror pmos_gate core_supply vdd sg13_lv_pmos w=16u l=1u ng=4  $ 1 unit, 25 uA
xib_diode      ib_mirror ib_mirror vss        vss sg13_lv_nmos w=16u l=4u ng=2
xib_copy       ib_sink  ib_mirror vss         vss sg13_lv_nmos w=16u l=4u ng=2
xib_switch     ib_dac   core_en   ib_sink     vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---------------------------------------------------------------- *
* stage reference                                                  *
* ---------------------------------------------------------------- *
* rppd alone sets the stages' gm, so gm R holds against the rppd loads and feedback resistors.
xstage_p_left   stage_ngate stage_pgate core_supply vdd sg13_lv_pmos w=32u l=0.5u ng=16
xstage_p_right  stage_pgate stage_pgate core_supply vdd sg13_lv_pmos w=32u l=0.5u ng=16
xstage_n_left1  stage_ngate stage_ngate vss         vss sg13_lv_nmos w=4u l=0.5u ng=1
xstage_n_left2  stage_ngate stage_ngate vss         vss sg13_lv_nmos w=4u l=0.5u ng=1
xstage_n_right  stage_right stage_ngate stage_degeneration vss sg13_lv_nmos w=32u l=0.5u ng=8 $ K = 4
xstage_r        stage_degeneration vss vss rppd w=1u l=5.6u                          $ sets 50 uA at typ


xstage_cascode  stage_pgate stage_cascode_gate stage_right vss sg13_lv_nmos w=14u l=0.5u ng=4
xstage_cas_copy stage_cascode_gate stage_pgate core_supply vdd sg13_lv_pmos w=16u l=0.5u ng=8
xstage_cas_wide stage_cascode_gate stage_cascode_gate stage_cascode_mid vss sg13_lv_nmos w=36u l=0.5u ng=4
xstage_cas_unit stage_cascode_mid stage_cascode_mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1

xstage_clamp_p  stage_pgate bias_en core_supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xstage_clamp_n  stage_ngate bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xstage_pull     stage_start vss core_supply vdd sg13_lv_pmos w=0.15u l=8u ng=1
xstage_detect   stage_start stage_ngate vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xstage_inject   stage_pgate stage_start stage_ngate vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstage_sclamp   stage_start bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------- *
* stage 2 line                                                     *
* ---------------------------------------------------------------- *
* Six repeated 1 um diodes at the stage-2 density hold the 3 sigma copy error near 10 %. The
* rppd in their drains puts them at the stage-2 drain level, not at their own gate voltage.
xvb_copy       vb_feed  stage_pgate core_supply vdd sg13_lv_pmos w=192u l=0.5u ng=96  $ 6 units, 300 uA
xvb_switch     vb       core_off  vb_feed     vdd sg13_lv_pmos w=32u l=0.13u ng=8
xvb_level      vb       vb_drain  vss rppd w=1u l=2.4u                               $ about 0.2 V
xvb_diode1     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_diode2     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_diode3     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_diode4     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_diode5     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_diode6     vb_drain vb        vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xvb_clamp      vb       core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvb_cap        vb       vss       cap_cmim w=26u l=26u                              $ 1 pF

* ---------------------------------------------------------------- *
* buffer lines                                                     *
* ---------------------------------------------------------------- *
xvbn_copy      vbn_feed stage_pgate core_supply vdd sg13_lv_pmos w=48u l=0.5u ng=24    $ 1.5 units
xvbn_switch    vbn      core_off  vbn_feed    vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvbn_diode1    vbn      vbn       vss         vss sg13_lv_nmos w=1.02u l=0.3u ng=1   $ 25 uA/um, the buffer sink density
xvbn_diode2    vbn      vbn       vss         vss sg13_lv_nmos w=1.02u l=0.3u ng=1
xvbn_diode3    vbn      vbn       vss         vss sg13_lv_nmos w=1.02u l=0.3u ng=1
xvbn_diode4    vbn      vbn       vss         vss sg13_lv_nmos w=1.02u l=0.3u ng=1
xvbn_clamp     vbn      core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvbn_cap       vbn      vss       cap_cmim w=26u l=26u                              $ 1 pF

* Four units in parallel set vbg, because one unit on its own source resistor is near 14 kohm
* and would give a 30 ns time constant with the buffer's gate load.
xvbg_copy      vbg_feed stage_pgate core_supply vdd sg13_lv_pmos w=64u l=0.5u ng=32  $ 100 uA
xvbg_switch    vbg      core_off  vbg_feed    vdd sg13_lv_pmos w=8u l=0.13u ng=2    $ 100 uA at a few mV
xvbg_diode1    vbg      vbg       vbg_source  vbg_source sg13_lv_nmos w=0.64u l=0.13u ng=1  $ 39 uA/um, the buffer follower density
xvbg_diode2    vbg      vbg       vbg_source  vbg_source sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_diode3    vbg      vbg       vbg_source  vbg_source sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_diode4    vbg      vbg       vbg_source  vbg_source sg13_lv_nmos w=0.64u l=0.13u ng=1
xvbg_r         vbg_source vss vss rppd w=1u l=11u                                    $ 0.30 V at 100 uA, typ
xvbg_clamp     vbg      core_off  vss         vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xvbg_cap       vbg      vss       cap_cmim w=26u l=26u                              $ 1 pF

* ---------------------------------------------------------------- *
* stage 1 line                                                     *
* ---------------------------------------------------------------- *
* The rppd between drain and gate puts the vbp diode near the stage-1 load's own VSD.
* vbp sits near 0.25 V at slow_hot and follows vdd, so its sink is a long NMOS mirror.
xvbp_feed      vbp_mirror stage_pgate core_supply vdd sg13_lv_pmos w=38.4u l=0.5u ng=16  $ 2.4 units, 60 uA
xvbp_mirror    vbp_mirror vbp_mirror vss      vss sg13_lv_nmos w=16u l=2u ng=4
xvbp_copy      vbp_sink vbp_mirror vss        vss sg13_lv_nmos w=16u l=2u ng=4
xvbp_switch    vbp      core_en   vbp_sink    vss sg13_lv_nmos w=8u l=0.13u ng=2
xvbp_diode     vbp_drain vbp      vdd         vdd sg13_lv_pmos w=2u l=0.2u ng=1      $ the stage-1 load density
xvbp_level     vbp_drain vbp      vss rppd w=1u l=17u                                 $ about 0.3 V
xvbp_clamp     vbp      core_en   vdd         vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xvbp_cap       vdd      vbp       cap_cmim w=36u l=36u                              $ 2 pF to vdd, tau near 5 ns

.ends bias_gen
