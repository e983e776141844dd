* The cells of bench sparams
* lna_core
.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss
xload vdd vbp mid_n vdd sg13_lv_pmos w=3.375u l=0.2u
.ends
* output_buffer
.subckt output_buffer inp inn outp outn vbg vbn vdd vss
xfollow_p vdd inp outp vss sg13_lv_nmos w=4u l=0.13u
.ends
* bias_gen
.subckt bias_gen bias_en core_en vbp vb vbg vbn ib_dac pd vdd vss
rpd pd vss 1meg
.ends
