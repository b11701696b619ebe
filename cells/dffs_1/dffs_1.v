`timescale 1ns/1ps
// pollen_sc__dffs_1 functional model: positive-edge D flip-flop, asynchronous active-low set.
// SET_B = 0 sets Q = 1 at once (whatever CLK does); while it is low, clock edges are ignored.
// (No RESET_B on this cell, so there is no set/reset conflict.)
module pollen_sc__dffs_1 (input CLK, input D, input SET_B, output reg Q);
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else        Q <= D;
  // specify block (timing arcs) goes here
endmodule
