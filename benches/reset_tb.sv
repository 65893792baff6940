// ============================================================================
// reset_tb.sv: controller outputs known after reset, unknown inputs
// ============================================================================
// +inputs=x       inputs X while rst_n is low, and addr, din, we X with ce
//                 low for the first cycles after it rises
// +inputs=random  inputs random while rst_n is low
// After that the inputs are random and known, as any driver gives them.
// Two resets: one from time 0, one in the middle of the random accesses.
`timescale 1ns / 1ps

module reset_tb;
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce, we;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        act, wr, ready;
  logic [3:0]  a_q;
  logic [15:0] d_q;

  string       inputs;
  logic        watching = 1'b0;
  logic [22:0] unknown  = '0;
  int          samples  = 0;
  integer      seed     = 7;

  holsram16_ctrl dut (.*);

  // 100 MHz, high phase first
  initial forever begin
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  end

  task automatic drive(input logic unknown_inputs, input logic quiet);
    if (unknown_inputs) begin
      {ce, we, addr, din} = 'x;
    end else begin
      ce   = quiet ? 1'b0 : 1'($urandom(seed));
      we   = 1'($urandom(seed));
      addr = 4'($urandom(seed));
      din  = 16'($urandom(seed));
    end
    if (quiet && inputs == "x") {we, addr, din} = 'x;
  endtask

  // every output bit, in the middle of each phase and just before each edge
  task automatic sample();
    logic [22:0] outputs;
    outputs = {act, wr, ready, a_q, d_q};
    samples++;
    for (int bit_index = 0; bit_index < 23; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  always @(clk) if (watching) begin
    #2.5 sample();
    #2.4 sample();
  end

  task automatic hold_reset(input int cycles);
    rst_n    = 1'b0;
    watching = 1'b0;
    repeat (cycles) begin
      drive(inputs == "x", 1'b0);
      @(negedge clk);
    end
    #1.0 rst_n = 1'b1;
    watching = 1'b1;
    #0.1 sample();
    repeat (4) begin
      drive(1'b0, 1'b1);
      @(negedge clk);
    end
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", inputs) || !(inputs == "x" || inputs == "random"))
      $fatal(1, "reset_tb: +inputs=x or +inputs=random");

    hold_reset(5);
    repeat (60) begin
      drive(1'b0, 1'b0);
      @(negedge clk);
    end

    // reset again inside the accesses, off the clock edges
    #2.7;
    hold_reset(3);
    repeat (60) begin
      drive(1'b0, 1'b0);
      @(negedge clk);
    end

    $display("reset_tb: inputs %s, %0d samples, unknown {act wr ready a_q d_q} %b",
             inputs, samples, unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
