`timescale 1ns/1ps
// pollen_sc__tiehilo_1 functional model
module pollen_sc__tiehilo_1 (output HI, output LO);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
