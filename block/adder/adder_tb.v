// adder_tb: the function test of an 8-bit adder netlist against the reference (issue 16).
//
// pollen_audit/flow/adder.py (`simulate`) compiles this bench with the netlist under test (module `ADDER_DUT,
// default adder8), the reference block/adder/adder8.v renamed adder8_ref, and the cells' Verilog models. Both
// adders see the same inputs; the bench keeps its own two-stage pipeline of a + b and, from the second cycle
// on, compares after every falling clock edge:
//   the netlist's {cout, s} with a + b of the inputs applied two rising edges earlier (an x or z bit is an
//   error of its own), and the reference's with the same sum (a wrong reference fails too).
//
// Defines (strings quoted):
//   ADDER_VECTORS  "file": $readmemh words {b, a} (16 bits), one per clock cycle, ADDER_NVEC of them
//   ADDER_PERIOD   clock period in ns (default 10); the inputs change while clk is low
//   ADDER_FLUSH    cycles after the last vector (default 1: its sum is checked too; 0 leaves it unchecked)
//   ADDER_TIE0     a DUT input port held at 0 (e.g. a domino adder's sleep request)
//   ADDER_WARMUP   cycles with a = b = 0 before the first vector, not checked (default 0): a netlist without a
//                  reset (the domino adders' clock gate) settles its control flops
//   ADDER_IDLE_PORT  a DUT input port (e.g. `idle`, the domino adders' request to stop) driven by the bench: 0,
//                  then 1 for ADDER_IDLE_CYCLES cycles from vector ADDER_IDLE_FROM on, then 0 again (a sleep/wake
//                  sequence; it changes with clk's rise, as the adder samples it on the fall). The sums of vectors ADDER_IDLE_FROM + 1 .. ADDER_IDLE_FROM + ADDER_IDLE_CYCLES are
//                  not checked (the adder stops, sleeps and wakes with one precharge: the first vector after
//                  idle falls is checked again), but an x on the outputs in those cycles is counted (idle_x);
//                  with ADDER_SLEEP_NET (a hierarchical net, e.g. dut.sleep) the cycles it is 1 are counted
//                  (slept). One more line: ADDER_IDLE from=.. cycles=.. skipped=.. idle_x=.. slept=..
//   ADDER_VCD      "file": a VCD of the DUT, from cycle ADDER_DUMP_FROM (default 0) to the end, or, with
//   ADDER_HOLD_NS, only while the clock is stopped high after the last cycle (the inputs held) for that long
`timescale 1ns/1ps
`ifndef ADDER_DUT
 `define ADDER_DUT adder8
`endif
`ifndef ADDER_PERIOD
 `define ADDER_PERIOD 10.0
`endif
`ifndef ADDER_FLUSH
 `define ADDER_FLUSH 1
`endif
`ifndef ADDER_WARMUP
 `define ADDER_WARMUP 0
`endif
`ifndef ADDER_DUMP_FROM
 `define ADDER_DUMP_FROM 0
`endif
`ifndef ADDER_IDLE_FROM
 `define ADDER_IDLE_FROM 0
`endif
`ifndef ADDER_IDLE_CYCLES
 `define ADDER_IDLE_CYCLES 0
`endif
`ifndef ADDER_MAX_REPORTS
 `define ADDER_MAX_REPORTS 10
`endif

module adder_tb;
  localparam integer NVEC = `ADDER_NVEC;
  reg [15:0] vec [0:NVEC - 1];
  reg clk = 1'b0;
  reg [7:0] a = 8'd0, b = 8'd0;
  wire [7:0] s_dut, s_ref;
  wire c_dut, c_ref;
  reg [8:0] exp1, exp2;          // a + b one and two rising edges ago
  reg [15:0] in1, in2;           // the inputs behind exp1 and exp2
  integer i, n_checked = 0, n_dut = 0, n_x = 0, n_ref = 0;
  integer n_skipped = 0, n_idle_x = 0, n_slept = 0;
  reg idle_r = 1'b0;

  `ADDER_DUT dut (.clk(clk), .a(a), .b(b), .s(s_dut), .cout(c_dut)
`ifdef ADDER_TIE0
    , .`ADDER_TIE0(1'b0)
`endif
`ifdef ADDER_IDLE_PORT
    , .`ADDER_IDLE_PORT(idle_r)
