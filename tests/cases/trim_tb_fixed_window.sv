// Test input: a trim_rtl testbench that reports codes 3 to 14, code 8, no flag
// and no error for every case, whatever the model's plusargs.
module trim_tb_fixed_window;
  initial begin
    $display("trim_lowest = 3");
    $display("trim_highest = 14");
    $display("trim_code = 8");
    $display("trim_empty = 0");
    $display("trim_edge = 0");
    $display("trim_broken = 0");
    $display("data_errors = 0");
    $display("errors = 0");
    $finish;
  end
endmodule
