* ---------------------------------------------------------------- *
* tune_dac.sp  4-bit string DAC for the inductors' vtune           *
* ---------------------------------------------------------------- *

.subckt tune_dac trim0 trim1 trim2 trim3 en ib vtune vdd vss

* bit inverters
xinv0_p  trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv0_n  trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1_p  trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv1_n  trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2_p  trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv2_n  trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3_p  trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv3_n  trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* replica at the tune source's operating point
* The replica drains into a copy of the common-source device, so it sees the VSD that the tune
* sources see at X. Its current is mirrored back onto the top of the string and held to ib.
xreplica    drain tap0 vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1       $ at ib, puts the drawn typical pick near the reset code
xrep_load   drain drain vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1
xrep_copy   mirror drain vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1
xrep_diode  mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xrep_feed   tap0 mirror vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xrep_comp   vdd tap0 cap_cmim w=12u l=12u

* string, 16 segments of about 310 ohm, 8 mV a code at 25 uA
xseg0      tap0 tap1 vss rppd w=1u l=1.2u
xseg1      tap1 tap2 vss rppd w=1u l=1.2u
xseg2      tap2 tap3 vss rppd w=1u l=1.2u
xseg3      tap3 tap4 vss rppd w=1u l=1.2u
xseg4      tap4 tap5 vss rppd w=1u l=1.2u
xseg5      tap5 tap6 vss rppd w=1u l=1.2u
xseg6      tap6 tap7 vss rppd w=1u l=1.2u
xseg7      tap7 tap8 vss rppd w=1u l=1.2u
xseg8      tap8 tap9 vss rppd w=1u l=1.2u
xseg9      tap9 tap10 vss rppd w=1u l=1.2u
xseg10     tap10 tap11 vss rppd w=1u l=1.2u
xseg11     tap11 tap12 vss rppd w=1u l=1.2u
xseg12     tap12 tap13 vss rppd w=1u l=1.2u
xseg13     tap13 tap14 vss rppd w=1u l=1.2u
xseg14     tap14 tap15 vss rppd w=1u l=1.2u
xseg15     tap15 tap16 vss rppd w=1u l=1.2u
xfoot      tap16 ib vss rppd w=1u l=1.2u

