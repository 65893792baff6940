// ============================================================================
// holsram16_ctrl.sv: access controller, four clock phases per access
// ============================================================================
`timescale 1ns / 1ps

module holsram16_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        pre_b,
    output logic        wlen,
    output logic        sae,
    output logic        wden,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        ready
);

  logic [1:0] phase;
  logic       we_q;
  logic       start;
  logic       capture_clk;
  logic       enable_clk;
  logic [1:0] phase_next;

  assign start      = ready & ce;
  assign phase_next = (phase == 2'd0) ? {1'b0, start} : phase + 2'd1;

  // capture clock gate
  // The latch inside holds ready & ce while clk is low, so the gated clock
  // pulses only on the edge that starts an access. The 4x cell drives the
  // 21 capture flip-flops.
  sky130_fd_sc_hd__dlclkp_4 capture_gate (
      .CLK  (clk),
      .GATE (start),
      .GCLK (capture_clk)
  );

  // enable clock, never gated
  // wlen and wden are launched through a clock gate too, so that they leave
  // behind address and data at every corner rather than 0.6 ns ahead of
  // them at ss, 1.62 V, -40 C.
  sky130_fd_sc_hd__dlclkp_1 enable_gate (
      .CLK  (clk),
      .GATE (1'b1),
      .GCLK (enable_clk)
  );

  // address, data and direction
  always_ff @(posedge capture_clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q  <= 4'd0;
      d_q  <= 16'd0;
      we_q <= 1'b0;
    end else begin
      a_q  <= addr;
      d_q  <= din;
      we_q <= we;
    end
  end

  // phase counter and controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 2'd0;
      ready <= 1'b1;
      pre_b <= 1'b0;
      sae   <= 1'b0;
    end else begin
      phase <= phase_next;
      ready <= (phase_next == 2'd0);
      pre_b <= (phase_next != 2'd0);
      // read only: E1 to E3, falling with pre_b
      sae   <= ((phase == 2'd1) & ~we_q) | ((phase == 2'd2) & sae);
    end
  end

  // wordline and write enables
  always_ff @(posedge enable_clk or negedge rst_n) begin
    if (!rst_n) begin
      wlen <= 1'b0;
      wden <= 1'b0;
    end else begin
      // read: E0 to E1; write: E0 to E2
      wlen <= start | ((phase == 2'd1) & we_q);
      wden <= (start & we) | ((phase == 2'd1) & we_q);
    end
  end

endmodule
