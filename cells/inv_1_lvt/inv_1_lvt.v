`timescale 1ns/1ps
// pollen_sc__inv_1_lvt functional model
module pollen_sc__inv_1_lvt (input A, output Y);
  assign Y = ~A;
endmodule
