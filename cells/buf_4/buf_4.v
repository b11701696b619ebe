`timescale 1ns/1ps
// pollen_sc__buf_4 functional model
module pollen_sc__buf_4 (input A, output X);
  assign X = A;
endmodule
