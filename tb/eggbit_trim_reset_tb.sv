// Reset testbench of the trim search: output bits left unknown with every input known.
`timescale 1ns / 1ps

module eggbit_trim_reset_tb;

  logic clk = 1'b0;
  always #20 clk = ~clk;

  logic        rst_n = 1'b0;
  logic        test = 1'b1;
  logic [3:0]  a_in = 4'd5, trim_in = 4'd9;
  logic [15:0] d_in = 16'h5555, q = 16'h0000;
  logic        we_in = 1'b0, ce_in = 1'b1;
  logic [3:0]  a, trim, trim_out;
  logic [15:0] d;
  logic        we, ce, empty, at_edge, broken, done;

  eggbit_trim search (
      .clk, .rst_n, .test, .a_in, .d_in, .we_in, .ce_in, .trim_in, .q,
      .a, .d, .we, .ce, .trim, .trim_out, .empty, .at_edge, .broken, .done
  );

  logic [33:0] outputs;
  logic [33:0] unknown = '0;  // bits seen X or Z at any check
  assign outputs = {a, d, we, ce, trim, trim_out, empty, at_edge, broken, done};

  task automatic sample(input string when);
    int count;
    count = 0;
    for (int b = 0; b < $bits(outputs); b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
        unknown[b] = 1'b1;
        count += 1;
      end
    $display("%0d unknown output bits %s", count, when);
  endtask

  initial begin
    // in reset, first with the search driving the macro pins, then with
    // the functional inputs passed through
    repeat (3) @(negedge clk);
    #1 sample("in reset with test high");
    test <= 1'b0;
    repeat (2) @(negedge clk);
    #1 sample("in reset with test low");

    // released with test low
    rst_n <= 1'b1;
    for (int cycle = 1; cycle <= 3; cycle++) begin
      @(negedge clk);
      #1 sample($sformatf("at falling edge %0d after the release", cycle));
    end

    $display("output_bits = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
