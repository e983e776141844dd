* cells for the operating-point helper tests

.subckt tank p n vtune vdd vss
+ wcouple=20u wtune=4u
* coupling
xcouple_p   p port_p cap_cmim w={wcouple} l={wcouple}
xcouple_n   n port_n cap_cmim w={wcouple}
+ l={wcouple}                                           $ continued
xtune_p     x_p vtune vdd vdd sg13_lv_pmos w = {wtune * 2} l=0.2u ng=2
xtune_n     x_n vtune vdd vdd sg13_lv_pmos w={wtune * 2} l=0.2u ng=2  ; trailing comment
xbias       vtune gate vss rppd w=0.5u l=30u
.ends tank

.subckt pair inp inn vtune vdd vss
xload   inp inn vtune vdd vss tank wcouple=40u
+ wtune=8u
.ends pair
