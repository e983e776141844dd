* two-net extraction for the per-net capacitance sum
.subckt pair a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a vss 2e-15
Cw1 a b 0.5e-15
Cw2 b vss 1.5f
Rfloat0 net_1 0 1e15
Cw3 net_1 a 2.5e-16
.ends pair
