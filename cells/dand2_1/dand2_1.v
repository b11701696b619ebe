`timescale 1ns/1ps
// pollen_sc__dand2_1: AND2, sleep-switch dual-Vt domino (the paper's Fig. 3).
// Behaviour (the domino phases; a domino output is monotonic within an evaluation):
//   precharge: CLK = 0 and SLEEP = 0          -> dynamic node high, X = 0
//   evaluate:  CLK = 1, SLEEP = 0            -> X = A & B; once X has risen it stays 1
//                                          until the next precharge (the keeper holds dyn low)
//   sleep:     CLK held 1, SLEEP = 1     -> dyn discharged through the sleep switch, X = 1
//                                          whatever the data inputs
//   CLK = 0 with SLEEP = 1 is not allowed (precharge fights the sleep switch): X = x
module pollen_sc__dand2_1 (input A, input B, input CLK, input SLEEP, output X);
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if (A & B) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
endmodule
