// Supply feedthrough of the model at 1 MHz, read as the psr bench reads the chain: zero input, gain 1,
// trim at midscale, a small sine on VDDA and the output's component at its frequency

`timescale 1ns / 1ps

module boola_ripple_tb;

  localparam real PI = 3.141592653589793;
  localparam real FREQUENCY = 1.0e6;
  localparam real AMPLITUDE = 0.01;
  localparam real STEP = 5.0;
  localparam int PERIODS = 10;

  real vdda, vdd, vddd, iout;
  real phase, in_phase, quadrature;
  logic cmp;

  boola #(
`include "boola_params.svh"
  ) dut (
    .VDDA(vdda), .VSSA(0.0), .VDDD(vddd), .VSSD(0.0),
    .IIN(0.0), .IOUT(iout), .ICTRL(12.5e-6), .IREF(10.0e-6),
    .TRIM(6'd32), .CAL(1'b0), .STROBE(1'b0), .CMP(cmp), .RANGE(1'b0)
  );

  initial begin
    if (!$value$plusargs("vdda=%f", vdd)) vdd = 3.3;
    if (!$value$plusargs("vddd=%f", vddd)) vddd = 1.8;
    vdda = vdd;

    // start-up and many time constants of the slow supply average
    #(dut.T_START_NS + 200000.0);

    // whole periods, sampled halfway between the model's own steps
    #(STEP / 2.0);
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < PERIODS * int'(1.0e9 / FREQUENCY / STEP); n++) begin
      phase = 2.0 * PI * FREQUENCY * n * STEP * 1.0e-9;
      vdda = vdd + AMPLITUDE * $sin(phase);
      #(STEP);
      in_phase += iout * $sin(phase);
      quadrature += iout * $cos(phase);
    end
    $display("model_ripple = %.9g",
             2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature)
             / (PERIODS * 1.0e9 / FREQUENCY / STEP) / AMPLITUDE);
    $finish;
  end

endmodule
