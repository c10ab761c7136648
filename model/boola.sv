// Real-number model of the BOOLA analog top.
// The input current and the trim current pass a cubic front end (conveyor and splitter) into the
// differential current d of the TI pair; the core turns d into the output current with a gain that
// follows the gm stage's square-root steering law, then two poles and the supply feedthrough follow.
// RANGE = 1 selects the low range, where one of the eight output units carries the signal: its own gain
// factor, output offset and pole replace the full-scale ones. In calibration mode the pin is open and the
// comparator reads the sign of the core's current.
// The defaults are the design's nominal values. The model bench replaces the block figures (I0, FE*, K*,
// B*, TRIM_W*, F_*, RIPPLE_A_PER_V) at each corner; the supply thresholds, the start-up time (about the
// startup bench's figure) and the comparator's offset and delay keep their defaults.

`timescale 1ns / 1ps

module boola #(
  // steering law: M_a carries I_0 + ICTRL, M_b (I_0 - ICTRL) / 8
  parameter real I0 = 40.0e-6,
  parameter real ICTRL_FULL = 12.5e-6,

  // front end d(x) = FE0 + FE1 x + FE2 x^2 + FE3 x^3, x = IIN + trim
  parameter real FE0 = 0.0,
  parameter real FE1 = 0.5,
  parameter real FE2 = 0.0,
  parameter real FE3 = 0.0,

  // core at full scale and at half scale: y = K0 + K1 (d + B2 d^2 + B3 d^3)
  parameter real K0_FULL = 0.0,
  parameter real K1_FULL = 2.0,
  parameter real B2_FULL = 0.0,
  parameter real B3_FULL = 0.0,
  parameter real K0_HALF = 0.0,
  parameter real B2_HALF = 0.0,
  parameter real B3_HALF = 0.0,

  // low range: y = K0_LOW + K1_LOW (d + B2 d^2 + B3 d^3), one output unit of eight
  parameter real K0_LOW = 0.0,
  parameter real K1_LOW = 0.25,

  // trim DAC bit weights, code 32 is zero
  parameter real TRIM_W0 = 0.5e-6,
  parameter real TRIM_W1 = 1.0e-6,
  parameter real TRIM_W2 = 2.0e-6,
  parameter real TRIM_W3 = 4.0e-6,
  parameter real TRIM_W4 = 8.0e-6,
  parameter real TRIM_W5 = 16.0e-6,

  // poles, supply feedthrough at 1 MHz, start-up
  parameter real F_FRONT = 5.0e6,
  parameter real F_CORE = 3.0e6,
  parameter real F_CORE_LOW = 3.0e6,
  parameter real RIPPLE_A_PER_V = 0.5e-6,
  parameter real F_RIPPLE_HIGHPASS = 10.0e3,
  parameter real VDDA_MIN = 2.8,
  parameter real VDDD_MIN = 1.4,
  parameter real IREF_MIN = 5.0e-6,
  parameter real T_START_NS = 6000.0,

  // comparator, as a current into the 200 kOhm
  parameter real CMP_OFFSET = 0.0,
  parameter real CMP_DELAY_NS = 5.0,

  parameter real STEP_NS = 5.0
) (
  input  real        VDDA,
  input  real        VSSA,
  input  real        VDDD,
  input  real        VSSD,
  input  real        IIN,
  output real        IOUT,
  input  real        ICTRL,
  input  real        IREF,
  input  logic [5:0] TRIM,
  input  logic       CAL,
  input  logic       STROBE,
  output logic       CMP,
  input  logic       RANGE
);

  localparam real PI = 3.141592653589793;

  // steering law
  function automatic real steering(input real ictrl);
    real i;
    i = (ictrl < 0.0) ? 0.0 : ((ictrl > 0.99 * I0) ? 0.99 * I0 : ictrl);
    return $sqrt(I0 + i) - $sqrt(I0 - i);
  endfunction

  function automatic real core_gain(input real ictrl, input logic low);
    return (low ? K1_LOW : K1_FULL) * steering(ictrl) / steering(ICTRL_FULL);
  endfunction

  // Terms other than the gain are read between the two measured control points.
  function automatic real between(input real half, input real full, input real ictrl);
    real t;
    t = (ictrl - 0.5 * ICTRL_FULL) / (0.5 * ICTRL_FULL);
    t = (t < 0.0) ? 0.0 : ((t > 1.0) ? 1.0 : t);
    return half + t * (full - half);
  endfunction

  function automatic real trim_current(input logic [5:0] code);
    real i;
    i = 0.0;
    if (code[0]) i += TRIM_W0;
    if (code[1]) i += TRIM_W1;
    if (code[2]) i += TRIM_W2;
    if (code[3]) i += TRIM_W3;
    if (code[4]) i += TRIM_W4;
    if (code[5]) i += TRIM_W5;
    return i - TRIM_W5;
  endfunction

  // supplies and bias
  logic powered;
  logic alive;
  realtime powered_at;

  always_comb powered = (VDDA - VSSA >= VDDA_MIN) && (VDDD - VSSD >= VDDD_MIN) && (IREF >= IREF_MIN);

  initial begin
    alive = 1'b0;
    powered_at = 0.0;
  end

  always @(powered) begin
    alive = 1'b0;
    if (powered) powered_at = $realtime;
  end

  // signal path, integrated in fixed steps
  real x, d_static, d_front, y_static, y_core, vdda_slow, ripple;
  real a_front, a_core, a_core_low, a_ripple;

  initial begin
    d_front = 0.0;
    y_core = 0.0;
    vdda_slow = 0.0;
    a_front = 1.0 - $exp(-2.0 * PI * F_FRONT * STEP_NS * 1.0e-9);
    a_core = 1.0 - $exp(-2.0 * PI * F_CORE * STEP_NS * 1.0e-9);
    a_core_low = 1.0 - $exp(-2.0 * PI * F_CORE_LOW * STEP_NS * 1.0e-9);
    a_ripple = 1.0 - $exp(-2.0 * PI * F_RIPPLE_HIGHPASS * STEP_NS * 1.0e-9);
  end

  always #(STEP_NS) begin
    if (powered && !alive && ($realtime - powered_at >= T_START_NS)) alive = 1'b1;

    if (alive) begin
      x = IIN + trim_current(TRIM);
      d_static = FE0 + FE1 * x + FE2 * x * x + FE3 * x * x * x;
      d_front += a_front * (d_static - d_front);
      y_static = (RANGE ? K0_LOW : between(K0_HALF, K0_FULL, ICTRL)) + core_gain(ICTRL, RANGE) * (d_front
               + between(B2_HALF, B2_FULL, ICTRL) * d_front * d_front
               + between(B3_HALF, B3_FULL, ICTRL) * d_front * d_front * d_front);
      y_core += (RANGE ? a_core_low : a_core) * (y_static - y_core);
    end else begin
      d_front = 0.0;
      y_core = 0.0;
    end

    // ripple is the supply's deviation from its own slow average, which starts once the chain is alive
    if (alive) vdda_slow += a_ripple * (VDDA - vdda_slow);
    else vdda_slow = VDDA;
    ripple = RIPPLE_A_PER_V * (VDDA - vdda_slow);

    // CAL opens the pin and returns the core's current through the 200 kOhm
    IOUT = CAL ? 0.0 : y_core + ripple;
  end

  // comparator: decides on STROBE's rising edge and holds in its SR latch until the next
  initial CMP = 1'b0;

  always @(posedge STROBE) begin
    #(CMP_DELAY_NS);
    if (VDDD - VSSD < VDDD_MIN) CMP = 1'bx;
    else CMP = alive && CAL && (y_core + ripple > CMP_OFFSET);
  end

endmodule
