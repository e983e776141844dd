* lna_core with its inductors listed out of order and one continued line
.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss
xpeak2 outp outn vtune pd vdd vss active_inductor
+ wtune=4u wgyr=8u wcouple=15u
xstage2 mid_p mid_n outp outn vb vdd vss lna_gain_stage
xstage1 inp inn mid_p mid_n vbp vdd vss lna_input_stage
xpeak1 mid_p mid_n vtune pd vdd vss active_inductor wtune=3u wgyr=6u wcouple=1u
.ends lna_core
