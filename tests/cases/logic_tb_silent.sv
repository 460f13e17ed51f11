// Test input: a testbench that ends without printing anything.
module logic_tb_silent;
  initial $finish;
endmodule
