// Trim search for the Eggbit reference, run by the tester in test mode.
`timescale 1ns / 1ps

module eggbit_trim #(
    parameter logic [3:0] CENTRE = 4'd9  // design-centre code, kept when no code passes
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [3:0]  a_in,
    input  logic [15:0] d_in,
    input  logic        we_in,
    input  logic        ce_in,
    input  logic [3:0]  trim_in,
    input  logic [15:0] q,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        we,
    output logic        ce,
    output logic [3:0]  trim,
    output logic [3:0]  trim_out,
    output logic        empty,
    output logic        at_edge,  // "edge" is a reserved word
    output logic        broken,
    output logic        done
);

  typedef enum logic [2:0] {IDLE, WRITE_ZEROS, WRITE_ONES, READ_ZEROS, READ_ONES, FINISHED} state_t;

  state_t      state;
  logic        test_seen;
  logic [3:0]  code;
  logic        zeros_ok;
  logic        found;
  logic [3:0]  lowest;
  logic [3:0]  highest;
  logic [4:0]  passes;
  logic        code_passes;
  logic [4:0]  span;

  assign code_passes = zeros_ok && (q == 16'hffff);
  assign span        = {1'b0, highest} - {1'b0, lowest} + 5'd1;

  // SEQUENCE
  // Each state issues one macro cycle at the falling edge that enters it. The
  // macro reads at the next rising edge, so the edge that leaves a READ state
  // sees that read's Q.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      test_seen <= 1'b0;
      code      <= 4'd0;
      zeros_ok  <= 1'b0;
      found     <= 1'b0;
      lowest    <= 4'd0;
      highest   <= 4'd0;
      passes    <= 5'd0;
      trim_out  <= CENTRE;
      empty     <= 1'b0;
      at_edge   <= 1'b0;
      broken    <= 1'b0;
      done      <= 1'b0;
    end else begin
      test_seen <= test;
      case (state)
        IDLE: begin
          code <= 4'd0;
          if (test && !test_seen) begin
            state    <= WRITE_ZEROS;
            found    <= 1'b0;
            passes   <= 5'd0;
            done     <= 1'b0;
          end
        end
        WRITE_ZEROS: state <= WRITE_ONES;
        WRITE_ONES:  state <= READ_ZEROS;
        READ_ZEROS: begin
          zeros_ok <= (q == 16'h0000);
          state    <= READ_ONES;
        end
        READ_ONES: begin
          if (code_passes) begin
            found   <= 1'b1;
            passes  <= passes + 5'd1;
            highest <= code;
            if (!found) lowest <= code;
          end
          code <= code + 4'd1;
          if (code == 4'd15) state <= FINISHED;
          else state <= READ_ZEROS;
        end
        FINISHED: begin
          done  <= 1'b1;
          empty <= !found;
          at_edge <= found && (lowest == 4'd0 || highest == 4'd15);
          broken <= found && (passes != span);
          trim_out <= found ? 4'((5'(lowest) + 5'(highest)) >> 1) : CENTRE;
          if (!test) state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // MACRO INPUTS
  always_comb begin
    if (!test) begin
      a = a_in; d = d_in; we = we_in; ce = ce_in; trim = trim_in;
    end else begin
      ce   = 1'b1;
      we   = (state == WRITE_ZEROS) || (state == WRITE_ONES);
      a    = (state == WRITE_ONES || state == READ_ONES) ? 4'd15 : 4'd0;
      d    = (state == WRITE_ONES) ? 16'hffff : 16'h0000;
      trim = (state == FINISHED) ? trim_out : code;
    end
  end
endmodule
