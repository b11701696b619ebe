module sky130_fd_sc_hd__nand2_1(A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
endmodule
