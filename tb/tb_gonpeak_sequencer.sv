// ---------------------------------------------------------------- //
// tb_gonpeak_sequencer.sv  self-checking sequencer testbench      //
// ---------------------------------------------------------------- //

`timescale 1ns/1ps

module tb_gonpeak_sequencer;

  localparam realtime PERIOD    = 31.25;
  localparam realtime TOLERANCE = 0.001;

  logic clk = 1'b0;
  logic en;
  logic clk_gated;
  logic bias_en, core_en, ready;

  // second sequencer, en low from its declaration
  logic en_declared = 1'b0;
  logic clk_declared;
  logic bias_declared, core_declared, ready_declared;

  int      failures = 0;
  bit      reset_done = 1'b0;
  realtime en_rise, bias_rise, core_rise, ready_rise;
  realtime last_bias_rise;
  realtime declared_en_rise, declared_bias_rise, declared_core_rise, declared_ready_rise;

  // clock and gate
  always #(PERIOD / 2) clk = ~clk;
  assign clk_gated = clk & en;

  gonpeak_sequencer dut (
    .clk     (clk_gated),
    .en      (en),
    .bias_en (bias_en),
    .core_en (core_en),
    .ready   (ready)
  );

  assign clk_declared = clk & en_declared;

  gonpeak_sequencer dut_declared (
    .clk     (clk_declared),
    .en      (en_declared),
    .bias_en (bias_declared),
    .core_en (core_declared),
    .ready   (ready_declared)
  );

  // edge times
  always @(posedge en)      en_rise    = $realtime;
  always @(posedge bias_en) bias_rise  = $realtime;
  always @(posedge core_en) core_rise  = $realtime;
  always @(posedge ready)   ready_rise = $realtime;

  always @(posedge en_declared)    declared_en_rise    = $realtime;
  always @(posedge bias_declared)  declared_bias_rise  = $realtime;
  always @(posedge core_declared)  declared_core_rise  = $realtime;
  always @(posedge ready_declared) declared_ready_rise = $realtime;

  // unknown outputs
  // Icarus 13 returns 1 from $isunknown on some clean concatenations, so the
  // reduction XOR is compared with x instead.
  always @(bias_en or core_en or ready or clk) begin
    if (reset_done && ((^{bias_en, core_en, ready}) === 1'bx)) begin
      failures++;
      $display("FAIL %0t: unknown output %b%b%b", $time, bias_en, core_en, ready);
    end
  end

  // The second sequencer gets no event on en before it wakes, so its outputs are
  // checked from the first clock edge on.
  always @(bias_declared or core_declared or ready_declared or clk) begin
    if ($realtime > 0 && ((^{bias_declared, core_declared, ready_declared}) === 1'bx)) begin
      failures++;
      $display("FAIL %0t: unknown output %b%b%b with en low from its declaration",
               $time, bias_declared, core_declared, ready_declared);
    end
  end

  // order of the outputs
  always @(core_en or ready) begin
    #0;
    if (reset_done && ((core_en && !bias_en) || (ready && !core_en))) begin
      failures++;
      $display("FAIL %0t: out of order %b%b%b", $time, bias_en, core_en, ready);
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  task automatic check_outputs(input logic [2:0] expected, input string message);
    check({bias_en, core_en, ready} === expected,
          $sformatf("%s: outputs %b%b%b, expected %b", message, bias_en, core_en, ready, expected));
  endtask

  task automatic check_near(input realtime measured, input realtime expected, input string message);
    check(measured > expected - TOLERANCE && measured < expected + TOLERANCE,
          $sformatf("%s: %0.3f ns, expected %0.3f ns", message, measured, expected));
  endtask

  // one wake-up from en high until ready, then the spacings
  task automatic wake_and_check(input string name);
    fork
      wait (ready === 1'b1);
      #(20 * PERIOD);
    join_any
    disable fork;
    #1;
    check(ready === 1'b1, {name, ": ready never rose"});
    if (ready === 1'b1) begin
      check(bias_rise > en_rise && bias_rise - en_rise <= 3 * PERIOD + TOLERANCE,
            $sformatf("%s: en to bias_en %0.3f ns", name, bias_rise - en_rise));
      check_near(core_rise - bias_rise, 4 * PERIOD, {name, ": bias_en to core_en"});
      check_near(ready_rise - core_rise, 6 * PERIOD, {name, ": core_en to ready"});
    end
    #(5 * PERIOD);
    check_outputs(3'b111, {name, ": held after ready"});
  endtask

  initial begin

    // reset with the clock running
    #1 en = 1'b0;
    #1 reset_done = 1'b1;
    #(4 * PERIOD);
    check_outputs(3'b000, "reset");
    check({bias_declared, core_declared, ready_declared} === 3'b000,
          $sformatf("reset with en low from its declaration: outputs %b%b%b, expected 000",
                    bias_declared, core_declared, ready_declared));

    // enable while clk is low
    @(negedge clk) #3 en = 1'b1;
    wake_and_check("first wake");

    // power-down between clock edges
    @(posedge clk) #7 en = 1'b0;
    #0.01;
    check_outputs(3'b000, "clear from ready");
    #(12 * PERIOD);
    check_outputs(3'b000, "held in power-down");

    // re-enable while clk is high, so the gated clock starts with a runt
    @(posedge clk) #12 en = 1'b1;
    wake_and_check("runt wake");

    // clear between bias_en and core_en
    en = 1'b0;
    #(3 * PERIOD);
    @(negedge clk) en = 1'b1;
    wait (bias_en === 1'b1);
    #(2 * PERIOD);
    check_outputs(3'b100, "bias only");
    #3 en = 1'b0;
    #0.01;
    check_outputs(3'b000, "clear from bias");
    #(12 * PERIOD);
    check_outputs(3'b000, "no late core_en");

    // en pulse shorter than the synchroniser
    last_bias_rise = bias_rise;
    @(negedge clk) en = 1'b1;
    #(PERIOD * 0.9) en = 1'b0;
    #(12 * PERIOD);
    check(bias_rise == last_bias_rise, "short en pulse raised bias_en");
    check_outputs(3'b000, "short en pulse");

    // wake once more from a clean power-down
    @(negedge clk) #1 en = 1'b1;
    wake_and_check("second wake");

    // wake the sequencer whose en was low from its declaration
    @(negedge clk) #2 en_declared = 1'b1;
    fork
      wait (ready_declared === 1'b1);
      #(20 * PERIOD);
    join_any
    disable fork;
    #1;
    check(ready_declared === 1'b1, "declared en: ready never rose");
    if (ready_declared === 1'b1) begin
      check(declared_bias_rise > declared_en_rise && declared_bias_rise - declared_en_rise <= 3 * PERIOD + TOLERANCE,
            $sformatf("declared en: en to bias_en %0.3f ns", declared_bias_rise - declared_en_rise));
      check_near(declared_core_rise - declared_bias_rise, 4 * PERIOD, "declared en: bias_en to core_en");
      check_near(declared_ready_rise - declared_core_rise, 6 * PERIOD, "declared en: core_en to ready");
    end

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
