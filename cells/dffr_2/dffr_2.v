`timescale 1ns/1ps
// pollen_sc__dffr_2 functional model: positive-edge D flip-flop, asynchronous active-low reset.
// RESET_B = 0 clears Q at once (whatever CLK does); while it is low, clock edges are ignored.
// (No SET_B on this cell, so there is no set/reset conflict.)
module pollen_sc__dffr_2 (input CLK, input D, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
  // specify block (timing arcs) goes here
endmodule
