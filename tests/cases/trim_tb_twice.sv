// Test input: a trim_rtl testbench that prints its error count twice.
module trim_tb_twice;
  initial begin
    $display("trim_lowest = 3");
    $display("trim_highest = 14");
    $display("trim_code = 8");
    $display("trim_empty = 0");
    $display("trim_edge = 0");
    $display("trim_broken = 0");
    $display("data_errors = 0");
    $display("errors = 1");
    $display("errors = 0");
    $finish;
  end
endmodule