* switch tree, trim0 at the string and trim3 at the output
xsw0_0_ln tap0 trim0_b l0_0 vss sg13_lv_nmos w=4u l=0.13u
xsw0_0_lp tap0 trim0 l0_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_0_hn tap1 trim0 l0_0 vss sg13_lv_nmos w=4u l=0.13u
xsw0_0_hp tap1 trim0_b l0_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_1_ln tap2 trim0_b l0_1 vss sg13_lv_nmos w=4u l=0.13u
xsw0_1_lp tap2 trim0 l0_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_1_hn tap3 trim0 l0_1 vss sg13_lv_nmos w=4u l=0.13u
xsw0_1_hp tap3 trim0_b l0_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_2_ln tap4 trim0_b l0_2 vss sg13_lv_nmos w=4u l=0.13u
xsw0_2_lp tap4 trim0 l0_2 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_2_hn tap5 trim0 l0_2 vss sg13_lv_nmos w=4u l=0.13u
xsw0_2_hp tap5 trim0_b l0_2 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_3_ln tap6 trim0_b l0_3 vss sg13_lv_nmos w=4u l=0.13u
xsw0_3_lp tap6 trim0 l0_3 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_3_hn tap7 trim0 l0_3 vss sg13_lv_nmos w=4u l=0.13u
xsw0_3_hp tap7 trim0_b l0_3 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_4_ln tap8 trim0_b l0_4 vss sg13_lv_nmos w=4u l=0.13u
xsw0_4_lp tap8 trim0 l0_4 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_4_hn tap9 trim0 l0_4 vss sg13_lv_nmos w=4u l=0.13u
xsw0_4_hp tap9 trim0_b l0_4 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_5_ln tap10 trim0_b l0_5 vss sg13_lv_nmos w=4u l=0.13u
xsw0_5_lp tap10 trim0 l0_5 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_5_hn tap11 trim0 l0_5 vss sg13_lv_nmos w=4u l=0.13u
xsw0_5_hp tap11 trim0_b l0_5 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_6_ln tap12 trim0_b l0_6 vss sg13_lv_nmos w=4u l=0.13u
xsw0_6_lp tap12 trim0 l0_6 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_6_hn tap13 trim0 l0_6 vss sg13_lv_nmos w=4u l=0.13u
xsw0_6_hp tap13 trim0_b l0_6 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_7_ln tap14 trim0_b l0_7 vss sg13_lv_nmos w=4u l=0.13u
xsw0_7_lp tap14 trim0 l0_7 vdd sg13_lv_pmos w=4u l=0.13u
xsw0_7_hn tap15 trim0 l0_7 vss sg13_lv_nmos w=4u l=0.13u
xsw0_7_hp tap15 trim0_b l0_7 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_0_ln l0_0 trim1_b l1_0 vss sg13_lv_nmos w=4u l=0.13u
xsw1_0_lp l0_0 trim1 l1_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_0_hn l0_1 trim1 l1_0 vss sg13_lv_nmos w=4u l=0.13u
xsw1_0_hp l0_1 trim1_b l1_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_1_ln l0_2 trim1_b l1_1 vss sg13_lv_nmos w=4u l=0.13u
xsw1_1_lp l0_2 trim1 l1_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_1_hn l0_3 trim1 l1_1 vss sg13_lv_nmos w=4u l=0.13u
xsw1_1_hp l0_3 trim1_b l1_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_2_ln l0_4 trim1_b l1_2 vss sg13_lv_nmos w=4u l=0.13u
xsw1_2_lp l0_4 trim1 l1_2 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_2_hn l0_5 trim1 l1_2 vss sg13_lv_nmos w=4u l=0.13u
xsw1_2_hp l0_5 trim1_b l1_2 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_3_ln l0_6 trim1_b l1_3 vss sg13_lv_nmos w=4u l=0.13u
xsw1_3_lp l0_6 trim1 l1_3 vdd sg13_lv_pmos w=4u l=0.13u
xsw1_3_hn l0_7 trim1 l1_3 vss sg13_lv_nmos w=4u l=0.13u
xsw1_3_hp l0_7 trim1_b l1_3 vdd sg13_lv_pmos w=4u l=0.13u
xsw2_0_ln l1_0 trim2_b l2_0 vss sg13_lv_nmos w=4u l=0.13u
xsw2_0_lp l1_0 trim2 l2_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw2_0_hn l1_1 trim2 l2_0 vss sg13_lv_nmos w=4u l=0.13u
xsw2_0_hp l1_1 trim2_b l2_0 vdd sg13_lv_pmos w=4u l=0.13u
xsw2_1_ln l1_2 trim2_b l2_1 vss sg13_lv_nmos w=4u l=0.13u
xsw2_1_lp l1_2 trim2 l2_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw2_1_hn l1_3 trim2 l2_1 vss sg13_lv_nmos w=4u l=0.13u
xsw2_1_hp l1_3 trim2_b l2_1 vdd sg13_lv_pmos w=4u l=0.13u
xsw3_0_ln l2_0 trim3_b vtune_sel vss sg13_lv_nmos w=4u l=0.13u
xsw3_0_lp l2_0 trim3 vtune_sel vdd sg13_lv_pmos w=4u l=0.13u
xsw3_0_hn l2_1 trim3 vtune_sel vss sg13_lv_nmos w=4u l=0.13u
xsw3_0_hp l2_1 trim3_b vtune_sel vdd sg13_lv_pmos w=4u l=0.13u
xout       vtune_sel vtune vss rppd w=1u l=2u                        $ isolates the tree from the decoupling

* power-down pull-up and decoupling
xpullup    vtune en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdecouple  vdd vtune cap_cmim w=12u l=12u                          $ 0.2 pF to vdd; ib slews it down from vdd on wake-up, so it stays small

.ends tune_dac
