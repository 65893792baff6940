// ============================================================================
// model_tb.sv: the model bench's sequence on the macro model
// ============================================================================
// +vdd= and +temp= set the point, +holsram16_table= the table read.
`timescale 1ns / 1ps

module holsram16_model_tb;
  parameter PROCESS = "tt";

  // sequence of macro.sp: rst_n released at 8.75 ns, the edge at 10 ns
  // sets ready, E0 at 20 ns + 10 ns k, inputs move at E0 + 5.5 ns
  localparam logic [15:0] WORD       = 16'hc3a5;
  localparam realtime     FIRST_E0   = 20.0;
  localparam realtime     ACCESS     = 10.0;
  localparam realtime     SAMPLE     = 9.4;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce    = 1'b1;
  logic        we    = 1'b1;
  logic [3:0]  addr  = 4'hf;
  logic [15:0] din   = WORD;
  logic [15:0] dout;
  logic        ready;
  real         vdd;
  real         temp;

  realtime     changed;
  realtime     access_ns [2];
  int          read_errors;

  holsram16 #(.PROCESS(PROCESS)) dut (.*);

  // 100 MHz, high phase first, rising at 0
  initial forever begin
    clk = 1'b1;
    #5.0;
    clk = 1'b0;
    #5.0;
  end

  always @(dout) changed = $realtime;

  // inputs
  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp))
      $fatal(1, "model_tb: +vdd= and +temp= are needed");
    #8.8  rst_n = 1'b1;
    #16.75 addr = 4'h0;  din = ~WORD;
    #10.0 addr = 4'hf;   din = WORD;   we = 1'b0;
    #10.0 addr = 4'h0;   din = ~WORD;
  end

  // reads of accesses 2 and 3: the last dout change after E0, and the word
  initial begin
    logic [15:0] expected;
    read_errors = 0;
    for (int read = 0; read < 2; read++) begin
      realtime start;
      start = FIRST_E0 + (2 + read) * ACCESS;
      expected = read == 0 ? WORD : ~WORD;
      #(start - $realtime);
      changed = -1.0;
      #(SAMPLE);
      if (changed < start)
        $fatal(1, "model_tb: dout did not change in the read at %0.3f ns", start);
      access_ns[read] = changed - start;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (dout[bit_index] !== expected[bit_index]) read_errors++;
    end
    $display("model_access_ns_0 = %.4f", access_ns[0]);
    $display("model_access_ns_1 = %.4f", access_ns[1]);
    $display("model_read_errors = %0d", read_errors);
    $finish;
  end

endmodule
