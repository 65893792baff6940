// ============================================================================
// holsram16_pattern_driver.sv: d_cosim pattern source and read checker
// ============================================================================
`timescale 1ns / 1ps

module holsram16_pattern_driver (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] dout,
    output logic        act,
    output logic        wr,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic [9:0]  bits_ok
);

  localparam int ACCESSES = 64;

  logic        ce;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        ready;

  logic [6:0]  index;
  logic [15:0] expected;
  logic        checking;
  logic [15:0] checked;
  logic [9:0]  correct;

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

  // checkerboard word of a row
  function automatic logic [15:0] checkerboard(input logic [3:0] row);
    checkerboard = row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  function automatic logic [4:0] matching(input logic [15:0] read, input logic [15:0] wanted);
    matching = 5'd0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (read[bit_index] === wanted[bit_index]) matching = matching + 5'd1;
  endfunction

  // March over the checkerboard, 64 accesses:
  //   0 to 15    write the checkerboard, ascending
  //   16 to 47   read the checkerboard and write its inverse, address by
  //              address, ascending
  //   48 to 63   read the inverse, ascending
  // Two addresses that open one row leave the row with the inverse written
  // through the first of them before the second is read, so an aliasing
  // decoder fails a read even where both words of the checkerboard agree.
  // Consecutive reads hold opposite data, and each read is followed by a
  // write of its complement, which dout must not follow.
  function automatic logic [3:0] address_of(input logic [6:0] step);
    if (step < 7'd16 || step >= 7'd48) address_of = step[3:0];
    else address_of = 4'((step - 7'd16) >> 1);
  endfunction

  function automatic logic writes(input logic [6:0] step);
    writes = (step < 7'd16) || (step < 7'd48 && step[0]);
  endfunction

  function automatic logic [15:0] data_of(input logic [6:0] step);
    data_of = (step < 7'd16) ? checkerboard(address_of(step)) : ~checkerboard(address_of(step));
  endfunction

  // Stimulus moves on the falling clock edge, half a cycle before the
  // rising edge that takes it: one access a cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index    <= '0;
      ce       <= 1'b0;
      we       <= 1'b0;
      addr     <= '0;
      din      <= '0;
      expected <= '0;
    end else if (ready) begin
      if (index < ACCESSES) begin
        ce       <= 1'b1;
        we       <= writes(index);
        addr     <= address_of(index);
        din      <= data_of(index);
        expected <= (index < 7'd48) ? checkerboard(address_of(index)) : ~checkerboard(address_of(index));
        index    <= index + 7'd1;
      end else begin
        ce <= 1'b0;
        we <= 1'b0;
      end
    end
  end

  // A read is checked at the next rising edge, a whole cycle after the one
  // that started it. The dout latches hold its word until the next read's
  // sense enable, which comes well after that edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checking <= 1'b0;
      checked  <= '0;
      correct  <= '0;
    end else begin
      if (checking) correct <= correct + 10'(matching(dout, checked));
      checking <= ready & ce & ~we;
      checked  <= expected;
    end
  end

  assign bits_ok = correct;

endmodule
