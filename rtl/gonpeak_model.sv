// ---------------------------------------------------------------- //
// gonpeak_model.sv  real-number model of the receive LNA          //
// ---------------------------------------------------------------- //

`timescale 1ns/1ps

// Every parameter defaults to zero and must come from the corner's fit. The model stops at
// time zero where one that cannot be zero is missing.
module gonpeak_model #(
  parameter real PORT_OHMS           = 0.0,

  // y parameters per side, y = G + j w C; each peaked node carries the
  // stage outputs and the next stage's input, so the stages keep the rest
  parameter real STAGE1_G11          = 0.0,
  parameter real STAGE1_C11          = 0.0,
  parameter real STAGE1_G12          = 0.0,
  parameter real STAGE1_C12          = 0.0,
  parameter real STAGE1_G21          = 0.0,
  parameter real STAGE1_C21          = 0.0,
  parameter real STAGE2_G12          = 0.0,
  parameter real STAGE2_C12          = 0.0,
  parameter real STAGE2_G21          = 0.0,
  parameter real STAGE2_C21          = 0.0,
  parameter real BUFFER_G11          = 0.0,
  parameter real BUFFER_C11          = 0.0,
  parameter real BUFFER_G12          = 0.0,
  parameter real BUFFER_C12          = 0.0,
  parameter real BUFFER_G21          = 0.0,
  parameter real BUFFER_C21          = 0.0,
  parameter real BUFFER_G22          = 0.0,
  parameter real BUFFER_C22          = 0.0,

  // peaked nodes, (N0 + N1 s + N2 s^2 + N3 s^3) / (1 + D1 s + D2 s^2) with
  // s = j f / NODE_HZ; every coefficient is a cubic in the trim code
  parameter real NODE_HZ             = 0.0,
  parameter real NODE1_N0_0          = 0.0,
  parameter real NODE1_N0_1          = 0.0,
  parameter real NODE1_N0_2          = 0.0,
  parameter real NODE1_N0_3          = 0.0,
  parameter real NODE1_N1_0          = 0.0,
  parameter real NODE1_N1_1          = 0.0,
  parameter real NODE1_N1_2          = 0.0,
  parameter real NODE1_N1_3          = 0.0,
  parameter real NODE1_N2_0          = 0.0,
  parameter real NODE1_N2_1          = 0.0,
  parameter real NODE1_N2_2          = 0.0,
  parameter real NODE1_N2_3          = 0.0,
  parameter real NODE1_N3_0          = 0.0,
  parameter real NODE1_N3_1          = 0.0,
  parameter real NODE1_N3_2          = 0.0,
  parameter real NODE1_N3_3          = 0.0,
  parameter real NODE1_D1_0          = 0.0,
  parameter real NODE1_D1_1          = 0.0,
  parameter real NODE1_D1_2          = 0.0,
  parameter real NODE1_D1_3          = 0.0,
  parameter real NODE1_D2_0          = 0.0,
  parameter real NODE1_D2_1          = 0.0,
  parameter real NODE1_D2_2          = 0.0,
  parameter real NODE1_D2_3          = 0.0,
  parameter real NODE2_N0_0          = 0.0,
  parameter real NODE2_N0_1          = 0.0,
  parameter real NODE2_N0_2          = 0.0,
  parameter real NODE2_N0_3          = 0.0,
  parameter real NODE2_N1_0          = 0.0,
  parameter real NODE2_N1_1          = 0.0,
  parameter real NODE2_N1_2          = 0.0,
  parameter real NODE2_N1_3          = 0.0,
  parameter real NODE2_N2_0          = 0.0,
  parameter real NODE2_N2_1          = 0.0,
  parameter real NODE2_N2_2          = 0.0,
  parameter real NODE2_N2_3          = 0.0,
  parameter real NODE2_N3_0          = 0.0,
  parameter real NODE2_N3_1          = 0.0,
  parameter real NODE2_N3_2          = 0.0,
  parameter real NODE2_N3_3          = 0.0,
  parameter real NODE2_D1_0          = 0.0,
  parameter real NODE2_D1_1          = 0.0,
  parameter real NODE2_D1_2          = 0.0,
  parameter real NODE2_D1_3          = 0.0,
  parameter real NODE2_D2_0          = 0.0,
  parameter real NODE2_D2_1          = 0.0,
  parameter real NODE2_D2_2          = 0.0,
  parameter real NODE2_D2_3          = 0.0,

  // noise and compression
  parameter real STAGE1_NOISE_FACTOR = 0.0,
  parameter real STAGE2_NOISE_FACTOR = 0.0,
  parameter real BUFFER_NOISE_FACTOR = 0.0,
  parameter real STAGE1_VSAT         = 0.0,
  parameter real STAGE2_VSAT         = 0.0,
  parameter real BUFFER_VSAT         = 0.0,

  // power states and settling
  parameter real PDOWN_CURRENT       = 0.0,
  parameter real BIAS_CURRENT        = 0.0,
  parameter real ACTIVE_CURRENT      = 0.0,
  parameter real TAU_BIAS            = 0.0,
  parameter real TAU_CORE            = 0.0
) (
  input  logic       en,
  input  logic       clk,
  input  logic [3:0] trim,
  input  real        freq_hz,
  output logic       ready,
  output real        idd,
  output real        envelope,
  output real        gain_db,
  output real        nf_db
);

  localparam real         PI        = 3.14159265358979;
  localparam int          DF_POINTS = 64;
  localparam real         ONE_DB    = 0.891250938133746;
  localparam logic [63:0] NAN_BITS  = 64'h7ff8_0000_0000_0000;

  // ---------------------------------------------------------------- //
  // complex arithmetic                                               //
  // ---------------------------------------------------------------- //
  // Icarus has no unpacked structs, so a complex number is two reals packed as bits.
  typedef logic [127:0] complex_t;

  function automatic complex_t cplx(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t add(input complex_t a, input complex_t b);
    return cplx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t sub(input complex_t a, input complex_t b);
    return cplx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t mul(input complex_t a, input complex_t b);
    return cplx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t div(input complex_t a, input complex_t b);
    real norm;
    norm = re(b) * re(b) + im(b) * im(b);
    return cplx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
  endfunction

  function automatic complex_t inv(input complex_t z);
    return div(cplx(1.0, 0.0), z);
  endfunction

  function automatic real mag(input complex_t z);
    return $sqrt(re(z) * re(z) + im(z) * im(z));
  endfunction

  // G + j w C
  function automatic complex_t gc(input real g, input real c, input real omega);
    return cplx(g, omega * c);
  endfunction

  // ---------------------------------------------------------------- //
  // peaked nodes                                                     //
  // ---------------------------------------------------------------- //
  function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input int code);
    return c0 + code * (c1 + code * (c2 + code * c3));
  endfunction

  function automatic complex_t rational(input real freq, input real n0, input real n1, input real n2,
                                        input real n3, input real d1, input real d2);
    complex_t s, numerator, denominator;
    s           = cplx(0.0, freq / NODE_HZ);
    numerator   = add(cplx(n0, 0.0), mul(s, add(cplx(n1, 0.0), mul(s, add(cplx(n2, 0.0), mul(s, cplx(n3, 0.0)))))));
    denominator = add(cplx(1.0, 0.0), mul(s, add(cplx(d1, 0.0), mul(s, cplx(d2, 0.0)))));
    return div(numerator, denominator);
  endfunction

  function automatic complex_t node1(input int code, input real freq);
    return rational(freq,
                    cubic(NODE1_N0_0, NODE1_N0_1, NODE1_N0_2, NODE1_N0_3, code),
                    cubic(NODE1_N1_0, NODE1_N1_1, NODE1_N1_2, NODE1_N1_3, code),
                    cubic(NODE1_N2_0, NODE1_N2_1, NODE1_N2_2, NODE1_N2_3, code),
                    cubic(NODE1_N3_0, NODE1_N3_1, NODE1_N3_2, NODE1_N3_3, code),
                    cubic(NODE1_D1_0, NODE1_D1_1, NODE1_D1_2, NODE1_D1_3, code),
                    cubic(NODE1_D2_0, NODE1_D2_1, NODE1_D2_2, NODE1_D2_3, code));
  endfunction

  function automatic complex_t node2(input int code, input real freq);
    return rational(freq,
                    cubic(NODE2_N0_0, NODE2_N0_1, NODE2_N0_2, NODE2_N0_3, code),
                    cubic(NODE2_N1_0, NODE2_N1_1, NODE2_N1_2, NODE2_N1_3, code),
                    cubic(NODE2_N2_0, NODE2_N2_1, NODE2_N2_2, NODE2_N2_3, code),
                    cubic(NODE2_N3_0, NODE2_N3_1, NODE2_N3_2, NODE2_N3_3, code),
                    cubic(NODE2_D1_0, NODE2_D1_1, NODE2_D1_2, NODE2_D1_3, code),
                    cubic(NODE2_D2_0, NODE2_D2_1, NODE2_D2_2, NODE2_D2_3, code));
  endfunction

  // ---------------------------------------------------------------- //
  // small-signal chain                                               //
  // ---------------------------------------------------------------- //
  // Gain per side from the source EMF to node k: 0 the input pin, 1 stage 1, 2 stage 2,
  // 3 the output port. Each stage is -y21 Z, where Z is its peaked node in parallel with the
  // Miller term of the stage after it.
  function automatic complex_t gain(input int code, input real freq, input int node);
    real      omega;
    complex_t load_buffer, gain_buffer, input_buffer;
    complex_t load2, gain2, input2;
    complex_t load1, gain1, input1;
    complex_t source, to_pin;
    omega = 2.0 * PI * freq;

    load_buffer  = add(gc(BUFFER_G22, BUFFER_C22, omega), cplx(1.0 / PORT_OHMS, 0.0));
    gain_buffer  = sub(cplx(0.0, 0.0), div(gc(BUFFER_G21, BUFFER_C21, omega), load_buffer));
    input_buffer = add(gc(BUFFER_G11, BUFFER_C11, omega), mul(gc(BUFFER_G12, BUFFER_C12, omega), gain_buffer));

    load2  = add(node2(code, freq), input_buffer);
    gain2  = sub(cplx(0.0, 0.0), div(gc(STAGE2_G21, STAGE2_C21, omega), load2));
    input2 = mul(gc(STAGE2_G12, STAGE2_C12, omega), gain2);

    load1  = add(node1(code, freq), input2);
    gain1  = sub(cplx(0.0, 0.0), div(gc(STAGE1_G21, STAGE1_C21, omega), load1));
    input1 = add(gc(STAGE1_G11, STAGE1_C11, omega), mul(gc(STAGE1_G12, STAGE1_C12, omega), gain1));

    source = cplx(1.0 / PORT_OHMS, 0.0);
    to_pin = div(source, add(source, input1));
    case (node)
      0:       return to_pin;
      1:       return mul(to_pin, gain1);
      2:       return mul(mul(to_pin, gain1), gain2);
      default: return mul(mul(mul(to_pin, gain1), gain2), gain_buffer);
    endcase
  endfunction

  function automatic real sdd21_db(input int code, input real freq);
    return 20.0 * $log10(2.0 * mag(gain(code, freq, 3)));
  endfunction

  // ---------------------------------------------------------------- //
  // noise figure                                                     //
  // ---------------------------------------------------------------- //
  function automatic real noise_figure_db(input int code, input real freq);
    real gain1, gain2;
    gain1 = mag(gain(code, freq, 1));
    gain2 = mag(gain(code, freq, 2));
    return 10.0 * $log10(STAGE1_NOISE_FACTOR + (STAGE2_NOISE_FACTOR - 1.0) / (gain1 * gain1)
                         + (BUFFER_NOISE_FACTOR - 1.0) / (gain2 * gain2));
  endfunction

  // ---------------------------------------------------------------- //
  // compression                                                      //
  // ---------------------------------------------------------------- //
  // fundamental of vsat tanh(g x / vsat) for a sine of amplitude x
  function automatic real compressed(input real amplitude, input real g, input real vsat);
    real total, theta;
    total = 0.0;
    for (int k = 0; k < DF_POINTS; k++) begin
      theta = 2.0 * PI * (k + 0.5) / DF_POINTS;
      total += vsat * $tanh(g * amplitude * $sin(theta) / vsat) * $sin(theta);
    end
    return 2.0 * total / DF_POINTS;
  endfunction

  // output amplitude over linear output amplitude, for a differential source EMF
  function automatic real compression(input int code, input real freq, input real drive);
    real pin, gain1, gain2, gain3, stage1, stage2, stage3;
    pin    = mag(gain(code, freq, 0));
    gain1  = mag(gain(code, freq, 1)) / pin;
    gain2  = mag(gain(code, freq, 2)) / mag(gain(code, freq, 1));
    gain3  = mag(gain(code, freq, 3)) / mag(gain(code, freq, 2));
    stage1 = compressed(pin * drive, gain1, STAGE1_VSAT);
    stage2 = compressed(stage1, gain2, STAGE2_VSAT);
    stage3 = compressed(stage2, gain3, BUFFER_VSAT);
    return stage3 / (mag(gain(code, freq, 3)) * drive);
  endfunction

  // available power of a differential EMF behind two port resistors
  function automatic real available_dbm(input real drive);
    return 10.0 * $log10(drive * drive / (8.0 * 2.0 * PORT_OHMS) / 1e-3);
  endfunction

  // input power at 1 dB compression, bisected in log drive between 1 uV and 10 V
  function automatic real p1db_dbm(input int code, input real freq);
    real low, high, middle;
    low  = $ln(1e-6);
    high = $ln(10.0);
    if (compression(code, freq, $exp(high)) > ONE_DB) return available_dbm($exp(high));
    for (int step = 0; step < 60; step++) begin
      middle = (low + high) / 2.0;
      if (compression(code, freq, $exp(middle)) > ONE_DB) low = middle;
      else                                                high = middle;
    end
    return available_dbm($exp((low + high) / 2.0));
  endfunction

  // ---------------------------------------------------------------- //
  // applied code and frequency                                       //
  // ---------------------------------------------------------------- //
  // An unknown code or a frequency that is not positive gives NaN, so an unconnected
  // freq_hz or an undriven trim fails every comparison downstream instead of passing as 0 dB.
  always begin
    if ((^trim) === 1'bx || !(freq_hz > 0.0)) begin
      gain_db = $bitstoreal(NAN_BITS);
      nf_db   = $bitstoreal(NAN_BITS);
    end else begin
      gain_db = sdd21_db(trim, freq_hz);
      nf_db   = noise_figure_db(trim, freq_hz);
    end
    @(trim or freq_hz);
  end

  // ---------------------------------------------------------------- //
  // power states and wake-up                                         //
  // ---------------------------------------------------------------- //
  logic    clk_gated, bias_en, core_en;
  realtime bias_rise, core_rise;

  assign clk_gated = clk & en;

  gonpeak_sequencer sequencer (
    .clk     (clk_gated),
    .en      (en),
    .bias_en (bias_en),
    .core_en (core_en),
    .ready   (ready)
  );

  always @* begin
    if (core_en)      idd = ACTIVE_CURRENT;
    else if (bias_en) idd = BIAS_CURRENT;
    else              idd = PDOWN_CURRENT;
  end

  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge core_en) core_rise = $realtime;

  // output amplitude over its settled value, updated every nanosecond
  initial envelope = 0.0;
  always #1 begin
    if (core_en)
      envelope = (1.0 - $exp(-($realtime - bias_rise) / (TAU_BIAS * 1e9)))
               * (1.0 - $exp(-($realtime - core_rise) / (TAU_CORE * 1e9)));
    else
      envelope = 0.0;
  end

  // ---------------------------------------------------------------- //
  // parameter check                                                  //
  // ---------------------------------------------------------------- //
  initial begin
    if (PORT_OHMS <= 0.0 || STAGE1_G21 == 0.0 || STAGE2_G21 == 0.0 || BUFFER_G21 == 0.0
        || NODE_HZ <= 0.0 || NODE1_N0_0 == 0.0 || NODE2_N0_0 == 0.0
        || STAGE1_NOISE_FACTOR < 1.0 || STAGE1_VSAT <= 0.0 || STAGE2_VSAT <= 0.0 || BUFFER_VSAT <= 0.0
        || ACTIVE_CURRENT <= 0.0 || TAU_BIAS <= 0.0 || TAU_CORE <= 0.0)
      $fatal(1, "gonpeak_model: a fitted parameter is missing");
  end

endmodule
