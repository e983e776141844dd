* ---------------------------------------------------------------- *
* lna_core.sp  two gain stages with their active inductors         *
* ---------------------------------------------------------------- *

.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss

* stage 1, peaked low in the band
xstage1 inp inn mid_p mid_n vbp vdd vss          lna_input_stage
xpeak1  mid_p mid_n vtune pd vdd vss             active_inductor
+ wtune=4u ltune=0.2u wgyr=6u lgyr=0.13u wfol=12u lfol=0.2u wsink=4u wcross=8u wcouple=15u

* stage 2, peaked at the upper band edge
xstage2 mid_p mid_n outp outn vb vdd vss         lna_gain_stage
xpeak2  outp outn vtune pd vdd vss               active_inductor
+ wtune=4u ltune=0.2u wgyr=8u lgyr=0.2u wfol=16u lfol=0.2u wsink=8u wcross=12u wcouple=15u

.ends lna_core
