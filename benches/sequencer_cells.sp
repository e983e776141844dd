* ---------------------------------------------------------------- *
* sequencer_cells.sp  sequencer hand-mapped to kit cells           *
* ---------------------------------------------------------------- *

.subckt gonpeak_sequencer clk en bias_en core_en ready vdd vss

* reset synchroniser
xtie         one                                   vdd vss  sg13g2_tiehi
xsync0       sync0 sync0_n clk one   en            vdd vss  sg13g2_dfrbp_1
xsync1       bias_en sync1_n clk sync0 en          vdd vss  sg13g2_dfrbp_1

* count == 9 ends the count
xmid_zero    mid_zero count1 count2                vdd vss  sg13g2_nor2_1
xdone_n      done_n count0 count3 mid_zero         vdd vss  sg13g2_nand3_1

* incrementer
xsum0        next0 count0 done_n                   vdd vss  sg13g2_xor2_1
xcarry1      carry1 count0 done_n                  vdd vss  sg13g2_and2_1
xsum1        next1 count1 carry1                   vdd vss  sg13g2_xor2_1
xcarry2      carry2 carry1 count1                  vdd vss  sg13g2_and2_1
xsum2        next2 count2 carry2                   vdd vss  sg13g2_xor2_1
xcarry3      carry3 carry2 count2                  vdd vss  sg13g2_and2_1
xsum3        next3 count3 carry3                   vdd vss  sg13g2_xor2_1

* count >= 3 for core_en, count == 9 for ready
xlow_three   low_three count1 count0 count2        vdd vss  sg13g2_a21o_1
xcore_next   core_next low_three count3            vdd vss  sg13g2_or2_1
xready_next  ready_next done_n                     vdd vss  sg13g2_inv_1

* counter and output flops, cleared by the synchronised enable
xcount0      count0 count0_n clk next0 bias_en     vdd vss  sg13g2_dfrbp_1
xcount1      count1 count1_n clk next1 bias_en     vdd vss  sg13g2_dfrbp_1
xcount2      count2 count2_n clk next2 bias_en     vdd vss  sg13g2_dfrbp_1
xcount3      count3 count3_n clk next3 bias_en     vdd vss  sg13g2_dfrbp_1
xcore        core_en core_n clk core_next bias_en  vdd vss  sg13g2_dfrbp_1
xready       ready ready_n clk ready_next bias_en   vdd vss  sg13g2_dfrbp_1

.ends gonpeak_sequencer
