* a capacitor line cut short
.subckt pair a b vss
Cw0 a vss 2e-15
Cw1 a b
.ends pair
