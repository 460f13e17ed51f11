// Test input: the access bench's pattern on the real-number model at code 8,
// printing the clock-to-Q0 times of the rise and the fall in ps.
`timescale 1ns / 1ps

module model_access_tb;
  logic        clk = 1'b0, ce = 1'b0, we = 1'b0;
  logic [3:0]  a = 4'd0, trim = 4'd8;
  logic [15:0] d = 16'h0000, q;
  realtime     edge_time, rise = 0, fall = 0;

  eggbit_model macro (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .TRIM(trim), .Q(q));

  always #20 clk = ~clk;
  always @(posedge clk) edge_time = $realtime;
  always @(posedge q[0]) rise = $realtime - edge_time;
  always @(negedge q[0]) fall = $realtime - edge_time;

  task automatic cycle(input logic write, input int row);
    @(negedge clk);
    ce <= 1'b1;
    we <= write;
    a  <= row[3:0];
    d  <= (row % 2 == 0) ? 16'h5555 : 16'haaaa;
  endtask

  initial begin
    cycle(1'b1, 5);
    cycle(1'b1, 6);
    cycle(1'b0, 5);
    cycle(1'b0, 6);
    cycle(1'b0, 5);
    cycle(1'b0, 6);
    @(negedge clk);
    $display("rise_ps = %0d", $rtoi(rise * 1000.0 + 0.5));
    $display("fall_ps = %0d", $rtoi(fall * 1000.0 + 0.5));
    $display("q = %h", q);
    $finish;
  end
endmodule
