// The sensor ASIC's amplitude loop around the model and boola_cal

`timescale 1ns / 1ps

module boola_loop_tb;

  localparam real PI = 3.141592653589793;

  // excitation and target
  localparam real FREQUENCY = 1.0e4;
  localparam real PERIOD_NS = 1.0e9 / FREQUENCY;
  localparam real EXCITATION = 100.0e-6;
  localparam real TARGET = 0.5;

  // The model runs quasi-static at 200 steps a period, since its poles are in the MHz.
  localparam int STEPS = 200;
  localparam real STEP_NS = PERIOD_NS / STEPS;
  localparam int LISTED = 20;

  localparam int PHASE_PERIODS = 80;
  localparam int BOUNDARY_PERIODS = 160;

  // ICTRL a unit of gain in each range, and its clamps
  localparam real ICTRL_PER_GAIN_0 = 12.5e-6;
  localparam real ICTRL_PER_GAIN_1 = 100.0e-6;
  localparam real ICTRL_FULL = 12.5e-6;
  localparam real ICTRL_MIN = 1.0e-6;

  // The controller integrates the amplitude error in log terms, because the amplitude is proportional to
  // the gain: a linear integrator's loop gain would follow C_S and the range over a factor of 400. Half
  // the log error a period takes a factor of ten to 1 % in about nine periods, and the loop stays stable
  // up to four times that loop gain.
  localparam real LOOP_GAIN = 0.5;
  localparam real GAIN_MIN = 0.01;
  localparam real GAIN_MAX = 1.0;
  // A reading near zero (an open sensor) moves the gain at most fourfold a period.
  localparam real STEP_MAX = 4.0;
  // Range changes at 0.09 and 0.11, inside the overlap of 0.08 to 0.125. The 20 % of hysteresis is well
  // above the gain mismatch between the ranges, and ICTRL lands at least 12 % inside its clamps.
  localparam real GAIN_DOWN = 0.09;
  localparam real GAIN_UP = 0.11;

  // The node's DC servo has its corner at 50 Hz for each case's C_S and its integral at a quarter of
  // that, a critically damped DC loop.
  localparam real SERVO_HZ = 50.0;

  real vdda, vddd, iin, iout, ictrl;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp, cal, strobe, busy;
  logic [5:0] trim;
  logic range_request = 1'b0;
  logic range_active;

  boola #(
`include "boola_params.svh"
    , .STEP_NS(STEP_NS)
  ) dut (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(iin), .IOUT(iout), .ICTRL(ictrl), .IREF(10.0e-6),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .CMP(cmp), .RANGE(range_active)
  );

  boola_cal calibration (
    .CLK(clk), .RST_N(rst_n), .CMP(cmp), .RANGE_REQ(range_request),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .BUSY(busy), .RANGE(range_active)
  );

  always #500.0 clk = ~clk;

  // sensor and servo
  real capacitance, servo_gm, node, servo_sum;

  // excitation phase in steps, peak detector and controller
  int step_count;
  real gain;
  real high, low, high_at, low_at, window_start;
  logic window_busy;

  int listing, boundary_listing, file;
  int case_index;
  int kind;
  int sweep_phases = 0;
  int boundary_phases = 0;

  // ICTRL follows the active range, so that a range change does not glitch the gain
  task automatic control_current();
    ictrl = busy ? ICTRL_FULL : gain * (range_active ? ICTRL_PER_GAIN_1 : ICTRL_PER_GAIN_0);
    if (ictrl < ICTRL_MIN) ictrl = ICTRL_MIN;
    if (ictrl > ICTRL_FULL) ictrl = ICTRL_FULL;
  endtask

  task automatic open_window();
    high = node;
    low = node;
    high_at = $realtime;
    low_at = $realtime;
    window_start = node;
    window_busy = busy;
  endtask

  // The controller acts once a period at the current's peak, where the node crosses its centre, so that
  // a new gain leaves no DC step. The peak detector is reset there instead of drooping, for one clean
  // reading a period. The node drifts while the slow servo takes up an offset step, so that drift
  // between the two peaks is taken out. A period that saw BUSY is not used.
  task automatic update();
    real drift, amplitude, ratio;
    if (!window_busy && !busy) begin
      drift = (node - window_start) / PERIOD_NS;
      amplitude = 0.5 * (high - low - drift * (high_at - low_at));
      ratio = STEP_MAX ** (1.0 / LOOP_GAIN);
      if (amplitude * ratio > TARGET) ratio = TARGET / amplitude;
      gain = gain * ratio ** LOOP_GAIN;
      if (gain < GAIN_MIN) gain = GAIN_MIN;
      if (gain > GAIN_MAX) gain = GAIN_MAX;
      if (!range_request && gain < GAIN_DOWN) range_request = 1'b1;
      else if (range_request && gain > GAIN_UP) range_request = 1'b0;
    end
    open_window();
  endtask

  task automatic list_sample();
    $fdisplay(file, "%0d %0d %.6e %.9e %.6e %.6e %0d", case_index, kind, capacitance, $realtime * 1.0e-9,
              node, ictrl, range_active);
  endtask

  // sensor node, servo, detector and excitation, one step
  task automatic advance();
    real dt;
    dt = STEP_NS * 1.0e-9;
    node += (iout - servo_gm * (node + 2.0 * PI * SERVO_HZ / 4.0 * servo_sum)) * dt / capacitance;
    servo_sum += node * dt;
    if (node > high) begin
      high = node;
      high_at = $realtime;
    end
    if (node < low) begin
      low = node;
      low_at = $realtime;
    end
    if (busy) window_busy = 1'b1;
    step_count++;
    iin = busy ? 0.0 : EXCITATION * $sin(PI / 2.0 + 2.0 * PI * step_count / STEPS);
    control_current();
    #(STEP_NS);
  endtask

  // one phase of a case, listed up to its last instant
  task automatic run_phase(input real sensor, input int phase_kind, input int periods);
    capacitance = sensor;
    kind = phase_kind;
    for (int period = 0; period < periods; period++) begin
      for (int n = 0; n < STEPS; n++) begin
        if (n % (STEPS / LISTED) == 0) list_sample();
        advance();
      end
      update();
    end
    list_sample();
    if (file == listing) sweep_phases++;
    else boundary_phases++;
  endtask

  task automatic reset_calibration();
    rst_n = 1'b0;
    range_request = 1'b0;
    repeat (8) advance();
    rst_n = 1'b1;
    advance();
    while (busy) advance();
  endtask

  // from reset, with the node at mid-supply and the lowest gain of range 0
  task automatic start_case(input real sensor);
    case_index++;
    capacitance = sensor;
    servo_gm = 2.0 * PI * SERVO_HZ * sensor;
    gain = 0.08;
    reset_calibration();
    node = 0.0;
    servo_sum = 0.0;
    step_count = 0;
    iin = EXCITATION;
    control_current();
    open_window();
  endtask

  // a sweep case, stepped inward at the ends and both ways between them
  task automatic sweep_case(input real sensor, input logic up, input logic down);
    file = listing;
    start_case(sensor);
    run_phase(sensor, 0, PHASE_PERIODS);
    if (up) run_phase(1.2 * sensor, 1, PHASE_PERIODS);
    if (up && down) run_phase(0.96 * sensor, -1, PHASE_PERIODS);
    else if (down) run_phase(0.8 * sensor, -1, PHASE_PERIODS);
  endtask

  // gain at a threshold's ICTRL, from DC inputs at the excitation's peaks
  task automatic measure_gain(input logic low_range, input real threshold, output real measured);
    real negative;
    if (low_range && !range_active) begin
      range_request = 1'b1;
      repeat (10) advance();
      while (busy) advance();
    end
    gain = threshold;
    control_current();
    iin = -EXCITATION;
    #20000.0;
    negative = iout;
    iin = EXCITATION;
    #20000.0;
    measured = (iout - negative) / (2.0 * EXCITATION);
    iin = 0.0;
  endtask

  string path;
  real boundary_down, boundary_up, measured;

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) vdda = 3.3;
    if (!$value$plusargs("vddd=%f", vddd)) vddd = 1.8;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    listing = $fopen(path, "w");
    if (listing == 0) $fatal(1, "cannot write %s", path);
    if (!$value$plusargs("boundary=%s", path)) $fatal(1, "no +boundary");
    boundary_listing = $fopen(path, "w");
    if (boundary_listing == 0) $fatal(1, "cannot write %s", path);

    iin = 0.0;
    ictrl = ICTRL_FULL;
    case_index = -1;
    capacitance = 1.0e-9;
    servo_gm = 0.0;
    node = 0.0;
    servo_sum = 0.0;
    step_count = 0;
    #(STEP_NS / 2.0);
    repeat (int'(dut.T_START_NS / STEP_NS) + 2) advance();

    // C_S at each switching point
    reset_calibration();
    measure_gain(1'b0, GAIN_DOWN, measured);
    boundary_down = measured * EXCITATION / (2.0 * PI * FREQUENCY * TARGET);
    measure_gain(1'b1, GAIN_UP, measured);
    boundary_up = measured * EXCITATION / (2.0 * PI * FREQUENCY * TARGET);

    file = listing;

    sweep_case(50.0e-12, 1'b1, 1'b0);
    sweep_case(100.0e-12, 1'b1, 1'b1);
    sweep_case(250.0e-12, 1'b1, 1'b1);
    sweep_case(500.0e-12, 1'b1, 1'b1);
    sweep_case(1.0e-9, 1'b1, 1'b1);
    sweep_case(2.5e-9, 1'b0, 1'b1);

    // each switching point, reached by a step from its own range
    file = boundary_listing;
    case_index = -1;
    start_case(1.2 * boundary_down);
    run_phase(1.2 * boundary_down, 0, PHASE_PERIODS);
    run_phase(boundary_down, -1, BOUNDARY_PERIODS);
    start_case(0.8 * boundary_up);
    run_phase(0.8 * boundary_up, 0, PHASE_PERIODS);
    run_phase(boundary_up, 1, BOUNDARY_PERIODS);

    $fclose(listing);
    $fclose(boundary_listing);
    $display("loop phases: %0d and %0d", sweep_phases, boundary_phases);
    $finish;
  end

endmodule
