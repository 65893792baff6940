// ============================================================================
// holsram16_ctrl.sv: access controller, one rising edge per access
// ============================================================================
`timescale 1ns / 1ps

module holsram16_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        act,
    output logic        wr,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        ready
);

  logic       take;
  logic       act_p;
  logic       act_n;
  logic       act_p_next;
  logic [3:0] a_next;
  logic       act_same;
  logic       reset;

  // ready rises on the first rising edge after reset, and the enable takes
  // ce only from then on, so an edge that comes just after the release
  // (inside the flip-flops' recovery time) starts nothing.
  assign take = ce & ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else ready <= 1'b1;

  // address and the dummy path's rising flip-flop
  // act_p is the same kit flip-flop as each address bit, with the same
  // enable multiplexer in front of it, so that ACT leaves the controller no
  // earlier than the slowest address bit at every corner; the core's dummy
  // decode path times the wordline from it. Both are placed as kit cells
  // here and kept from resizing by the flow (flow/dont_touch.tcl).
  assign a_next     = take ? addr : a_q;
  assign act_p_next = take ? ~act_p : act_p;

  for (genvar index = 0; index < 4; index++) begin : address
    sky130_fd_sc_hd__dfrtp_1 flop (
        .CLK     (clk),
        .D       (a_next[index]),
        .RESET_B (rst_n),
        .Q       (a_q[index])
    );
  end

  sky130_fd_sc_hd__dfrtp_1 act_rise (
      .CLK     (clk),
      .D       (act_p_next),
      .RESET_B (rst_n),
      .Q       (act_p)
  );

  // data and direction
  // wr is 0 in a cycle without an access, so the core never sees a write
  // direction left over from the last access.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d_q <= 16'd0;
      wr  <= 1'b0;
    end else begin
      if (take) d_q <= din;
      wr <= take & we;
    end

  // dummy path's falling flip-flop
  // act_n follows act_p half a cycle later, so ACT is high from the rising
  // edge's clock-to-output to the falling edge's, in an access cycle only.
  // One input of the XOR moves at a time, so ACT has no glitch in use.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) act_n <= 1'b0;
    else act_n <= act_p;

  // ACT = act_p ^ act_n, held low by rst_n
  // After an odd number of accesses both flip-flops hold 1, and a reset
  // clears them through two different cells, so the XOR alone would pulse
  // for the difference of their reset delays. An XNOR into a NOR whose
  // other input is the inverted reset costs 0.16 ns at ss on ACT, where an
  // XOR into an AND cost 0.35 ns; they are placed as kit cells so that
  // synthesis keeps that form.
  sky130_fd_sc_hd__xnor2_1 act_compare (
      .A (act_p),
      .B (act_n),
      .Y (act_same)
  );

  sky130_fd_sc_hd__inv_1 reset_invert (
      .A (rst_n),
      .Y (reset)
  );

  sky130_fd_sc_hd__nor2_1 act_gate (
      .A (act_same),
      .B (reset),
      .Y (act)
  );

endmodule
