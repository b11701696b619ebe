// adder8: the reference of the paper's 8-bit adder with carry-out (issue 16), launch and capture flops.
//
// clk       one clock; every flop samples on its rising edge
// a, b      launch flops ra, rb (rising clk)
// {cout, s} capture flops of ra + rb (rising clk): the sum of the inputs applied before edge k is on s
//           and cout after edge k + 1 (two edges of latency), as in every adder of issue 16
//
// This is both the function reference of pollen_audit/flow/adder.py's exhaustive test and the kit's static
// adder (ORFS synthesizes the `+` on sky130hs and sky130hd, block/adder/kit.mk). The domino adders keep
// these ports (and add SLEEP controls of their own, tied inactive by the test).
module adder8 (
  input  wire       clk,
  input  wire [7:0] a,
  input  wire [7:0] b,
  output wire [7:0] s,
  output wire       cout
);
  reg [7:0] ra, rb;
  reg [8:0] rs;
  always @(posedge clk) begin
    ra <= a;
    rb <= b;
    rs <= ra + rb;
  end
  assign {cout, s} = rs;
endmodule
