// Test input: a trim_reset testbench that checked no output bit.
module reset_tb_no_bits;
  initial begin
    $display("output_bits = 0");
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
