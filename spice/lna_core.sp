* ---------------------------------------------------------------- *
* lna_core.sp  two gain stages with their active inductors         *
* ---------------------------------------------------------------- *

.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss

* stage 1, lightly peaked
* The 26 um coupling puts the cell's series resonance near 2.4 GHz at code 15 at fast_hot, so
* the cell stays inductive across the band.
xstage1 inp inn mid_p mid_n vbp vdd vss          lna_input_stage
* Half the stage-2 cell's currents, and a cross pair of one tenth, so its Q stays near 1.
xpeak1  mid_p mid_n vtune pd vdd vss             active_inductor
+ wcouple=26u wtune=4u ntune=2 wcg=12u lcg=0.26u ncg=3 wcs=8u ncs=4 wcross=2u ncross=1 wcc=8u
+ wrep=1u nrep=1 wrepcs=0.6u lrepr=10u

* stage 2, the trimmed peaking
xstage2 mid_p mid_n outp outn vb vdd vss         lna_gain_stage
xpeak2  outp outn vtune pd vdd vss               active_inductor

.ends lna_core
