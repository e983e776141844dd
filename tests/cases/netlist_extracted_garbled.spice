* The cells of bench sparams
* lna_core, extracted by Magic
.subckt lna_core inp inn outp outn vtune vbp vb pd vdd vss
X0 vdd vbp mid_n vdd sg13_lv_pmos w=3.375u l=0.2u
.ends
* output_buffer, extracted by Magic
.subckt output_buf
