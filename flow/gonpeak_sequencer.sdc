# ---------------------------------------------------------------- #
# gonpeak_sequencer.sdc  constraints of the wake-up sequencer      #
# ---------------------------------------------------------------- #

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 31.25 [get_ports clk]
set period [get_property [get_clocks clk] period]

set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# clk comes from the macro's and2 clock gate, and each output drives a kit
# buffer there.
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4  -pin X [get_ports en]
set_load 0.005 [all_outputs]

# ---------------------------------------------------------------- enable
# en clears the synchroniser without a clock and may rise at any phase, so it
# gets a bound on its spread in place of a clocked budget. The second stage
# absorbs a release near the edge, so removal goes unchecked.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---------------------------------------------------------------- outputs
# budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                    [all_outputs]
