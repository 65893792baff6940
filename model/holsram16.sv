// ============================================================================
// holsram16.sv: real-number model of the macro
// ============================================================================
`timescale 1ns / 1ps

// PROCESS and TABLE hold strings. They are untyped because Icarus 13 cannot
// pass a parameter declared string on to an instance.
module holsram16 #(
    parameter PROCESS = "tt",
    parameter TABLE   = "model/holsram16_timing.tab"
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output logic        ready,
    input  real         vdd,
    input  real         temp
);

  logic        act;
  logic        wr;
  logic [3:0]  a_q;
  logic [15:0] d_q;

  holsram16_ctrl controller (
      .clk   (clk),
      .rst_n (rst_n),
      .ce    (ce),
      .we    (we),
      .addr  (addr),
      .din   (din),
      .act   (act),
      .wr    (wr),
      .a_q   (a_q),
      .d_q   (d_q),
      .ready (ready)
  );

  // ==========================================================================
  // Input setup and hold at the rising edge
  // ==========================================================================

  realtime captured      = -1.0e9;
  realtime taken         = -1.0e9;
  realtime addr_changed  = -1.0e9;
  realtime din_changed   = -1.0e9;
  realtime we_changed    = -1.0e9;
  realtime ce_changed    = -1.0e9;
  logic    addr_late     = 1'b0;
  logic    din_late      = 1'b0;
  logic    we_late       = 1'b0;
  logic    ce_late       = 1'b0;

  // a change inside (edge - setup, edge + max(hold, 0)]
  // A negative hold still ends the window at the edge: the flip-flops have
  // taken the old value, which a later change must not replace.
  function automatic bit late(input realtime changed, input realtime edge_time);
    return changed > edge_time - core.delay(core.SETUP) && changed <= edge_time + max_hold();
  endfunction

  function automatic real max_hold();
    return core.delay(core.HOLD) > 0.0 ? core.delay(core.HOLD) : 0.0;
  endfunction

  // ce is looked at on every edge that the controller may take, the others
  // on the edges that take an access
  always @(posedge clk)
    if (ready === 1'b1) begin
      taken   = $realtime;
      ce_late = late(ce_changed, taken);
      if (ce === 1'b1) begin
        captured  = $realtime;
        addr_late = late(addr_changed, captured);
        din_late  = late(din_changed, captured);
        we_late   = late(we_changed, captured);
      end
    end

  always @(addr) begin addr_changed = $realtime; if (late(addr_changed, captured)) addr_late = 1'b1; end
  always @(din)  begin din_changed  = $realtime; if (late(din_changed, captured))  din_late  = 1'b1; end
  always @(we)   begin we_changed   = $realtime; if (late(we_changed, captured))   we_late   = 1'b1; end
  always @(ce)   begin ce_changed   = $realtime; if (late(ce_changed, taken))      ce_late   = 1'b1; end

  // A late ce may start the access or not, for the high phase of that
  // cycle; a late we may make it a write. Late address and data last until
  // the next access takes new ones.
  always @(negedge clk) ce_late = 1'b0;

  logic        core_act;
  logic        core_wr;
  logic [3:0]  core_a;
  logic [15:0] core_d;

  assign core_act = ce_late ? 1'bx : act;
  assign core_wr  = (ce_late | we_late) ? 1'bx : wr;
  assign core_a   = addr_late ? 4'bxxxx : a_q;
  assign core_d   = din_late ? 16'hxxxx : d_q;

  holsram16_core #(
      .PROCESS (PROCESS),
      .TABLE   (TABLE)
  ) core (
      .CLK  (clk),
      .ACT  (core_act),
      .WR   (core_wr),
      .A    (core_a),
      .D    (core_d),
      .DOUT (dout),
      .vdd  (vdd),
      .temp (temp)
  );

endmodule
