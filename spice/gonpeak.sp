* ---------------------------------------------------------------- *
* gonpeak.sp  top level of the receive LNA macro                   *
* ---------------------------------------------------------------- *

* ---------------------------------------------------------------- logic
* The clock gate, the sequencer and the drivers of its three outputs. The model bench
* simulates this subcircuit alone for the logic's power-down current.
.subckt gonpeak_logic clk en bias_en core_en ready vdd vss

* clock gate and sequencer
* Only this AND cell sees clk while en is low, so nothing toggles in power-down.
xclock_gate  clk_gated clk en vdd vss               sg13g2_and2_1
xsequencer   clk_gated en bias_en_q core_en_q ready_q vdd vss gonpeak_sequencer

* sequencer drivers
xdrive_bias  bias_en bias_en_q vdd vss              sg13g2_buf_1
xdrive_core  core_en core_en_q vdd vss              sg13g2_buf_1
xdrive_ready ready   ready_q   vdd vss              sg13g2_buf_1

.ends gonpeak_logic

* ---------------------------------------------------------------- macro
.subckt gonpeak inp inn outp outn en clk trim0 trim1 trim2 trim3 ready vdd vss

xlogic       clk en bias_en core_en ready vdd vss    gonpeak_logic

* bias and tune
xbias        bias_en core_en vbp vb vbg vbn ib_dac pd vdd vss bias_gen
xdac         trim0 trim1 trim2 trim3 core_en ib_dac vtune vdd vss tune_dac

* signal path
xcore        inp inn core_outp core_outn vtune vbp vb pd vdd vss lna_core
xbuffer      core_outp core_outn outp outn vbg vbn vdd vss output_buffer

.ends gonpeak
