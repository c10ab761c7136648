// Reset test of boola_cal: every output must be known from the first clock edge of reset on

`timescale 1ns / 1ps

module boola_cal_reset;

  localparam realtime PERIOD = 1000.0;
  localparam int LAST_EDGE = 300;

  // comparator model: current flows out of the core above this code, in range 0 and in the low range
  localparam logic [5:0] BALANCE = 6'd27;
  localparam logic [5:0] BALANCE_LOW = 6'd40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic       range_req = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       strobe;
  logic       busy;
  logic       range;

  boola_cal dut (
    .CLK      (clk),
    .RST_N    (rst_n),
    .CMP      (cmp),
    .RANGE_REQ(range_req),
    .TRIM     (trim),
    .CAL      (cal),
    .STROBE   (strobe),
    .BUSY     (busy),
    .RANGE    (range)
  );

  always #(PERIOD / 2) clk = ~clk;

  // The latch decides a few nanoseconds after STROBE rises and holds until the next rise. Until the
  // first decision CMP stays unknown, as the latch's state is after power-up.
  always @(posedge strobe) cmp <= #5 (trim > (range ? BALANCE_LOW : BALANCE));

  // checks, on both clock edges
  logic       armed = 1'b0;
  int         edges = 0;
  int         unknown = 0;
  int         busy_low = 0;
  logic       low_searched = 1'b0;
  int         range_changes = 0;
  logic       range_seen = 1'b0;

  always @(negedge rst_n) armed = 1'b1;

  always @(clk) begin
    if (armed) begin
      #10;
      edges++;
      foreach (trim[i]) if ($isunknown(trim[i])) unknown++;
      if ($isunknown(cal)) unknown++;
      if ($isunknown(strobe)) unknown++;
      if ($isunknown(busy)) unknown++;
      if ($isunknown(range)) unknown++;
      if (busy === 1'b0) busy_low++;
      if (busy === 1'b1 && range === 1'b1) low_searched = 1'b1;
      if (low_searched && busy === 1'b0 && range !== range_seen) range_changes++;
      range_seen = range;
    end
  end

  // RANGE_REQ is unknown until reset, as the digital core's may be, and high at reset, so that the low
  // range's search follows the first; reset is asserted and released away from the clock edges, and after
  // both searches RANGE_REQ toggles, once for less than a clock period.
  initial begin
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b0;
    #100 range_req = 1'b1;
    repeat (5) @(posedge clk);
    #450 rst_n = 1'b1;

    // (a logic that never ends its searches still gets its toggles, in time for the last edge)
    wait ((low_searched && busy === 1'b0) || edges >= LAST_EDGE - 80);
    repeat (4) @(posedge clk);
    #130 range_req = 1'b0;
    repeat (6) @(posedge clk);
    #870 range_req = 1'b1;
    repeat (6) @(posedge clk);
    #20 range_req = 1'b0;
    repeat (5) @(posedge clk);
    #400 range_req = 1'b1;
    #1700 range_req = 1'b0;
    #300 range_req = 1'b1;
    #400 range_req = 1'b0;

    wait (edges >= LAST_EDGE);
    #1;
    $display("edges_checked = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $display("calibration_done = %0d", low_searched && busy_low > 0 && busy === 1'b0);
    $display("range_changes = %0d", range_changes);
    $display("trim_code = %0d", trim);
    $finish;
  end

endmodule
