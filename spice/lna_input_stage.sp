* ---------------------------------------------------------------- *
* lna_input_stage.sp  resistive-feedback common-source input stage *
* ---------------------------------------------------------------- *

.subckt lna_input_stage inp inn outp outn vbp vdd vss

* input coupling
* The bottom plate sits on the driven input, so its 16 fF to substrate stays off the gate.
xcin_p    gate_p inp cap_cmim w=40u l=40u                        $ 2.4 pF, 17 ohm at 4 GHz
xcin_n    gate_n inn cap_cmim w=40u l=40u

* common source
xcs_p     outp gate_p vss vss sg13_lv_nmos w=136u l=0.13u ng=19  $ 5 mA; wider for noise, the match holds to 4.8 GHz
xcs_n     outn gate_n vss vss sg13_lv_nmos w=136u l=0.13u ng=19

* feedback, sets Rin and the gate bias
xfb_p     outp gate_p vss rppd w=4u l=5.6u                       $ about 370 ohm, the input real part near 50 ohm at slow_hot
xfb_n     outn gate_n vss rppd w=4u l=5.6u

* current-source loads from vbp
xload_p   outp vbp vdd vdd sg13_lv_pmos w=216u l=0.2u ng=48      $ low density keeps saturation at 1.08 V and 85 C
xload_n   outn vbp vdd vdd sg13_lv_pmos w=216u l=0.2u ng=48


.ends lna_input_stage
