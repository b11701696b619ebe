`timescale 1ns/1ps
// pollen_sc__dand2_1_dvt: AND2, standard dual-Vt domino (the paper's Fig. 2(b)), no sleep switch.
// Behaviour (the domino phases; a domino output is monotonic within an evaluation):
//   precharge: CLK = 0          -> dynamic node high, X = 0
//   evaluate:  CLK = 1            -> X = A & B; once X has risen it stays 1
//                                          until the next precharge (the keeper holds dyn low)
//   idle: CLK gated high (no sleep input): X holds the last evaluation
module pollen_sc__dand2_1_dvt (input A, input B, input CLK, output X);
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if (A & B) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
endmodule
