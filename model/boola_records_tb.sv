// Long records on the model: the control law in both ranges, THD against input amplitude, many
// calibrations and one calibration's sequence. +record=law|law_low|thd|cal|sequence picks one and
// +out=FILE names its listing. The
// model's parameters come from boola_params.svh, written by the model bench at one corner.

`timescale 1ns / 1ps

module boola_records_tb;

  localparam real PERIOD = 1000.0;
  localparam real LSB = 0.5e-6;

  real vdda, vddd, ictrl, iin, iout;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp, cal, strobe, busy;
  logic [5:0] trim;
  logic [5:0] trim_forced;
  logic use_logic = 1'b0;
  logic range_forced = 1'b0;

  boola #(
`include "boola_params.svh"
    , .STEP_NS(20.0)
  ) dut (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(iin), .IOUT(iout), .ICTRL(ictrl), .IREF(10.0e-6),
    .TRIM(use_logic ? trim : trim_forced), .CAL(use_logic ? cal : 1'b0),
    .STROBE(use_logic ? strobe : 1'b0), .CMP(cmp), .RANGE(range_forced)
  );

  boola_cal calibration (
    .CLK(clk), .RST_N(rst_n), .CMP(cmp), .RANGE_REQ(1'b0),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .BUSY(busy), .RANGE()
  );

  always #(PERIOD / 2) clk = ~clk;

  string record, path;
  int listing;
  int seed = 7;
  int count;

  // static gain from two input steps, 20 us apart
  task automatic measure_gain(input real control, output real gain);
    real low, high;
    ictrl = control;
    iin = -10.0e-6;
    #20000.0;
    low = iout;
    iin = 10.0e-6;
    #20000.0;
    high = iout;
    gain = (high - low) / 20.0e-6;
  endtask

  // control current for a gain of one half, by bisection
  task automatic half_gain_control(output real control);
    real low, high, gain;
    low = 1.0e-6;
    high = 12.5e-6;
    repeat (14) begin
      control = 0.5 * (low + high);
      measure_gain(control, gain);
      if (gain > 0.5) high = control;
      else low = control;
    end
  endtask

  real control, gain, amplitude, offset, residual, below, above;
  int code;
  bit right;
  realtime start;

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    if (!$value$plusargs("vdda=%f", vdda)) vdda = 3.3;
    if (!$value$plusargs("vddd=%f", vddd)) vddd = 1.8;
    if (!$value$plusargs("count=%d", count)) count = 1000;
    listing = $fopen(path, "w");
    if (listing == 0) $fatal(1, "cannot write %s", path);
    trim_forced = 6'd32;
    ictrl = 12.5e-6;
    iin = 0.0;
    #(dut.T_START_NS + 5000.0);

    // gain against control current, 1 to 12.5 uA in 0.25 uA steps
    if (record == "law" || record == "law_low") begin
      range_forced = record == "law_low";
      for (int step = 0; step <= 46; step++) begin
        control = 1.0e-6 + 0.25e-6 * step;
        measure_gain(control, gain);
        $fdisplay(listing, "%.6e %.6e", control, gain);
      end
    end

    // a sine at 10 kHz and gain one half; the last whole period of each amplitude, every 100 ns
    else if (record == "thd") begin
      half_gain_control(control);
      ictrl = control;
      $display("half_gain_ictrl = %.6e", control);
      for (int level = 1; level <= 8; level++) begin
        amplitude = 20.0e-6 * level;
        start = $realtime;
        for (int sample = 0; sample < 3000; sample++) begin
          iin = amplitude * $sin(2.0 * 3.141592653589793 * 1.0e4 * ($realtime - start) * 1.0e-9);
          if (sample >= 1999) $fdisplay(listing, "%.6e %.6e %.6e", amplitude, ($realtime - start) * 1.0e-9, iout);
          #100.0;
        end
      end
      iin = 0.0;
    end

    // Calibrations over seeded offsets across and beyond the trim range, each from a reset. A code is
    // right when the output is negative at it and not negative one code up (0 and 63 at the ends).
    else if (record == "cal") begin
      for (int k = 0; k < count; k++) begin
        use_logic = 1'b1;
        offset = -24.0e-6 + 48.0e-6 * ($itor($random(seed) & 32'h7fffffff) / 2147483648.0);
        iin = offset;
        #(3.0 * PERIOD);
        @(negedge clk) rst_n = 1'b1;
        wait (busy === 1'b0);
        #10000.0;
        code = trim;
        residual = iout / (dut.FE1 * dut.K1_FULL);
        @(negedge clk) rst_n = 1'b0;

        use_logic = 1'b0;
        trim_forced = code[5:0];
        #10000.0;
        below = iout;
        trim_forced = (code < 63) ? code[5:0] + 6'd1 : code[5:0];
        #10000.0;
        above = iout;
        right = (code == 0 || below < 0.0) && (code == 63 || above >= 0.0);
        $fdisplay(listing, "%.6e %0d %.6e %0d", offset, code, residual, right);
      end
    end

    // one calibration from reset, every 250 ns: TRIM, CAL, STROBE and the core's current
    else if (record == "sequence") begin
      if (!$value$plusargs("offset=%f", offset)) offset = 3.3e-6;
      use_logic = 1'b1;
      iin = offset;
      #(3.0 * PERIOD);
      @(negedge clk) rst_n = 1'b1;
      start = $realtime;
      for (int sample = 0; sample < 400; sample++) begin
        $fdisplay(listing, "%.3f %0d %0d %0d %.6e", ($realtime - start) * 1.0e-3, trim, cal, strobe, dut.y_core);
        #250.0;
      end
    end

    else $fatal(1, "unknown record %s", record);

    $fclose(listing);
    $finish;
  end

endmodule
