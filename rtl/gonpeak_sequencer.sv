// ---------------------------------------------------------------- //
// gonpeak_sequencer.sv  wake-up sequencer of the receive LNA      //
// ---------------------------------------------------------------- //

`timescale 1ns/1ps

module gonpeak_sequencer (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic core_en,
  output logic ready
);

  localparam int unsigned CORE_DELAY  = 4;
  localparam int unsigned READY_DELAY = 6;
  localparam logic [3:0]  LAST_COUNT  = 4'(CORE_DELAY + READY_DELAY - 1);

  logic       clear_n;
  logic [1:0] enable_sync;
  logic       run;
  logic [3:0] count;
  logic       done;

  // asynchronous clear
  // en reaches the flops through always_comb, which runs once at time zero
  // after every process has started. An en that is low from its declaration
  // then still gives them a falling edge, where a bare port would give none.
  always_comb clear_n = en;

  // reset synchroniser
  // en clears both flops at once, so power-down needs no clock. The first
  // flop may see a runt edge of the gated clock, which the second one absorbs.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};
  end

  assign run     = enable_sync[1];
  assign bias_en = run;

  // cycle counter
  assign done = (count == LAST_COUNT);

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      count   <= '0;
      core_en <= 1'b0;
      ready   <= 1'b0;
    end else begin
      if (!done) count <= count + 4'd1;
      core_en <= (count >= 4'(CORE_DELAY - 1));
      ready   <= done;
    end
  end

endmodule
