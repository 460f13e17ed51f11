// Macro tester for ngspice co-simulation; defines pick the bench's sequence and the one-column slice.
`timescale 1ns / 1ps

module eggbit_tester (
    input  logic clk,
    input  logic q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15,
    output logic a0, a1, a2, a3,
    output logic d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12, d13, d14, d15,
    output logic we,
    output logic ce,
    output logic trim0, trim1, trim2, trim3,
    output logic probe  // high over the cycles that the deck measures
);

  localparam logic [3:0] CENTRE = 4'd9;  // design-centre code

  // Scalar ports keep the bridge order in the deck unambiguous.
  logic [15:0] q;
  logic [3:0]  a_bus, trim_bus;
  logic [15:0] d_bus;
`ifdef SLICE_BENCH
  assign q = {16{q0}};  // one column stands for every bit
`else
  assign q = {q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4, q3, q2, q1, q0};
`endif
  assign {a3, a2, a1, a0} = a_bus;
  assign {d15, d14, d13, d12, d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0} = d_bus;
  assign {trim3, trim2, trim1, trim0} = trim_bus;

  logic        rst_n, test;
  logic [3:0]  a_in, trim_in, trim_out;
  logic [15:0] d_in;
  logic        we_in, ce_in, empty, at_edge, broken, done;

  eggbit_trim #(.CENTRE(CENTRE)) search (
      .clk, .rst_n, .test, .a_in, .d_in, .we_in, .ce_in, .trim_in, .q,
      .a(a_bus), .d(d_bus), .we, .ce, .trim(trim_bus),
      .trim_out, .empty, .at_edge, .broken, .done
  );

  // CHECKING
  // A read issued at one falling edge is checked at the next, after the macro
  // has read at the rising edge between them.
  int          errors = 0;
  int          reads = 0;
  logic        pending = 1'b0;
  logic [15:0] expected;

  function automatic logic [15:0] checkerboard(input int row);
    return (row % 2 == 0) ? 16'h5555 : 16'haaaa;
  endfunction

  task automatic cycle(input logic enable, input logic write, input int row, input logic [15:0] data);
    @(negedge clk);
    if (pending) begin
      reads  += 1;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (q[bit_index] !== expected[bit_index]) errors += 1;
      if (q !== expected) $display("read error: row %0d gave %h, expected %h", a_in, q, expected);
    end
    ce_in   <= enable;
    we_in   <= write;
    a_in    <= row[3:0];
    d_in    <= write ? data : 16'h0000;
    pending  = enable && !write;
    expected = data;
  endtask

  // SEQUENCES
  task automatic search_and_program;
    repeat (2) @(negedge clk);
    rst_n <= 1'b1;
    @(negedge clk);
    test <= 1'b1;
    do @(negedge clk); while (!done);
    trim_in <= trim_out;
    test    <= 1'b0;
  endtask

  task automatic report_search;
    $display("trim_code = %0d", trim_out);
    $display("trim_lowest = %0d", search.lowest);
    $display("trim_highest = %0d", search.highest);
    $display("trim_empty = %0d", empty);
    $display("trim_edge = %0d", at_edge);
    $display("trim_broken = %0d", broken);
  endtask

  initial begin
    rst_n   = 1'b0;
    test    = 1'b0;
    ce_in   = 1'b0;
    we_in   = 1'b0;
    a_in    = 4'd0;
    d_in    = 16'h0000;
    trim_in = CENTRE;
    probe   = 1'b0;

`ifdef SLICE_BENCH
    // the margin bench ends its search run here
    search_and_program;
    report_search;
`elsif TRIM_BENCH
    // rows 0 and 15 still hold the search's zeros and ones
    search_and_program;
    cycle(1'b1, 1'b1, 1, 16'h0000);
    probe <= 1'b1;
    cycle(1'b1, 1'b0, 0, 16'h0000);
    cycle(1'b1, 1'b0, 15, 16'hffff);
    trim_in <= CENTRE;
    cycle(1'b1, 1'b1, 1, 16'h0000);
    cycle(1'b1, 1'b0, 0, 16'h0000);
    cycle(1'b1, 1'b0, 15, 16'hffff);
    cycle(1'b1, 1'b1, 1, 16'h0000);
    probe <= 1'b0;
    report_search;
    $display("errors = %0d", errors);
`elsif POWER_BENCH
    // fixed code, no search; alternating writes and reads of a checkerboard
    repeat (2) @(negedge clk);
    rst_n <= 1'b1;
    cycle(1'b1, 1'b1, 0, checkerboard(0));
    probe <= 1'b1;
    for (int row = 0; row < 16; row++) begin
      cycle(1'b1, 1'b1, row, checkerboard(row));
      cycle(1'b1, 1'b0, row, checkerboard(row));
    end
    cycle(1'b1, 1'b1, 0, checkerboard(0));
    probe <= 1'b0;
    $display("reads = %0d", reads);
    $display("errors = %0d", errors);
`elsif ACCESS_BENCH
    // fixed code; bit 0 reads 0 from row 5 and 1 from row 6
    repeat (2) @(negedge clk);
    rst_n <= 1'b1;
    cycle(1'b1, 1'b1, 5, checkerboard(5));
    cycle(1'b1, 1'b1, 6, checkerboard(6));
    probe <= 1'b1;
    cycle(1'b1, 1'b0, 5, checkerboard(5));
    cycle(1'b1, 1'b0, 6, checkerboard(6));
    cycle(1'b1, 1'b0, 5, checkerboard(5));
    cycle(1'b1, 1'b0, 6, checkerboard(6));
    cycle(1'b1, 1'b1, 0, checkerboard(0));
    probe <= 1'b0;
    $display("reads = %0d", reads);
    $display("errors = %0d", errors);
`else
    search_and_program;

    // checkerboard; each word is read back in the inverse pass
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b1, row, checkerboard(row));

    // standby and wake-up; the first cycle after CE rises is a write
    repeat (2) cycle(1'b0, 1'b0, 0, 16'h0000);
    cycle(1'b1, 1'b1, 0, checkerboard(0));

    // inverse, row by row: old word, new word, new word again
    for (int row = 0; row < 16; row++) begin
      cycle(1'b1, 1'b0, row, checkerboard(row));
      cycle(1'b1, 1'b1, row, ~checkerboard(row));
      cycle(1'b1, 1'b0, row, ~checkerboard(row));
    end
    cycle(1'b1, 1'b1, 0, ~checkerboard(0));

    $display("tester_end_ns = %0d", $time);
    $display("reads = %0d", reads);
    report_search;
    $display("errors = %0d", errors);
`endif
  end
endmodule
