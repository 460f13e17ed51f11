// Test input: a behavioural 16 x 16 memory driven by the macro bench's tester,
// to show which address faults the tester's sequence finds. It is no model of
// Eggbit's timing. Reads are taken at the rising edge, as the macro does; the
// reference window passes codes 4 to 13, below it every bit reads 1 and above
// it every bit reads 0. With ALIAS_A3_TO_A2 defined, the upper predecoder's
// A[3] input is wired to A[2], so rows 0-3 and 8-11 share four words, as do
// 4-7 and 12-15.
`timescale 1ns / 1ps

module tester_memory_top;
  logic clk = 1'b0;
  always #20 clk = ~clk;  // 25 MHz, as in the benches

  logic a0, a1, a2, a3, we, ce, trim0, trim1, trim2, trim3, probe;
  logic d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12, d13, d14, d15;
  logic [15:0] q = 16'h0000;
  logic [15:0] words [16];

  eggbit_tester tester (
      .clk,
      .q0(q[0]), .q1(q[1]), .q2(q[2]), .q3(q[3]), .q4(q[4]), .q5(q[5]), .q6(q[6]), .q7(q[7]),
      .q8(q[8]), .q9(q[9]), .q10(q[10]), .q11(q[11]), .q12(q[12]), .q13(q[13]), .q14(q[14]), .q15(q[15]),
      .a0, .a1, .a2, .a3,
      .d0, .d1, .d2, .d3, .d4, .d5, .d6, .d7, .d8, .d9, .d10, .d11, .d12, .d13, .d14, .d15,
      .we, .ce, .trim0, .trim1, .trim2, .trim3, .probe
  );

  wire [3:0]  code = {trim3, trim2, trim1, trim0};
  wire [15:0] data = {d15, d14, d13, d12, d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0};
`ifdef ALIAS_A3_TO_A2
  wire [3:0] row = {a2, a2, a1, a0};
`else
  wire [3:0] row = {a3, a2, a1, a0};
`endif

  always @(posedge clk)
    if (ce) begin
      if (we) words[row] <= data;
      else if (code < 4) q <= 16'hffff;
      else if (code > 13) q <= 16'h0000;
      else q <= words[row];
    end

  // The macro deck stops its transient at 5 us; the tester has printed its
  // figures by then.
  initial #5000 $finish;
endmodule
