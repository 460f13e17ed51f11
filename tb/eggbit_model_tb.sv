// Access testbench of the real-number model on the access bench's pattern at code 9.
`timescale 1ns / 1ps

module eggbit_model_tb;

  localparam int RISE_EDGE = 4;  // read of row 6, Q0 rises
  localparam int FALL_EDGE = 5;  // read of row 5, Q0 falls

  logic        CLK = 1'b0, CE = 1'b0, WE = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [3:0]  TRIM = 4'd9;
  logic [15:0] Q;

  eggbit_model dut (.CLK, .CE, .WE, .A, .D, .TRIM, .Q);

  // 25 MHz with the first rising edge at 20 ns, as in the SPICE decks
  always #20 CLK = ~CLK;

  function automatic logic [15:0] checkerboard(input int row);
    return (row % 2 == 0) ? 16'h5555 : 16'haaaa;
  endfunction

  // EDGES AND Q0
  int       edges = 0;
  realtime  clock_at[1:8];
  realtime  rise_at = -1.0, fall_at = -1.0;

  always @(posedge CLK) begin
    edges += 1;
    clock_at[edges] = $realtime;
  end

  always @(Q[0]) begin
    if (edges == RISE_EDGE && Q[0] === 1'b1 && rise_at < 0) rise_at = $realtime;
    if (edges == FALL_EDGE && Q[0] === 1'b0 && fall_at < 0) fall_at = $realtime;
  end

  // SEQUENCE
  // Inputs change at falling edges, and a read is checked at the falling
  // edge after its rising edge.
  int errors = 0;

  task automatic cycle(input logic write, input int row);
    CE = 1'b1;
    WE = write;
    A  = row[3:0];
    D  = write ? checkerboard(row) : 16'h0000;
    @(negedge CLK);
    if (!write && Q !== checkerboard(row)) begin
      errors += 1;
      $display("read error: row %0d gave %h, expected %h", row, Q, checkerboard(row));
    end
  endtask

  initial begin
    cycle(1'b1, 5);
    cycle(1'b1, 6);
    cycle(1'b0, 5);
    cycle(1'b0, 6);
    cycle(1'b0, 5);
    cycle(1'b0, 6);
    cycle(1'b1, 0);
    if (rise_at < 0 || fall_at < 0)
      $display("model rise=%s fall=%s errors=%0d", rise_at < 0 ? "none" : "seen", fall_at < 0 ? "none" : "seen", errors);
    else
      $display("model rise=%.4f fall=%.4f errors=%0d", rise_at - clock_at[RISE_EDGE], fall_at - clock_at[FALL_EDGE], errors);
    $finish;
  end
endmodule
