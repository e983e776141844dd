// ---------------------------------------------------------------- //
// tb_gonpeak_model.sv  known answers for the real-number model    //
// ---------------------------------------------------------------- //

`timescale 1ns/1ps

module tb_gonpeak_model;

  localparam real     PERIOD     = 31.25;
  localparam real     CENTRE     = 4e9;
  localparam real     TAU_CORE   = 10e-9;

  // Stage 1 is a 40 mS transconductor into node 1, which is 4 mS at code 0 and 4 GHz (s = j),
  // 1 mS at code 3 and 8 GHz, and 1 - 6j mS at code 0 and 8 GHz. Node 2 is a plain 10 mS,
  // written with equal numerator and denominator factors, into which stage 2 drives 20 mS.
  // The buffer has a gain of exactly 1 into its port, and the input is matched, so Sdd21 at
  // code 0 and 4 GHz is 2 x 0.5 x 10 x 2 x 1.
  logic       en, clk = 1'b0;
  logic [3:0] trim = 4'd8;
  real        freq_hz = CENTRE;
  logic       ready;
  real        idd, envelope, gain_db, nf_db;

  int      failures = 0;
  realtime core_rise, settled;

  gonpeak_model #(
    .PORT_OHMS           (50.0),
    .STAGE1_G11          (0.02),
    .STAGE1_G21          (0.04),
    .STAGE2_G21          (0.02),
    .BUFFER_G21          (-0.05),
    .BUFFER_G22          (0.03),
    .NODE_HZ             (CENTRE),
    .NODE1_N0_0          (0.005),
    .NODE1_N1_0          (0.001),
    .NODE1_N1_1          (0.001),
    .NODE1_N2_0          (0.001),
    .NODE1_N3_0          (0.001),
    .NODE2_N0_0          (0.01),
    .NODE2_N1_0          (0.005),
    .NODE2_N2_0          (0.003),
    .NODE2_D1_0          (0.5),
    .NODE2_D2_0          (0.3),
    .STAGE1_NOISE_FACTOR (2.0),
    .STAGE2_NOISE_FACTOR (5.0),
    .BUFFER_NOISE_FACTOR (11.0),
    .STAGE1_VSAT         (1e3),
    .STAGE2_VSAT         (0.1),
    .BUFFER_VSAT         (1e3),
    .PDOWN_CURRENT       (1e-6),
    .BIAS_CURRENT        (1e-4),
    .ACTIVE_CURRENT      (2e-2),
    .TAU_BIAS            (1e-12),
    .TAU_CORE            (TAU_CORE)
  ) dut (
    .en       (en),
    .clk      (clk),
    .trim     (trim),
    .freq_hz  (freq_hz),
    .ready    (ready),
    .idd      (idd),
    .envelope (envelope),
    .gain_db  (gain_db),
    .nf_db    (nf_db)
  );

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge dut.core_en) core_rise = $realtime;

  task automatic check_near(input real measured, input real expected, input real tolerance, input string message);
    if (!(measured > expected - tolerance && measured < expected + tolerance)) begin
      failures++;
      $display("FAIL: %s is %g, not %g", message, measured, expected);
    end
  endtask

  task automatic check_nan(input real measured, input string message);
    if (measured == measured) begin
      failures++;
      $display("FAIL: %s is %g, not NaN", message, measured);
    end
  endtask

  initial begin
    en = 1'b0;

    // gain
    check_near(dut.sdd21_db(0, CENTRE), 26.0206, 1e-3, "Sdd21 at code 0, 4 GHz");
    check_near(dut.sdd21_db(3, 2.0 * CENTRE), 38.0618, 1e-3, "Sdd21 at code 3, 8 GHz");
    check_near(dut.sdd21_db(0, 2.0 * CENTRE), 22.3798, 1e-3, "Sdd21 at code 0, 8 GHz");
    check_near(dut.sdd21_db(15, 2.0 * CENTRE), dut.sdd21_db(15, 2.0 * CENTRE), 1e-9, "Sdd21 repeatable");

    // noise figure, 2 + 4 / 5^2 + 10 / 10^2
    check_near(dut.noise_figure_db(0, CENTRE), 3.5411, 1e-3, "noise figure");

    // compression in stage 2 alone, tanh at 0.7127 of its saturation
    check_near(dut.p1db_dbm(0, CENTRE), -41.9728, 0.01, "input P1dB");

    // gain and noise outputs, from the declared code and frequency on
    #0.1 check_near(gain_db, dut.sdd21_db(8, CENTRE), 1e-9, "gain_db at the declared code");
    check_near(nf_db, dut.noise_figure_db(8, CENTRE), 1e-9, "nf_db at the declared code");
    trim = 4'd0;
    #0.1 check_near(gain_db, 26.0206, 1e-3, "gain_db at code 0, 4 GHz");
    check_near(nf_db, 3.5411, 1e-3, "nf_db at code 0, 4 GHz");
    freq_hz = 2.0 * CENTRE;
    #0.1 check_near(gain_db, 22.3798, 1e-3, "gain_db at code 0, 8 GHz");
    trim = 4'd3;
    #0.1 check_near(gain_db, 38.0618, 1e-3, "gain_db at code 3, 8 GHz");
    trim = 4'b1x00;
    #0.1 check_nan(gain_db, "gain_db at an unknown code");
    check_nan(nf_db, "nf_db at an unknown code");
    trim    = 4'd8;
    freq_hz = 0.0;
    #0.1 check_nan(gain_db, "gain_db at 0 Hz");
    freq_hz = CENTRE;

    // power states and wake-up
    #1 check_near(idd, 1e-6, 1e-12, "power-down current");
    @(negedge clk) en = 1'b1;
    wait (dut.bias_en);
    #1 check_near(idd, 1e-4, 1e-12, "bias current");
    wait (envelope >= 10.0 ** (-1.0 / 20.0));
    settled = $realtime;
    check_near(idd, 2e-2, 1e-12, "active current");
    check_near(settled - core_rise, 22.19, 1.01, "core_en to within 1 dB");
    wait (ready);

    // trim and frequency changes while running
    #1 check_near(gain_db, dut.sdd21_db(8, CENTRE), 1e-9, "gain_db at the reset code");
    trim = 4'd0;
    #0.1 check_near(gain_db, 26.0206, 1e-3, "gain_db after a change to code 0");
    check_near(nf_db, 3.5411, 1e-3, "nf_db after a change to code 0");
    trim = 4'd15;
    #0.1 check_near(gain_db, dut.sdd21_db(15, CENTRE), 1e-9, "gain_db after a change to code 15");
    check_near(nf_db, dut.noise_figure_db(15, CENTRE), 1e-9, "nf_db after a change to code 15");
    freq_hz = 2.0 * CENTRE;
    #0.1 check_near(gain_db, dut.sdd21_db(15, 2.0 * CENTRE), 1e-9, "gain_db after a change to 8 GHz");
    trim = 4'd3;
    #0.1 check_near(gain_db, 38.0618, 1e-3, "gain_db after a change to code 3 at 8 GHz");
    check_near(idd, 2e-2, 1e-12, "active current after the changes");
    check_near(envelope, 1.0, 1e-3, "envelope after the changes");
    en = 1'b0;
    #2 check_near(idd, 1e-6, 1e-12, "current after power-down");
    check_near(envelope, 0.0, 1e-12, "envelope after power-down");

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "model testbench failed");
    $finish;
  end

endmodule
