module sky130_fd_sc_hd__conb_1(output HI, output LO);
  supply1 VPWR; supply0 VGND;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
