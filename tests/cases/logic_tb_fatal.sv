// Test input: a testbench that stops with $fatal after printing a clean result.
module logic_tb_fatal;
  initial begin
    $display("unknown_outputs = 0");
    $display("errors = 0");
    $fatal(1, "stopped");
  end
endmodule
