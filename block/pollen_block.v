// pollen_block: a small routed block that uses every row cell of pollen_sc (issue 7).
//
// clk      launch/capture flops (posedge)
// dclk     = ~clk (inv_4): the domino clock. Dominoes precharge while clk is high (dclk low) and
//          evaluate while clk is low, so the launch flops' Q changes (just after clk rises) fall in
//          the precharge phase and the capture flops sample on the next clk rise, when dclk falls.
// sleep    sleep_req registered on dclk by a set flop (asleep during reset): SLEEP changes after
//          dclk rises and stays for a whole period (rises after CLK rose, falls before CLK falls
//          at the next edge, as docs/domino-sta.md asks); buf_4 fans it out to the sleep dominoes.
// stage 1  every domino cell on the launch flops' Q; stage 2: dao22_1 on stage-1 outputs
//          (domino to domino), its SLEEP tied low (a tie cell from synthesis).
// stage 3  clock-delayed domino (issue 16's cells): dclk through dly_1 (dual-Vt) clocks the AND2 comparison
//          cells (_dvt, _lvt) on stage-1 outputs; that clock through dly_1_lvt clocks the AO22 comparison cells
//          on stage-1 and stage-3 outputs (the adder's clock plan: a later stage's clock waits for its inputs).
// static   nand2_1 on two stage-1 outputs through the dual-Vt and low-Vt inverters (inv_1_dvt, inv_1_lvt).
// capture  flops of each kind; one reset flop with RESET_B tied high (tie cell).
// Tie, tap, fill and decap cells come from the flow (hilomap, tapcell, filler_placement).
//
// Flops laid out later (dffs_2, dffsr_1, dffsr_2) are used when the flow defines POLLEN_HAVE_<CELL>
// (`pollen-audit block` sets VERILOG_DEFINES for each cell whose stick file exists).
module pollen_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       sleep_req,
  input  wire [7:0] din,
  output wire [16:0] dout
);
  wire [7:0] q;
  wire dclk, slp_q, slp;
  wire [8:0] x;        // stage-1 domino outputs
  wire y;              // stage-2 domino output
  wire x0_n;

  // ------------------------------------------------------------ clocks and sleep control
  pollen_sc__inv_4 u_dclk (.A(clk), .Y(dclk));
  pollen_sc__dffs_1 u_slp (.CLK(dclk), .D(sleep_req), .SET_B(rst_n), .Q(slp_q));
  pollen_sc__buf_4 u_slpbuf (.A(slp_q), .X(slp));

  // ------------------------------------------------------------ launch flops
  pollen_sc__dffr_1 u_l0 (.CLK(clk), .D(din[0]), .RESET_B(rst_n), .Q(q[0]));
  pollen_sc__dffr_1 u_l1 (.CLK(clk), .D(din[1]), .RESET_B(rst_n), .Q(q[1]));
  pollen_sc__dffr_1 u_l2 (.CLK(clk), .D(din[2]), .RESET_B(rst_n), .Q(q[2]));
  pollen_sc__dffr_1 u_l3 (.CLK(clk), .D(din[3]), .RESET_B(rst_n), .Q(q[3]));
  pollen_sc__dffr_2 u_l4 (.CLK(clk), .D(din[4]), .RESET_B(rst_n), .Q(q[4]));
  pollen_sc__dffr_2 u_l5 (.CLK(clk), .D(din[5]), .RESET_B(rst_n), .Q(q[5]));
`ifdef POLLEN_HAVE_DFFS_2
  pollen_sc__dffs_2 u_l6 (.CLK(clk), .D(din[6]), .SET_B(rst_n), .Q(q[6]));
`else
  pollen_sc__dffs_1 u_l6 (.CLK(clk), .D(din[6]), .SET_B(rst_n), .Q(q[6]));
