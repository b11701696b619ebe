module sky130_fd_sc_hd__buf_4(input A, output X, inout VPWR, inout VGND);
  assign X = A;
endmodule
