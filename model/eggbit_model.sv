// Real-number model of the Eggbit macro, built on the read's equations.
`timescale 1ns / 1ps

module eggbit_model (
    input  logic        CLK, CE, WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [3:0]  TRIM,
    output logic [15:0] Q
);

  localparam real STEP = 0.0115;     // reference step, fraction of VDD
  localparam real V_FLOOR = 1.0e-6;  // smallest overdrive in the comparator law

  // PARAMETERS
  real vdd;            // V
  real t_wl_ns;        // CLK rise to RWL 50%
  real slew_v_per_ns;  // S = I_read / C_RBL
  real t_sae_ns;       // CLK rise to SAE 50%
  real lift0_v;        // L_0, stored-0 RBL above VDD at SAE
  real liftr_v;        // L_R, REFC lift
  real r0;             // R(0), fraction of VDD
  real t0_ns, tau_ns, v1_v;
  real vos_v;          // comparator offset, every column
  real t_q_ns;         // decision to Q 50%
  real tap_v[16];      // tap error of each code
  real column_vos_v[16];

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "eggbit_model: plusarg +%s= is missing", name);
    return value;
  endfunction

  function automatic real optional(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = 0.0;
    return value;
  endfunction

  initial begin
    vdd           = required("vdd");
    t_wl_ns       = required("t_wl_ns");
    slew_v_per_ns = required("slew_v_per_ns");
    t_sae_ns      = required("t_sae_ns");
    lift0_v       = required("lift0_v");
    liftr_v       = required("liftr_v");
    r0            = required("r0");
    t0_ns         = required("t0_ns");
    tau_ns        = required("tau_ns");
    v1_v          = required("v1_v");
    vos_v         = required("vos_v");
    t_q_ns        = required("t_q_ns");
    for (int k = 0; k < 16; k++) begin
      tap_v[k]        = optional($sformatf("tap%0d_v", k));
      column_vos_v[k] = optional($sformatf("vos%0d_v", k));
    end
  end

  // READ EQUATIONS
  function automatic real swing();
    real dv;
    dv = slew_v_per_ns * (t_sae_ns - t_wl_ns);
    return (dv > 0.0) ? dv : 0.0;
  endfunction

  function automatic real refc(input logic [3:0] code);
    return vdd * (r0 + STEP * code) + liftr_v + tap_v[code];
  endfunction

  function automatic real rbl(input logic bit_value);
    return bit_value ? vdd - swing() : vdd + lift0_v;
  endfunction

  function automatic real t_cmp_ns(input real overdrive);
    real magnitude;
    magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
    if (magnitude < V_FLOOR) magnitude = V_FLOOR;
    return t0_ns + tau_ns * $ln(v1_v / magnitude);
  endfunction

  // ARRAY AND READ
  logic [15:0] memory [16];
  logic        stored, known;
  real         overdrive;

  always @(posedge CLK) begin
    if (CE === 1'b1) begin
      if (WE === 1'b1) begin
        if ($isunknown(A)) $error("eggbit_model: write to an unknown row at %t", $time);
        else memory[A] = D;
      end else begin
        // Icarus 13 gives 1 for $isunknown of any concatenation, so the
        // reduction XOR tests the inputs for X.
        for (int b = 0; b < 16; b++) begin
          stored    = memory[A][b];  // X for an unknown row or an unwritten cell
          known     = (^{WE, stored, TRIM} !== 1'bx);
          overdrive = known ? (refc(TRIM) - rbl(stored)) - (vos_v + column_vos_v[b]) : 0.0;
          Q[b] <= #(t_sae_ns + t_cmp_ns(overdrive) + t_q_ns) (known ? (overdrive > 0.0) : 1'bx);
        end
      end
    end
  end
endmodule