`endif
  pollen_sc__dffs_1 u_l7 (.CLK(clk), .D(din[7]), .SET_B(rst_n), .Q(q[7]));

  // ------------------------------------------------------------ domino stage 1
  pollen_sc__dand2_1     u_d0 (.A(q[0]), .B(q[1]), .CLK(dclk), .SLEEP(slp), .X(x[0]));
  pollen_sc__dand4_1     u_d1 (.A(q[0]), .B(q[1]), .C(q[2]), .D(q[3]), .CLK(dclk), .SLEEP(slp), .X(x[1]));
  pollen_sc__dor4_1      u_d2 (.A(q[4]), .B(q[5]), .C(q[6]), .D(q[7]), .CLK(dclk), .SLEEP(slp), .X(x[2]));
  pollen_sc__dao21_1     u_d3 (.A1(q[2]), .A2(q[3]), .B1(q[4]), .CLK(dclk), .SLEEP(slp), .X(x[3]));
  pollen_sc__dao22_1     u_d4 (.A1(q[0]), .A2(q[5]), .B1(q[6]), .B2(q[7]), .CLK(dclk), .SLEEP(slp), .X(x[4]));
  pollen_sc__dand4_1_lvt u_d5 (.A(q[4]), .B(q[5]), .C(q[6]), .D(q[7]), .CLK(dclk), .X(x[5]));
  pollen_sc__dand4_1_dvt u_d6 (.A(q[1]), .B(q[3]), .C(q[5]), .D(q[7]), .CLK(dclk), .X(x[6]));
  pollen_sc__dao21_1_lvt u_d7 (.A1(q[0]), .A2(q[7]), .B1(q[3]), .CLK(dclk), .X(x[7]));
  pollen_sc__dao21_1_dvt u_d8 (.A1(q[1]), .A2(q[6]), .B1(q[2]), .CLK(dclk), .X(x[8]));

  // ------------------------------------------------------------ domino stage 2 (domino to domino)
  pollen_sc__dao22_1     u_e0 (.A1(x[1]), .A2(x[2]), .B1(x[5]), .B2(x[6]), .CLK(dclk), .SLEEP(1'b0), .X(y));

  // ------------------------------------------------------------ stage 3: clock-delayed domino (issue 16)
  wire dclk_d, dclk_d2;
  wire [3:0] z;
  pollen_sc__dly_1       u_dly0 (.A(dclk), .X(dclk_d));
  pollen_sc__dly_1_lvt   u_dly1 (.A(dclk_d), .X(dclk_d2));
  pollen_sc__dand2_1_dvt u_f0 (.A(x[5]), .B(x[6]), .CLK(dclk_d), .X(z[0]));
  pollen_sc__dand2_1_lvt u_f1 (.A(x[7]), .B(x[8]), .CLK(dclk_d), .X(z[1]));
  pollen_sc__dao22_1_dvt u_f2 (.A1(z[0]), .A2(x[1]), .B1(z[1]), .B2(x[2]), .CLK(dclk_d2), .X(z[2]));
  pollen_sc__dao22_1_lvt u_f3 (.A1(x[3]), .A2(z[1]), .B1(x[0]), .B2(z[0]), .CLK(dclk_d2), .X(z[3]));

  // ------------------------------------------------------------ static logic after a domino
  wire nd, x3_n, x4_n;
  pollen_sc__inv_1 u_inv (.A(x[0]), .Y(x0_n));
  pollen_sc__inv_1_dvt u_invd (.A(x[3]), .Y(x3_n));     // the adders' inverters on domino outputs (issue 16)
  pollen_sc__inv_1_lvt u_invl (.A(x[4]), .Y(x4_n));
  pollen_sc__nand2_1 u_nd (.A(x3_n), .B(x4_n), .Y(nd));

  // ------------------------------------------------------------ capture flops
  pollen_sc__dffr_2 u_c0 (.CLK(clk), .D(x0_n), .RESET_B(rst_n), .Q(dout[0]));
  pollen_sc__dffr_2 u_c1 (.CLK(clk), .D(x[1]), .RESET_B(rst_n), .Q(dout[1]));
  pollen_sc__dffr_1 u_c2 (.CLK(clk), .D(x[2]), .RESET_B(rst_n), .Q(dout[2]));
  pollen_sc__dffr_1 u_c3 (.CLK(clk), .D(x[3]), .RESET_B(1'b1), .Q(dout[3]));
  pollen_sc__dffs_1 u_c4 (.CLK(clk), .D(x[4]), .SET_B(rst_n), .Q(dout[4]));
  pollen_sc__dffr_1 u_c5 (.CLK(clk), .D(x[5]), .RESET_B(rst_n), .Q(dout[5]));
  pollen_sc__dffr_1 u_c6 (.CLK(clk), .D(x[6]), .RESET_B(rst_n), .Q(dout[6]));
  pollen_sc__dffr_1 u_c7 (.CLK(clk), .D(x[7]), .RESET_B(rst_n), .Q(dout[7]));
  pollen_sc__dffr_1 u_c8 (.CLK(clk), .D(x[8]), .RESET_B(rst_n), .Q(dout[8]));
  pollen_sc__dffr_2 u_c9 (.CLK(clk), .D(y), .RESET_B(rst_n), .Q(dout[9]));
  pollen_sc__dffr_1 u_c12 (.CLK(clk), .D(z[0]), .RESET_B(rst_n), .Q(dout[12]));
  pollen_sc__dffr_1 u_c13 (.CLK(clk), .D(z[1]), .RESET_B(rst_n), .Q(dout[13]));
  pollen_sc__dffr_1 u_c14 (.CLK(clk), .D(z[2]), .RESET_B(rst_n), .Q(dout[14]));
  pollen_sc__dffr_1 u_c15 (.CLK(clk), .D(z[3]), .RESET_B(rst_n), .Q(dout[15]));
  pollen_sc__dffr_1 u_c16 (.CLK(clk), .D(nd), .RESET_B(rst_n), .Q(dout[16]));
`ifdef POLLEN_HAVE_DFFSR_1
  wire qn10;
  pollen_sc__dffsr_1 u_c10 (.CLK(clk), .D(x[0]), .RESET_B(rst_n), .SET_B(1'b1), .Q(dout[10]), .Q_N(qn10));
`else
  pollen_sc__dffr_1 u_c10 (.CLK(clk), .D(x[0]), .RESET_B(rst_n), .Q(dout[10]));
`endif
`ifdef POLLEN_HAVE_DFFSR_2
  wire q11;
  pollen_sc__dffsr_2 u_c11 (.CLK(clk), .D(x[8]), .RESET_B(1'b1), .SET_B(rst_n), .Q(q11), .Q_N(dout[11]));
`else
  pollen_sc__inv_1 u_c11 (.A(dout[8]), .Y(dout[11]));
`endif
endmodule