`endif
  );
  adder8_ref ref_model (.clk(clk), .a(a), .b(b), .s(s_ref), .cout(c_ref));

  task cycle;                     // clk rises at T/2 (both adders and the bench's pipeline step), falls at T
    begin
      #(`ADDER_PERIOD / 2.0);
      clk = 1'b1;
      exp2 = exp1;
      in2 = in1;
      exp1 = a + b;
      in1 = {b, a};
      #(`ADDER_PERIOD / 2.0);
      clk = 1'b0;
    end
  endtask

  task check;                     // after the fall: the sum of the inputs of two rising edges ago
    begin
      n_checked = n_checked + 1;
      if (^{c_dut, s_dut} === 1'bx) begin
        n_x = n_x + 1;
        if (n_x + n_dut <= `ADDER_MAX_REPORTS)
          $display("ADDER_MISMATCH a=%h b=%h netlist=%b expected=%h (x or z)", in2[7:0], in2[15:8],
                   {c_dut, s_dut}, exp2);
      end else if ({c_dut, s_dut} !== exp2) begin
        n_dut = n_dut + 1;
        if (n_x + n_dut <= `ADDER_MAX_REPORTS)
          $display("ADDER_MISMATCH a=%h b=%h netlist=%h expected=%h", in2[7:0], in2[15:8], {c_dut, s_dut}, exp2);
      end
      if ({c_ref, s_ref} !== exp2) begin
        n_ref = n_ref + 1;
        if (n_ref <= `ADDER_MAX_REPORTS)
          $display("ADDER_REF_MISMATCH a=%h b=%h reference=%b expected=%h", in2[7:0], in2[15:8], {c_ref, s_ref},
                   exp2);
      end
    end
  endtask

  initial begin
    $readmemh(`ADDER_VECTORS, vec);
    for (i = 0; i < `ADDER_WARMUP; i = i + 1)
      cycle;
    for (i = 0; i < NVEC + `ADDER_FLUSH; i = i + 1) begin
      if (i < NVEC)
        {b, a} = vec[i];
`ifdef ADDER_IDLE_PORT
      // idle changes with this cycle's rising edge, half a period from the falling edges where the adder samples it
      if (i == `ADDER_IDLE_FROM)
        idle_r <= #(`ADDER_PERIOD / 2.0) 1'b1;
      if (i == `ADDER_IDLE_FROM + `ADDER_IDLE_CYCLES)
        idle_r <= #(`ADDER_PERIOD / 2.0) 1'b0;
`endif
`ifdef ADDER_VCD
`ifndef ADDER_HOLD_NS
      if (i == `ADDER_DUMP_FROM) begin
        $dumpfile(`ADDER_VCD);
        $dumpvars(0, dut);
      end
`endif
`endif
      cycle;
`ifdef ADDER_SLEEP_NET
      if (`ADDER_SLEEP_NET === 1'b1)
        n_slept = n_slept + 1;
`endif
`ifdef ADDER_IDLE_PORT
      // the check after cycle i is of vector i - 1
      if (i >= `ADDER_IDLE_FROM + 2 && i <= `ADDER_IDLE_FROM + `ADDER_IDLE_CYCLES + 1) begin
        n_skipped = n_skipped + 1;
        if (^{c_dut, s_dut} === 1'bx) begin
          n_idle_x = n_idle_x + 1;
          if (n_idle_x <= `ADDER_MAX_REPORTS)
            $display("ADDER_IDLE_X cycle=%0d netlist=%b", i, {c_dut, s_dut});
        end
      end else
`endif
      if (i >= 1)
        check;
    end
`ifdef ADDER_HOLD_NS
    // the clock stopped high, as the paper gates it for an idle adder; every node settles on the last vector
    #(`ADDER_PERIOD / 2.0);
    clk = 1'b1;
    #(`ADDER_PERIOD);
`ifdef ADDER_VCD
    $dumpfile(`ADDER_VCD);
    $dumpvars(0, dut);
`endif
    #(`ADDER_HOLD_NS);
`endif
`ifdef ADDER_IDLE_PORT
    $display("ADDER_IDLE from=%0d cycles=%0d skipped=%0d idle_x=%0d slept=%0d", `ADDER_IDLE_FROM,
             `ADDER_IDLE_CYCLES, n_skipped, n_idle_x, n_slept);
`endif
    $display("ADDER_CHECK vectors=%0d checked=%0d netlist_errors=%0d netlist_x=%0d reference_errors=%0d",
             NVEC, n_checked, n_dut, n_x, n_ref);
    $finish;
  end
endmodule
