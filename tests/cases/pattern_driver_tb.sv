// ============================================================================
// pattern_driver_tb.sv: pattern driver against behavioural memories
// ============================================================================
// +memory=good     every address its own row
// +memory=alias    a0 drives both low predecoder inputs: 16 addresses, 8 rows
// +memory=stuck    bit 5 of row 9 stuck at 1
`timescale 1ns / 1ps

module pattern_driver_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] dout;
  logic        act, wr;
  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic [9:0]  bits_ok;
  logic [15:0] memory [16];
  string       kind;

  always #5 clk = ~clk;

  holsram16_pattern_driver dut (.*);

  function automatic logic [3:0] row_of(input logic [3:0] address);
    row_of = (kind == "alias") ? {address[3:2], address[0], address[0]} : address;
  endfunction

  function automatic logic [15:0] stored(input logic [3:0] row);
    stored = memory[row];
    if (kind == "stuck" && row == 4'd9) stored[5] = 1'b1;
  endfunction

  // write as the row closes, read 3 ns into the access
  // wr and a_q move in ACT's time step, so they are looked at 1 ps later.
  always @(negedge act) if (wr) memory[row_of(a_q)] = d_q;
  always @(posedge act) begin
    #0.001;
    if (!wr) #3 dout = stored(row_of(a_q));
  end

  initial begin
    if (!$value$plusargs("memory=%s", kind)) kind = "good";
    dout = 16'hxxxx;
    #12 rst_n = 1'b1;
    #700;
    $display("memory = %s bits_ok = %0d", kind, bits_ok);
    $finish;
  end
endmodule
