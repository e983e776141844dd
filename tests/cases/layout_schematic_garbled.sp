* ---------------------------------------------------------------- *
* layout_schematic_garbled.sp  a subcircuit with no .ends          *
* ---------------------------------------------------------------- *

.subckt broken a vss
xdrive  a a vss vss sg13_lv_nmos w=1u l=0.13u
