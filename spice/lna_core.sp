* ---------------------------------------------------------------- *
* lna_core.sp  two gain stages with their active inductors         *
* ---------------------------------------------------------------- *

.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss

* stage 1, with a light inductor
* The 32 fF coupling lets the inductor take only the low band edge at the input-stage
* node; a larger coupling loads the node and costs noise figure at 4.8 GHz.
xstage1 inp inn mid_p mid_n vbp vdd vss          lna_input_stage
xpeak1  mid_p mid_n vtune pd vdd vss             active_inductor
+ wtune=6u ltune=0.2u ntune=3 wgyr=12.5u lgyr=0.2u ngyr=6 wfol=17u lfol=0.2u nfol=8
+ wsink=3.2u nsink=2 wcross=14u ncross=7 wcouple=4.6u

* stage 2, the trimmed equaliser
* The port self-resonates near 4.3 GHz at code 8 and sits on the node through 1.5 pF, so the
* trim sets how much of the low band edge it shunts; the tilt crosses zero at code 8. The
* cross pair only nulls the follower's port conductance, which keeps the node well damped.
xstage2 mid_p mid_n outp outn vb vdd vss         lna_gain_stage
xpeak2  outp outn vtune pd vdd vss               active_inductor
+ wtune=30u ltune=0.2u ntune=15 wgyr=32u lgyr=0.2u ngyr=16 wfol=64u lfol=0.2u nfol=32
+ wsink=11u nsink=6 wcross=45u ncross=22 wcouple=32u

.ends lna_core
