* The cells of bench sparams
* lna_core, extracted by Magic
.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss
X0 vdd vbp mid_n vdd sg13_lv_pmos w=3.375u l=0.2u
C0 mid_n vss 1.2f
.ends
* output_buffer, extracted by Magic
.subckt output_buffer inp inn outp outn vbg vbn vdd vss
X0 vdd inp outp vss sg13_lv_nmos w=4u l=0.13u
C0 outp vss 0.8f
.ends
* bias_gen
.subckt bias_gen bias_en core_en vbp vb vbg vbn ib_dac pd vdd vss
rpd pd vss 1meg
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
xn X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
