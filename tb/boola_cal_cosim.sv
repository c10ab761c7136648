// boola_cal with one input and one output vector, for d_cosim in ngspice
// inputs = {RANGE_REQ, CMP, RST_N, CLK}, outputs = {RANGE, BUSY, STROBE, CAL, TRIM[5:0]}

`timescale 1ns / 1ps

module boola_cal_cosim (
  input  logic [3:0] inputs,
  output logic [9:0] outputs
);

  logic [5:0] trim;
  logic       cal;
  logic       strobe;
  logic       busy;
  logic       range;

  boola_cal calibration (
    .CLK      (inputs[0]),
    .RST_N    (inputs[1]),
    .CMP      (inputs[2]),
    .RANGE_REQ(inputs[3]),
    .TRIM     (trim),
    .CAL      (cal),
    .STROBE   (strobe),
    .BUSY     (busy),
    .RANGE    (range)
  );

  assign outputs = {range, busy, strobe, cal, trim};

endmodule
