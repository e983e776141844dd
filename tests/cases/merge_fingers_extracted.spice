* pair, extracted by Magic
.subckt pair a b out vdd vss
X0 out a tail vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X1 tail a out vss sg13_lv_nmos ad=0.3p pd=2.1u as=0.1p ps=0.7u w=2u l=0.13u pre_layout=0
X2 out b tail vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X3 out a tail vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.26u pre_layout=0
X4 out out vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.2u ng=2 pre_layout=0
X5 vdd out out vdd sg13_lv_pmos ad=0.25p pd=1.5u as=0.75p ps=4.5u w=1.5u l=0.2u pre_layout=0
X6 tail vss vss rppd w=1u l=2u
C0 out vss 1.5f
.ends
