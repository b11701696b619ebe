`timescale 1ns/1ps
// pollen_sc__dffsr_2 functional model: positive-edge D flip-flop, asynchronous active-low set and
// reset, outputs Q and Q_N = ~Q.
// RESET_B = 0 clears (Q = 0), SET_B = 0 sets (Q = 1), at once and whatever CLK does; while either
// is low, clock edges are ignored. Both low: RESET_B dominates, Q = 0 and Q_N = 1 (Q_N stays the
// complement of Q in every state). Releasing one of the two while the other stays low applies the
// other at once (level-sensitive, not edge-sensitive).
module pollen_sc__dffsr_2 (input CLK, input D, input RESET_B, input SET_B, output reg Q, output Q_N);
  assign Q_N = ~Q;
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!RESET_B)     Q <= 1'b0;
    else if (!SET_B)  Q <= 1'b1;
    else              Q <= D;
  // RESET_B released while SET_B is still low: the set takes over at once.
  always @(posedge RESET_B)
    if (!SET_B)       Q <= 1'b1;
  // specify block (timing arcs) goes here
endmodule
