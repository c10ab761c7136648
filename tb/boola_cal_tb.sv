// Self-checking testbench of boola_cal around the real-number model, 120 cases side by side
//
// Each case's model has its own seeded low-range output offset (K0_LOW), so that the two codes differ, and
// an exact trim DAC with no range-0 offset of its own, so that both expected codes follow from the case's
// offsets alone.

`timescale 1ns / 1ps

package boola_cal_tb_pkg;

  localparam real PERIOD = 1000.0;
  localparam real LSB = 0.5e-6;
  localparam real SPAN = 24.0e-6;

  // gain from IIN to IOUT: FE1 = 0.5 times K1_FULL = 2 in range 0 and K1_LOW = K1_FULL / 8 in the low range
  localparam real FE1 = 0.5;
  localparam real K1_FULL = 2.0;
  localparam real K1_LOW = 0.25;

  // largest code that leaves the output current negative, for an input-referred offset
  function automatic int expected_code(input real offset);
    int code;
    code = 63;
    while (code > 0 && offset + (code - 32) * LSB >= 0.0) code--;
    return code;
  endfunction

  function automatic real distance(input real steps);
    real fraction;
    fraction = steps - $floor(steps);
    return (fraction < 0.5) ? fraction : 1.0 - fraction;
  endfunction

  // the edges of the trim range and near zero, the low range's offset in the reverse order
  function automatic real edge_offset(input int k);
    case (k)
      0: return -24.0e-6;
      1: return -16.1e-6;
      2: return -15.9e-6;
      3: return -0.26e-6;
      4: return -0.01e-6;
      5: return 0.01e-6;
      6: return 0.26e-6;
      7: return 15.4e-6;
      8: return 15.6e-6;
      default: return 24.0e-6;
    endcase
  endfunction

  function automatic int unsigned next_draw(input int unsigned state);
    int unsigned s;
    s = state;
    s = s ^ (s << 13);
    s = s ^ (s >> 17);
    s = s ^ (s << 5);
    return s;
  endfunction

  // Input-referred offsets of case number in range 0 (low = 0) and in the low range (low = 1), fixed when
  // the bench is built, since K0_LOW is a parameter of the model. Seeded offsets lie across and beyond the
  // trim range, 1 % of an LSB off each decision level, and are drawn again until the two codes differ.
  function automatic real case_offset(input int number, input int low);
    int unsigned state;
    real full, low_range;
    if (number == 0) begin
      full = 3.3e-6;
      low_range = -5.3e-6;
    end else if (number <= 10) begin
      full = edge_offset(number - 1);
      low_range = edge_offset(10 - number);
    end else begin
      state = 32'd20261223 ^ (32'(number) * 32'd2654435761);
      do begin
        state = next_draw(state);
        full = -SPAN + 2.0 * SPAN * ($itor(state & 32'h7fffffff) / 2147483648.0);
        state = next_draw(state);
        low_range = -SPAN + 2.0 * SPAN * ($itor(state & 32'h7fffffff) / 2147483648.0);
      end while (distance(full / LSB) < 0.01 || distance(low_range / LSB) < 0.01
                 || expected_code(full) == expected_code(low_range));
    end
    return low ? low_range : full;
  endfunction

endpackage

// One case: the model, boola_cal, the monitor and the case's sequence
module boola_cal_case
  import boola_cal_tb_pkg::*;
#(
  parameter int NUMBER = 0,
  parameter real OFFSET = 0.0,      // input offset, range 0
  parameter real OFFSET_LOW = 0.0,  // input-referred offset of the low range
  // The model's poles (3 and 5 MHz) are integrated exactly over a step, and every decision and check comes
  // a microsecond or more after the change it follows, so 100 ns steps cost no accuracy and keep the run short.
  parameter real STEP_NS = 100.0
) (
  input  logic clk,
  input  real  vdda,
  input  real  vddd,
  output logic done
);

  localparam real RESIDUAL_TOLERANCE = 0.02e-6;
  localparam real GAIN_FULL = FE1 * K1_FULL;
  localparam real GAIN_LOW = FE1 * K1_LOW;
  // output offset of the low range that puts its input-referred offset at OFFSET_LOW with IIN = OFFSET
  localparam real K0_LOW = (OFFSET_LOW - OFFSET) * GAIN_LOW;
  localparam int CODE_FULL = expected_code(OFFSET);
  localparam int CODE_LOW = expected_code(OFFSET_LOW);

  // timing of the sequence at 1 MHz, in rising clock edges
  localparam int FULL_END = 58;  // after RST_N rises (on a falling edge): CAL falls 57.5 us later
  localparam int LOW_LENGTH = 45;  // from the edge that starts the low range's search to its end

  // the case's sequence: 0 plain, 1 RANGE_REQ high at reset, 2 toggled during the range-0 search, 3 during
  // the low range's, 4 reset in mid range-0 search, 5 reset in mid low range search
  localparam int VARIANT = NUMBER % 6;
  localparam logic LEVEL = (NUMBER / 6) % 2;

  real iout;
  logic rst_n = 1'b0;
  logic range_req = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic cal, strobe, busy, range;

  boola #(
    .FE0(0.0), .FE1(FE1), .FE2(0.0), .FE3(0.0), .K0_FULL(0.0), .K0_HALF(0.0), .K1_FULL(K1_FULL),
    .K0_LOW(K0_LOW), .K1_LOW(K1_LOW),
    .TRIM_W0(LSB), .TRIM_W1(2.0 * LSB), .TRIM_W2(4.0 * LSB), .TRIM_W3(8.0 * LSB),
    .TRIM_W4(16.0 * LSB), .TRIM_W5(32.0 * LSB), .STEP_NS(STEP_NS)
  ) analog (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(OFFSET), .IOUT(iout), .ICTRL(12.5e-6), .IREF(10.0e-6),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .CMP(cmp), .RANGE(range)
  );

  boola_cal calibration (
    .CLK(clk), .RST_N(rst_n), .CMP(cmp), .RANGE_REQ(range_req),
    .TRIM(trim), .CAL(cal), .STROBE(strobe), .BUSY(busy), .RANGE(range)
  );

  int seed = 20261223 + 7919 * NUMBER;

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * ($itor(draw & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic int pick(input int low, input int high);
    int unsigned draw;
    draw = $random(seed);
    return low + int'(draw % (high - low + 1));
  endfunction

  // misses, each kind reported once per case
  string reported[$];

  task automatic miss_at(input string kind, input string what);
    foreach (reported[k]) if (reported[k] == kind) return;
    reported.push_back(kind);
    boola_cal_tb.failures++;
    $display("miss: case %0d, offsets %.3f uA and %.3f uA (low range), codes %0d and %0d: %s at %.1f us: %s",
             NUMBER, OFFSET * 1.0e6, OFFSET_LOW * 1.0e6, CODE_FULL, CODE_LOW, kind, $realtime / 1000.0, what);
  endtask

  // RANGE_REQ through two flops, as the bench expects boola_cal to see it
  logic sync_meta = 1'b0;
  logic sync_request = 1'b0;

  always @(posedge clk) begin
    sync_meta <= range_req;
    sync_request <= sync_meta;
  end

  // where the sequence must be, kept by the monitor from the clock and the request alone
  typedef enum int {IN_RESET, SEARCH_FULL, WAIT_LOW, SEARCH_LOW, BOTH} stage_t;
  stage_t stage = IN_RESET;
  realtime released = 0.0;
  realtime low_started = 0.0;
  logic at_once = 1'b0;
  logic request_before = 1'b0;

  function automatic int code_of(input logic low);
    return low ? CODE_LOW : CODE_FULL;
  endfunction

  function automatic string name_of(input int code);
    if (code == CODE_FULL && code == CODE_LOW) return "";
    if (code == CODE_FULL) return " (range-0 code)";
    if (code == CODE_LOW) return " (low range's code)";
    return (code == 32) ? " (mid-scale)" : "";
  endfunction

  // Compares the outputs with the values given; an x (or a negative code) is not checked.
  task automatic expect_outputs(input string kind, input logic e_busy, input logic e_range, input logic e_cal,
                                input logic e_strobe, input int e_trim);
    string what;
    what = "";
    if (e_busy !== 1'bx && busy !== e_busy) what = {what, $sformatf(" BUSY %b, expected %b;", busy, e_busy)};
    if (e_range !== 1'bx && range !== e_range)
      what = {what, $sformatf(" RANGE %b, expected %b;", range, e_range)};
    if (e_cal !== 1'bx && cal !== e_cal) what = {what, $sformatf(" CAL %b, expected %b;", cal, e_cal)};
    if (e_strobe !== 1'bx && strobe !== e_strobe)
      what = {what, $sformatf(" STROBE %b, expected %b;", strobe, e_strobe)};
    if (e_trim >= 0 && trim !== 6'(e_trim))
      what = {what, $sformatf(" TRIM %0d%s, expected %0d%s;", trim, name_of(trim), e_trim, name_of(e_trim))};
    if (what != "") miss_at(kind, what.substr(1, what.len() - 2));
  endtask

  // monitor, in the middle of each clock cycle
  always @(negedge clk) begin : monitor
    int k;
    #2;
    case (stage)
      IN_RESET: expect_outputs("outputs in reset", 1'b1, 1'b0, 1'b0, 1'b0, 32);

      SEARCH_FULL: begin
        k = $rtoi($floor(($realtime - released) / PERIOD));
        if (k < FULL_END) begin
          expect_outputs("range-0 search", 1'b1, 1'b0, k >= 3, 1'bx, -1);
        end else if (request_before) begin
          // the low range was requested before the end: its search follows at once, from mid-scale
          expect_outputs("low range's search following at once", 1'b1, 1'b1, 1'b1, 1'b0, 32);
          stage = SEARCH_LOW;
          low_started = $realtime;
          at_once = 1'b1;
        end else begin
          expect_outputs("end of the range-0 search", 1'b0, 1'b0, 1'b0, 1'b0, CODE_FULL);
          stage = WAIT_LOW;
        end
      end

      WAIT_LOW: begin
        if (request_before) begin
          expect_outputs("start of the low range's search", 1'b1, 1'b1, 1'b0, 1'b0, 32);
          stage = SEARCH_LOW;
          low_started = $realtime;
          at_once = 1'b0;
        end else begin
          expect_outputs("range-0 code before the low range's search", 1'b0, 1'b0, 1'b0, 1'b0, CODE_FULL);
        end
      end

      SEARCH_LOW: begin
        k = $rtoi($floor(($realtime - low_started) / PERIOD + 0.5));
        if (k < LOW_LENGTH) begin
          expect_outputs("low range's search", 1'b1, 1'b1, at_once || k >= 1, 1'bx, -1);
        end else begin
          expect_outputs("end of the low range's search", 1'b0, sync_request, 1'b0, 1'b0,
                         code_of(sync_request));
          stage = BOTH;
        end
      end

      BOTH: expect_outputs("after both searches", 1'b0, sync_request, 1'b0, 1'b0, code_of(sync_request));

      default: ;
    endcase
    request_before = sync_request;
  end

  // output current against the residual of the active range's code, once the range has settled
  task automatic check_output(input string kind);
    logic low;
    real residual, tolerance;
    low = (stage == BOTH) && sync_request;
    residual = low ? GAIN_LOW * (OFFSET_LOW + (CODE_LOW - 32) * LSB)
                   : GAIN_FULL * (OFFSET + (CODE_FULL - 32) * LSB);
    tolerance = RESIDUAL_TOLERANCE * (low ? GAIN_LOW : GAIN_FULL);
    if (stage == IN_RESET || stage == SEARCH_FULL || stage == SEARCH_LOW)
      miss_at(kind, "output checked during a search");
    else if (iout - residual > tolerance || residual - iout > tolerance)
      miss_at({kind, ", output current"}, $sformatf("output %.4f uA in range %0d, residual %.4f uA",
              iout * 1.0e6, low, residual * 1.0e6));
  endtask

  // waits some whole periods, then to a random point of the cycle away from the rising edges
  task automatic pause(input int low, input int high);
    repeat (pick(low, high)) @(posedge clk);
    #(uniform(3.0, 997.0));
  endtask

  // lets a change of RANGE_REQ through the synchroniser and the output settle (poles at 3 and 5 MHz)
  task automatic settle();
    repeat (4) @(posedge clk);
    #(1.5 * PERIOD);
  endtask

  task automatic release_reset();
    @(negedge clk) rst_n = 1'b1;
    released = $realtime;
    stage = SEARCH_FULL;
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    stage = IN_RESET;
    #(2.0 * PERIOD + uniform(0.0, 1000.0));
  endtask

  // after the range-0 search: checks its code, requests the low range and waits for both searches
  task automatic both_searches();
    wait (stage != SEARCH_FULL);
    if (stage == WAIT_LOW) begin
      settle();
      if (stage == WAIT_LOW) check_output("range-0 code before the low range's search");
      if (!range_req) begin
        pause(0, 4);
        range_req = 1'b1;
      end
    end
    wait (stage == BOTH);
  endtask

  // a few toggles of RANGE_REQ a few cycles apart, ending at LEVEL
  task automatic toggle_request(input int fewest, input int most);
    repeat (pick(fewest, most)) begin
      pause(1, 12);
      range_req = ~range_req;
    end
    if (range_req != LEVEL) begin
      pause(0, 6);
      range_req = LEVEL;
    end
  endtask

  initial begin
    done = 1'b0;
    range_req = (VARIANT == 1) || (VARIANT == 5 && LEVEL);

    // reset held through the supply ramp, released 2 us after it
    #(12.0 * PERIOD);
    release_reset();

    case (VARIANT)
      2: begin
        // RANGE_REQ toggled during the range-0 search, ending at LEVEL
        toggle_request(2, 5);
      end

      4: begin
        // reset in mid range-0 search
        pause(5, 50);
        reset_pulse();
        range_req = LEVEL;
        release_reset();
      end

      default: ;
    endcase

    wait (stage != SEARCH_FULL);
    if (stage == WAIT_LOW && (VARIANT == 3 || VARIANT == 5)) begin
      pause(0, 3);
      range_req = 1'b1;
    end
    if (VARIANT == 3) begin
      // RANGE_REQ toggled during the low range's search, ending at LEVEL
      wait (stage == SEARCH_LOW);
      toggle_request(1, 3);
    end
    if (VARIANT == 5) begin
      // reset in mid low range search, which clears both codes
      wait (stage == SEARCH_LOW);
      pause(1, 40);
      reset_pulse();
      range_req = ~LEVEL;
      release_reset();
    end
    both_searches();
    settle();
    check_output("after both searches");

    // RANGE_REQ changes afterwards: its level first, then levels and pulses shorter than a period
    for (int change = 0; change < 4; change++) begin
      pause(0, 2);
      if (change > 0 && pick(0, 1)) begin
        range_req = ~range_req;
        #(uniform(50.0, 950.0));
        range_req = ~range_req;
      end else begin
        range_req = ~range_req;
      end
      settle();
      check_output("after a change of RANGE_REQ");
    end

    // a second reset clears both codes and starts over, here with the low range requested
    if (VARIANT < 4) begin
      pause(0, 2);
      reset_pulse();
      range_req = 1'b1;
      release_reset();
      both_searches();
      settle();
      check_output("after both searches from the second reset");
      range_req = 1'b0;
      settle();
      check_output("range 0 after both searches from the second reset");
    end

    done = 1'b1;
  end

endmodule

module boola_cal_tb;

  import boola_cal_tb_pkg::*;

  localparam int CASES = 120;
  localparam real LIMIT_NS = 400000.0;

  real vdda = 0.0;
  real vddd = 0.0;
  logic clk = 1'b0;
  logic [CASES-1:0] done;

  int checked = 0;
  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  for (genvar n = 0; n < CASES; n++) begin : cases
    boola_cal_case #(
      .NUMBER(n), .OFFSET(case_offset(n, 0)), .OFFSET_LOW(case_offset(n, 1))
    ) one (
      .clk(clk), .vdda(vdda), .vddd(vddd), .done(done[n])
    );
  end

  initial begin
    for (int step = 1; step <= 100; step++) begin
      #100.0;
      vdda = 3.3 * step / 100.0;
      vddd = 1.8 * step / 100.0;
    end
    fork
      wait (&done);
      #(LIMIT_NS - $realtime);
    join_any
    foreach (done[n]) begin
      if (done[n] === 1'b1) checked++;
      else begin
        failures++;
        $display("miss: case %0d did not finish within %.0f us", n, LIMIT_NS / 1000.0);
      end
    end
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
