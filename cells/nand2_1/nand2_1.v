`timescale 1ns/1ps
// pollen_sc__nand2_1 functional model
module pollen_sc__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
