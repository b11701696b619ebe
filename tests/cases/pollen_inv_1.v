// functional model of pollen_sc__inv_1 (test input)
module pollen_sc__inv_1(input A, output Y);
  supply1 VPWR; supply0 VGND;
  assign Y = ~A;
endmodule
