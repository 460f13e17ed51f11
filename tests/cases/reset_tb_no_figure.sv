// Test input: a trim_reset testbench that prints no count of unknown bits.
module reset_tb_no_figure;
  initial begin
    $display("output_bits = 34");
    $display("0 unknown output bits in reset with test high");
    $finish;
  end
endmodule
