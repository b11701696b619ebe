// deliberately wrong model for the nand2 netlist (AND instead of NAND)
module sky130_fd_sc_hd__nand2_1(input A, input B, output Y);
  assign Y = A & B;
endmodule
