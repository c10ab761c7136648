// boola_cal with one input and one output vector, for d_cosim in ngspice

`timescale 1ns / 1ps

module boola_cal_cosim (
  input  logic [2:0] inputs,
  output logic [8:0] outputs
);

  logic [5:0] trim;
  logic       cal;
  logic       strobe;
  logic       busy;

  boola_cal calibration (
    .CLK   (inputs[0]),
    .RST_N (inputs[1]),
    .CMP   (inputs[2]),
    .TRIM  (trim),
    .CAL   (cal),
    .STROBE(strobe),
    .BUSY  (busy)
  );

  assign outputs = {busy, strobe, cal, trim};

endmodule
