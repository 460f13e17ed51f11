// Test input: a testbench that does not compile.
module logic_tb_syntax;
  initial $display("errors = 0")
endmodule
