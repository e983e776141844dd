* ideal inductor pair behind coupling capacitors, driven as the oppoint cell runs are
* ---------------------------------------------------------------- *
* oppoint_ideal_tank.cir  ideal inductor pair at 4 GHz             *
* ---------------------------------------------------------------- *

vp  p 0 dc 0 ac 0.5
vn  n 0 dc 0 ac 0.5 180
cp  p port_p 1p
cn  n port_n 1p
rp  port_p mid_p 10
rn  port_n mid_n 10
lp  mid_p 0 5n
ln  mid_n 0 5n
.control
ac lin 1 4e9 4e9
let z_0 = real(v(p))
let z_1 = imag(v(p))
let z_2 = real(v(n))
let z_3 = imag(v(n))
let z_4 = real(v(port_p))
let z_5 = imag(v(port_p))
let z_6 = real(v(port_n))
let z_7 = imag(v(port_n))
let z_8 = real(-i(vp))
let z_9 = imag(-i(vp))
print z_0 z_1 z_2 z_3 z_4 z_5 z_6 z_7 z_8 z_9
.endc
.end
