// Self-checking testbench of boola_cal around the real-number model of the analog top
//
// Each case puts a seeded offset on IIN, runs one calibration and checks the code against the largest
// code that leaves the output current negative (0 or 63 beyond the trim range) and the output current
// after calibration against the residual that code leaves. The model runs with an exact trim DAC and no
// offset of its own, so that the expected code follows from the case's offset alone.

`timescale 1ns / 1ps

module boola_cal_tb;

  localparam real PERIOD = 1000.0;
  localparam real LSB = 0.5e-6;
  localparam real SPAN = 24.0e-6;
  localparam real RESIDUAL_TOLERANCE = 0.02e-6;
  localparam real CAL_LIMIT_NS = 60000.0;
  localparam int RANDOM_CASES = 110;

  real vdda = 0.0;
  real vddd = 0.0;
  real iin = 0.0;
  real iout;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic cal, strobe, busy;

  boola #(
    .FE0(0.0), .FE1(0.5), .FE2(0.0), .FE3(0.0), .K0_FULL(0.0), .K0_HALF(0.0), .K1_FULL(2.0),
    .TRIM_W0(LSB), .TRIM_W1(2.0 * LSB), .TRIM_W2(4.0 * LSB), .TRIM_W3(8.0 * LSB),
    .TRIM_W4(16.0 * LSB), .TRIM_W5(32.0 * LSB), .STEP_NS(10.0)
  ) analog (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(iin), .IOUT(iout), .ICTRL(12.5e-6), .IREF(10.0e-6),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .CMP(cmp), .RANGE(1'b0)
  );

  boola_cal calibration (
    .CLK(clk), .RST_N(rst_n), .CMP(cmp),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .BUSY(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  int seed = 20261223;
  int checked = 0;
  int failures = 0;

  // largest code that leaves the output current negative
  function automatic int expected_code(input real offset);
    int code;
    code = 63;
    while (code > 0 && offset + (code - 32) * LSB >= 0.0) code--;
    return code;
  endfunction

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * ($itor(draw & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic real distance(input real steps);
    real fraction;
    fraction = steps - $floor(steps);
    return (fraction < 0.5) ? fraction : 1.0 - fraction;
  endfunction

  task automatic miss(input string what, input int number, input real offset);
    failures++;
    $display("miss: case %0d, offset %.3f uA: %s", number, offset * 1.0e6, what);
  endtask

  // Release RST_N on a falling clock edge, wait for BUSY to fall, then check the code and the current
  // that reaches the load 20 us later.
  task automatic calibrate(input int number, input real offset, input bit interrupt);
    realtime released;
    int code;
    real residual;

    iin = offset;
    @(negedge clk) rst_n = 1'b1;
    released = $realtime;

    if (interrupt) begin
      // reset in mid-search: every output must return to its reset value at the next edge
      #(34.0 * PERIOD);
      @(negedge clk) rst_n = 1'b0;
      @(posedge clk) #1;
      if (trim !== 6'd32 || cal !== 1'b0 || strobe !== 1'b0 || busy !== 1'b1)
        miss($sformatf("outputs during reset in mid-search: trim %0d cal %b strobe %b busy %b",
             trim, cal, strobe, busy), number, offset);
      #(2.0 * PERIOD);
      @(negedge clk) rst_n = 1'b1;
      released = $realtime;
    end

    wait (busy === 1'b0 || $realtime - released > 2.0 * CAL_LIMIT_NS);
    if (busy !== 1'b0) begin
      miss("BUSY never fell", number, offset);
    end else begin
      if ($realtime - released > CAL_LIMIT_NS)
        miss($sformatf("calibration took %.1f us", ($realtime - released) / 1000.0), number, offset);
      code = expected_code(offset);
      if (trim !== code[5:0])
        miss($sformatf("code %0d, expected %0d", trim, code), number, offset);
      #20000.0;
      residual = offset + ($itor(trim) - 32.0) * LSB;
      if (cal !== 1'b0 || iout - residual > RESIDUAL_TOLERANCE || residual - iout > RESIDUAL_TOLERANCE)
        miss($sformatf("output %.3f uA after calibration, residual %.3f uA", iout * 1.0e6, residual * 1.0e6),
             number, offset);
    end
    checked++;

    @(negedge clk) rst_n = 1'b0;
    #(3.0 * PERIOD);
  endtask

  real offsets[$];
  real offset;

  initial begin
    // reset held through the supply ramp, released 2 us after it
    rst_n = 1'b0;
    for (int step = 1; step <= 100; step++) begin
      #100.0;
      vdda = 3.3 * step / 100.0;
      vddd = 1.8 * step / 100.0;
    end
    #2000.0;
    calibrate(0, 3.3e-6, 1'b0);

    // edges of the trim range and near zero
    offsets = '{-24.0e-6, -16.1e-6, -15.9e-6, -0.26e-6, -0.01e-6, 0.01e-6, 0.26e-6, 15.4e-6, 15.6e-6, 24.0e-6};
    foreach (offsets[k]) calibrate(1 + k, offsets[k], 1'b0);

    // seeded offsets across and beyond the trim range, kept 1 % of an LSB off each decision level
    for (int k = 0; k < RANDOM_CASES; k++) begin
      do begin
        offset = uniform(-SPAN, SPAN);
      end while (distance(offset / LSB) < 0.01);
      calibrate(11 + k, offset, k % 10 == 5);
    end

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
