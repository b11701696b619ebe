// A small netlist using every pollen_sc cell, timed by OpenSTA (tests/cases/sta_all.tcl).
module sta_all (input in, output out, output hi, output lo);
  wire n1, n2;
  pollen_sc__inv_1 u1 (.A(in), .Y(n1));
  pollen_sc__inv_4 u2 (.A(n1), .Y(n2));
  pollen_sc__buf_4 u3 (.A(n2), .X(out));
  pollen_sc__tiehilo_1 u4 (.HI(hi), .LO(lo));
  pollen_sc__decap_4 u5 ();
  pollen_sc__fill_1 u6 ();
  pollen_sc__fill_2 u7 ();
  pollen_sc__welltap u8 ();
endmodule
