// Self-checking testbench of the trim search driving the real-number model of the macro.
`timescale 1ns / 1ps

module eggbit_trim_tb;

  localparam logic [3:0] CENTRE = 4'd9;  // design-centre code
  localparam int DONE_LIMIT = 40;        // falling edges allowed for a search (done rises on the 36th)
  localparam int RESET_AFTER = 20;       // falling edges into the search before the reset

  logic clk = 1'b0;
  always #20 clk = ~clk;

  logic        rst_n, test;
  logic [3:0]  a_in, trim_in;
  logic [15:0] d_in;
  logic        we_in, ce_in;
  logic [3:0]  a, trim, trim_out;
  logic [15:0] d, q;
  logic        we, ce, empty, at_edge, broken, done;

  eggbit_trim #(.CENTRE(CENTRE)) search (
      .clk, .rst_n, .test, .a_in, .d_in, .we_in, .ce_in, .trim_in, .q,
      .a, .d, .we, .ce, .trim, .trim_out, .empty, .at_edge, .broken, .done
  );

  eggbit_model macro (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .TRIM(trim), .Q(q));

  // CHECKS
  int errors = 0;

  task automatic check(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    if (seen !== wanted) begin
      errors += 1;
      $display("check failed: %s is %0h, expected %0h", what, seen, wanted);
    end
  endtask

  task automatic check_reset_outputs;
    check("trim_out in reset", trim_out, CENTRE);
    check("empty in reset", empty, 1'b0);
    check("at_edge in reset", at_edge, 1'b0);
    check("broken in reset", broken, 1'b0);
    check("done in reset", done, 1'b0);
    check("ce in reset", ce, 1'b1);
    check("we in reset", we, 1'b0);
    check("a in reset", a, 4'd0);
    check("d in reset", d, 16'h0000);
    check("trim in reset", trim, 4'd0);
  endtask

  // An empty search leaves the lowest and highest codes meaningless, so a
  // case may leave their plusargs out.
  int expect_lowest = -1, expect_highest = -1;
  int expect_code, expect_empty, expect_edge, expect_broken;

  function automatic int required(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "eggbit_trim_tb: plusarg +%s= is missing", name);
    return value;
  endfunction

  task automatic check_result(input string name, input int seen, input int wanted);
    if (wanted >= 0 && seen != wanted) begin
      errors += 1;
      $display("check failed: %s is %0d, expected %0d", name, seen, wanted);
    end
  endtask

  // MACRO CYCLES
  // A read issued at one falling edge is checked at the next, after the
  // model has read at the rising edge between them.
  int          data_errors = 0;
  int          reads = 0;
  logic        pending = 1'b0;
  logic [15:0] wanted_q;

  function automatic logic [15:0] checkerboard(input int row);
    return (row % 2 == 0) ? 16'h5555 : 16'haaaa;
  endfunction

  task automatic cycle(input logic enable, input logic write, input int row, input logic [15:0] data);
    @(negedge clk);
    if (pending) begin
      reads += 1;
      for (int b = 0; b < 16; b++)
        if (q[b] !== wanted_q[b]) data_errors += 1;
      if (q !== wanted_q) $display("read error: gave %h, expected %h", q, wanted_q);
    end
    ce_in    <= enable;
    we_in    <= write;
    a_in     <= row[3:0];
    d_in     <= write ? data : 16'h0000;
    pending   = enable && !write;
    wanted_q  = data;
  endtask

  // SEARCH
  task automatic run_search;
    int edges;
    @(negedge clk);
    test <= 1'b1;
    edges = 0;
    do begin
      @(negedge clk);
      edges += 1;
    end while (done !== 1'b1 && edges < DONE_LIMIT);
    if (done !== 1'b1) begin
      errors += 1;
      $display("check failed: done did not rise within %0d cycles", DONE_LIMIT);
    end
    #1;
    check("trim in the finished state", trim, trim_out);
    if (^{trim_out, empty, at_edge, broken, a, d, we, ce, trim} === 1'bx) begin
      errors += 1;
      $display("check failed: an output is unknown after the search");
    end
  endtask

  task automatic reset_mid_search;
    @(negedge clk);
    test <= 1'b1;
    repeat (RESET_AFTER) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_outputs;
    repeat (2) @(negedge clk);
    check_reset_outputs;
    test <= 1'b0;
    @(negedge clk);
    rst_n <= 1'b1;
    repeat (2) @(negedge clk);
    #1;
    check("a with test low", a, a_in);
    check("trim with test low", trim, trim_in);
    check("done after the reset", done, 1'b0);
  endtask

  task automatic program_and_check;
    trim_in <= trim_out;
    test    <= 1'b0;
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b1, row, checkerboard(row));
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b0, row, checkerboard(row));
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b1, row, ~checkerboard(row));
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b0, row, ~checkerboard(row));
    cycle(1'b0, 1'b0, 0, 16'h0000);
    check("trim programmed", trim, trim_out);
    if (reads != 32) begin
      errors += 1;
      $display("check failed: %0d reads checked, expected 32", reads);
    end
    if (data_errors != 0) begin
      errors += 1;
      $display("check failed: %0d wrong bits at code %0d", data_errors, trim_out);
    end
  endtask

  // CASE
  string steps;

  initial begin
    rst_n   = 1'b0;
    test    = 1'b0;
    ce_in   = 1'b0;
    we_in   = 1'b0;
    a_in    = 4'd0;
    d_in    = 16'h0000;
    trim_in = CENTRE;
    if (!$value$plusargs("sequence=%s", steps))
      $fatal(1, "eggbit_trim_tb: plusarg +sequence= is missing");
    if (steps != "search" && steps != "reset" && steps != "program")
      $fatal(1, "eggbit_trim_tb: unknown sequence '%s'", steps);
    void'($value$plusargs("expect_lowest=%d", expect_lowest));
    void'($value$plusargs("expect_highest=%d", expect_highest));
    expect_code   = required("expect_code");
    expect_empty  = required("expect_empty");
    expect_edge   = required("expect_edge");
    expect_broken = required("expect_broken");

    repeat (2) @(negedge clk);
    rst_n <= 1'b1;
    if (steps == "reset") reset_mid_search;
    run_search;
    if (steps == "program") program_and_check;

    check_result("lowest code", search.lowest, expect_lowest);
    check_result("highest code", search.highest, expect_highest);
    check_result("trim_out", trim_out, expect_code);
    check_result("empty", empty, expect_empty);
    check_result("at_edge", at_edge, expect_edge);
    check_result("broken", broken, expect_broken);

    $display("trim_lowest = %0d", search.lowest);
    $display("trim_highest = %0d", search.highest);
    $display("trim_code = %0d", trim_out);
    $display("trim_empty = %0d", empty);
    $display("trim_edge = %0d", at_edge);
    $display("trim_broken = %0d", broken);
    $display("data_errors = %0d", data_errors);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
