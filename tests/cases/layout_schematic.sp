* ---------------------------------------------------------------- *
* layout_schematic.sp  two-level netlist for the layout reader     *
* ---------------------------------------------------------------- *

.subckt pair_top a b bias vdd vss
xleft   a b bias vdd vss half wn=2u
xright  b a bias vdd vss half
+ wn=6u nn=3
.ends pair_top

.subckt half in out bias vdd vss wn=4u nn=2
* a comment line
xdrive  out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={nn}   $ trailing comment
xload   out bias vdd vdd sg13_lv_pmos w = 1.5u l=0.2u
xres    out mid vss rppd w=0.5u l=12u
xcap    mid vss cap_cmim w=10u l=10u
.ends half
