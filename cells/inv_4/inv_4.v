`timescale 1ns/1ps
// pollen_sc__inv_4 functional model
module pollen_sc__inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
