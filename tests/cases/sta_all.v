// A small netlist using every pollen_sc cell, timed by OpenSTA (tests/cases/sta_all.tcl).
// Static chain (from `in`) -> a chain of the nine domino gates (CLK = clk, evaluate while clk
// is high; X of one stage is a late-rising input of the next) -> `out`; SLEEP of the sleep-switch cells from the
// `sleep` port. (The flops join when their Liberty is regenerated from the current layouts.)
module sta_all (input clk, input sleep, input in, input in2, output out, output hi, output lo);
  wire n1, n2, n3, q1, q3;
  wire x1, x2, x3, x4, x5, x6, x7, x8, x9;
  pollen_sc__inv_1 u1 (.A(in), .Y(n1));
  pollen_sc__inv_4 u2 (.A(n1), .Y(n2));
  pollen_sc__buf_4 u3 (.A(n2), .X(n3));
  assign q1 = n3;
  assign q3 = in2;
  pollen_sc__dand2_1 d1 (.A(q1), .B(q3), .CLK(clk), .SLEEP(sleep), .X(x1));
  pollen_sc__dand4_1 d2 (.A(x1), .B(q1), .C(q3), .D(n3), .CLK(clk), .SLEEP(sleep), .X(x2));
  pollen_sc__dor4_1 d3 (.A(x2), .B(q1), .C(q3), .D(n3), .CLK(clk), .SLEEP(sleep), .X(x3));
  pollen_sc__dao21_1 d4 (.A1(x3), .A2(q1), .B1(q3), .CLK(clk), .SLEEP(sleep), .X(x4));
  pollen_sc__dao22_1 d5 (.A1(x4), .A2(q1), .B1(q3), .B2(n3), .CLK(clk), .SLEEP(sleep), .X(x5));
  pollen_sc__dand4_1_lvt d6 (.A(x5), .B(q1), .C(q3), .D(n3), .CLK(clk), .X(x6));
  pollen_sc__dand4_1_dvt d7 (.A(x6), .B(q1), .C(q3), .D(n3), .CLK(clk), .X(x7));
  pollen_sc__dao21_1_lvt d8 (.A1(x7), .A2(q1), .B1(q3), .CLK(clk), .X(x8));
  pollen_sc__dao21_1_dvt d9 (.A1(x8), .A2(q1), .B1(q3), .CLK(clk), .X(x9));
  assign out = x9;
  pollen_sc__tiehilo_1 u4 (.HI(hi), .LO(lo));
  pollen_sc__decap_4 u5 ();
  pollen_sc__fill_1 u6 ();
  pollen_sc__fill_2 u7 ();
  pollen_sc__welltap u8 ();
endmodule
