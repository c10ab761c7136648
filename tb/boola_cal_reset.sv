// Reset test of boola_cal: every output must be known from the first clock edge of reset on

`timescale 1ns / 1ps

module boola_cal_reset;

  localparam realtime PERIOD = 1000.0;
  localparam int LAST_EDGE = 150;

  // comparator model: current flows out of the core above this code
  localparam logic [5:0] BALANCE = 6'd27;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       strobe;
  logic       busy;

  boola_cal dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .CMP   (cmp),
    .TRIM  (trim),
    .CAL   (cal),
    .STROBE(strobe),
    .BUSY  (busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // The latch decides a few nanoseconds after STROBE rises and holds until the next rise. Until the
  // first decision CMP stays unknown, as the latch's state is after power-up.
  always @(posedge strobe) cmp <= #5 (trim > BALANCE);

  // checks
  logic       armed = 1'b0;
  int         edges = 0;
  int         unknown = 0;
  int         busy_low = 0;

  always @(negedge rst_n) armed = 1'b1;

  always @(clk) begin
    if (armed) begin
      #10;
      edges++;
      foreach (trim[i]) if ($isunknown(trim[i])) unknown++;
      if ($isunknown(cal)) unknown++;
      if ($isunknown(strobe)) unknown++;
      if ($isunknown(busy)) unknown++;
      if (busy === 1'b0) busy_low++;
    end
  end

  // reset, asserted and released away from the clock edges, then a whole calibration
  initial begin
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #450 rst_n = 1'b1;

    wait (edges == LAST_EDGE);
    #1;
    $display("edges_checked = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $display("calibration_done = %0d", busy_low > 0 && busy === 1'b0);
    $display("trim_code = %0d", trim);
    $finish;
  end

endmodule
