`timescale 1ns/1ps
// pollen_sc__dly_1_lvt functional model: low-Vt clock delay element (low-Vt adder), a non-inverting buffer
module pollen_sc__dly_1_lvt (input A, output X);
  assign X = A;
endmodule
