* ---------------------------------------------------------------- *
* sequencer_awake.sp  sequencer tied awake for the AC benches      *
* ---------------------------------------------------------------- *

.subckt gonpeak_sequencer clk en bias_en core_en ready vdd vss
xtie_bias   bias_en  vdd vss  sg13g2_tiehi
xtie_core   core_en  vdd vss  sg13g2_tiehi
xtie_ready  ready    vdd vss  sg13g2_tiehi
.ends gonpeak_sequencer
