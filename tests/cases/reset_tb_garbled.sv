// Test input: a trim_reset testbench whose count is not a number.
module reset_tb_garbled;
  initial begin
    $display("output_bits = 34");
    $display("unknown_outputs = x");
    $finish;
  end
endmodule
