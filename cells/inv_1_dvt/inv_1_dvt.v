`timescale 1ns/1ps
// pollen_sc__inv_1_dvt functional model
module pollen_sc__inv_1_dvt (input A, output Y);
  assign Y = ~A;
endmodule
