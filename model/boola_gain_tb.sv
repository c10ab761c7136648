// Gain of the model at one control current and range, stepped as the gain bench steps the chain

`timescale 1ns / 1ps

module boola_gain_tb;

  real vdda, vddd, ictrl, iin, iout;
  real low, high;
  logic cmp;
  logic range_select;
  int range_arg;

  boola #(
`include "boola_params.svh"
  ) dut (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(iin), .IOUT(iout), .ICTRL(ictrl), .IREF(10.0e-6),
    .TRIM(6'd32), .CAL(1'b0), .STROBE(1'b0), .CMP(cmp), .RANGE(range_select)
  );

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) vdda = 3.3;
    if (!$value$plusargs("vddd=%f", vddd)) vddd = 1.8;
    if (!$value$plusargs("ictrl=%f", ictrl)) ictrl = 7.5e-6;
    if (!$value$plusargs("range=%d", range_arg)) range_arg = 0;
    range_select = (range_arg != 0);
    iin = -10.0e-6;

    // start-up, then 20 us a step, many time constants of the poles
    #(dut.T_START_NS + 20000.0);
    low = iout;
    iin = 10.0e-6;
    #20000.0;
    high = iout;
    $display("model_gain = %.9g", (high - low) / 20.0e-6);
    $finish;
  end

endmodule
