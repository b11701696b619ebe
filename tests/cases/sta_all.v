// A small netlist using every pollen_sc cell, timed by OpenSTA (tests/cases/sta_all.tcl).
// Launch flops (clocked on CLK falling through an inverter, so the domino inputs change only while
// CLK is low) -> static chain -> a chain of the nine domino gates (evaluate while clk is high; X of
// one stage is a late-rising input of the next) -> capture flops on CLK falling (end of evaluation);
// SLEEP of the sleep-switch cells from the `sleep` port; two set/reset flops on clk rising.
// A clock-delayed domino stage as the adder's (block/adder/README.md): the clock gated by `run` through the
// static NAND2 (CLK_PG = NAND2(~clk, run) = clk while run = 1), delayed by the two delay elements (dual-Vt,
// then low-Vt) to clock a domino AND2 on x5, captured on CLK falling like the chain's end.
// The adder's other two styles: a C-block group propagate (AND2 without sleep switch, dual-Vt then low-Vt,
// domino to domino) on the gated clock CLK_PG, and an S-gate-shaped AO22 (true and inverted inputs as the
// XOR (P & ~C) | (~P & C): the inverted one falls during CLK_PG's evaluation, before the delayed clock rises;
// dual-Vt then low-Vt) on the delayed clock, captured on CLK falling.
module sta_all (input clk, input rst_n, input set_n, input sleep, input in, input in2, input run,
                output out, output out5, output out10, output out14, output q6, output q6_n, output hi, output lo);
  wire ckn, la, lb, n1, n2, n3, q1, q3, q5, q5_n;
  wire x1, x2, x3, x4, x5, x6, x7, x8, x9, x10, ckg, ckd1, ckd2;
  wire x11, x12, x12_n, x12_nl, x13, x14;
  pollen_sc__inv_1 u9 (.A(clk), .Y(ckn));
  pollen_sc__dffr_1 f1 (.CLK(ckn), .D(in), .RESET_B(rst_n), .Q(la));
  pollen_sc__dffs_1 f2 (.CLK(ckn), .D(in2), .SET_B(set_n), .Q(lb));
  pollen_sc__inv_1 u1 (.A(la), .Y(n1));
  pollen_sc__inv_4 u2 (.A(n1), .Y(n2));
  pollen_sc__buf_4 u3 (.A(n2), .X(n3));
  assign q1 = n3;
  assign q3 = lb;
  pollen_sc__dand2_1 d1 (.A(q1), .B(q3), .CLK(clk), .SLEEP(sleep), .X(x1));
  pollen_sc__dand4_1 d2 (.A(x1), .B(q1), .C(q3), .D(n3), .CLK(clk), .SLEEP(sleep), .X(x2));
  pollen_sc__dor4_1 d3 (.A(x2), .B(q1), .C(q3), .D(n3), .CLK(clk), .SLEEP(sleep), .X(x3));
  pollen_sc__dao21_1 d4 (.A1(x3), .A2(q1), .B1(q3), .CLK(clk), .SLEEP(sleep), .X(x4));
  pollen_sc__dao22_1 d5 (.A1(x4), .A2(q1), .B1(q3), .B2(n3), .CLK(clk), .SLEEP(sleep), .X(x5));
  pollen_sc__dand4_1_lvt d6 (.A(x5), .B(q1), .C(q3), .D(n3), .CLK(clk), .X(x6));
  pollen_sc__dand4_1_dvt d7 (.A(x6), .B(q1), .C(q3), .D(n3), .CLK(clk), .X(x7));
  pollen_sc__dao21_1_lvt d8 (.A1(x7), .A2(q1), .B1(q3), .CLK(clk), .X(x8));
  pollen_sc__dao21_1_dvt d9 (.A1(x8), .A2(q1), .B1(q3), .CLK(clk), .X(x9));
  pollen_sc__dffr_2 f3 (.CLK(ckn), .D(x9), .RESET_B(rst_n), .Q(out));
  pollen_sc__dffs_2 f4 (.CLK(ckn), .D(x5), .SET_B(set_n), .Q(out5));
  pollen_sc__nand2_1 g1 (.A(ckn), .B(run), .Y(ckg));
  pollen_sc__dly_1 dl1 (.A(ckg), .X(ckd1));
  pollen_sc__dly_1_lvt dl2 (.A(ckd1), .X(ckd2));
  pollen_sc__dand2_1 d10 (.A(x5), .B(q1), .CLK(ckd2), .SLEEP(sleep), .X(x10));
  pollen_sc__dffr_1 f7 (.CLK(ckn), .D(x10), .RESET_B(rst_n), .Q(out10));
  pollen_sc__dand2_1_dvt d11 (.A(q1), .B(q3), .CLK(ckg), .X(x11));
  pollen_sc__dand2_1_lvt d12 (.A(x11), .B(n3), .CLK(ckg), .X(x12));
  pollen_sc__inv_1_dvt u10 (.A(x12), .Y(x12_n));      // the dual-Vt inverter on a domino output (issue 16)
  pollen_sc__inv_1_lvt u11 (.A(x12), .Y(x12_nl));     // ... and its low-Vt twin
  pollen_sc__dao22_1_dvt d13 (.A1(x10), .A2(x12_n), .B1(n1), .B2(x12), .CLK(ckd2), .X(x13));
  pollen_sc__dao22_1_lvt d14 (.A1(x13), .A2(x12_nl), .B1(n1), .B2(x12), .CLK(ckd2), .X(x14));
  pollen_sc__dffr_1 f8 (.CLK(ckn), .D(x14), .RESET_B(rst_n), .Q(out14));
  pollen_sc__dffsr_1 f5 (.CLK(clk), .D(out), .RESET_B(rst_n), .SET_B(set_n), .Q(q5), .Q_N(q5_n));
  pollen_sc__dffsr_2 f6 (.CLK(clk), .D(q5_n), .RESET_B(rst_n), .SET_B(set_n), .Q(q6), .Q_N(q6_n));
  pollen_sc__tiehilo_1 u4 (.HI(hi), .LO(lo));
  pollen_sc__decap_4 u5 ();
  pollen_sc__fill_1 u6 ();
  pollen_sc__fill_2 u7 ();
  pollen_sc__welltap u8 ();
endmodule
