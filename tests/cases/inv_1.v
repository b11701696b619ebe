// functional model: inverter
module sky130_fd_sc_hd__inv_1(input A, output Y);
  supply1 VPWR; supply0 VGND;
  assign Y = ~A;
endmodule
