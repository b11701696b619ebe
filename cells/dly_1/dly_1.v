`timescale 1ns/1ps
// pollen_sc__dly_1 functional model: dual-Vt clock delay element (sleep-switch and standard dual-Vt adders), a non-inverting buffer
module pollen_sc__dly_1 (input A, output X);
  assign X = A;
endmodule
