// ---------------------------------------------------------------- //
// sequencer_cosim.sv  top of the sequencer inside d_cosim         //
// ---------------------------------------------------------------- //

`timescale 1ns/1ps

module gonpeak_sequencer_cosim (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic core_en,
  output logic ready
);

  // power-on clear
  // d_cosim sets the inputs before the flops' processes start at time zero,
  // so a low en gives them no falling edge and they would stay X. The
  // internal en is therefore held high for the first picosecond.
  logic power_on = 1'b1;

  initial #0.001 power_on = 1'b0;

  gonpeak_sequencer sequencer (
    .clk     (clk),
    .en      (en | power_on),
    .bias_en (bias_en),
    .core_en (core_en),
    .ready   (ready)
  );

endmodule
