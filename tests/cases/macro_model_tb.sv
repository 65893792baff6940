// ============================================================================
// macro_model_tb.sv: one case of the macro model a run
// ============================================================================
// Writes 3c5a to word 3 and its complement to word 12, then reads 12 and 3,
// so that every dout bit moves in the last read. Prints the last read's
// word and its access time, from its rising edge to the last dout change.
//
// +vdd= +temp= +high= +low=                         point of the reads
// +write_vdd= +write_temp= +write_high= +write_low= point of the writes
//   (1.62 V, -40 C and 5 ns phases unless given)
// +unwritten                              last read from word 9
// +change=addr|din|we|ce +on=write|read +at=NS
//   in the write of word 3 or the last read, the input changes NS from the
//   rising edge: before it, it reaches the value of the access there;
//   after it, it leaves
`timescale 1ns / 1ps

module macro_model_tb;
  parameter PROCESS = "tt";

  localparam logic [15:0] WORD = 16'h3c5a;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce    = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  addr  = 4'd0;
  logic [15:0] din   = 16'h0000;
  logic [15:0] dout;
  logic        ready;
  real         vdd   = 1.62;
  real         temp  = -40.0;
  real         high  = 5.0;
  real         low   = 5.0;

  real         read_vdd, read_temp, read_high, read_low;
  real         write_vdd, write_temp, write_high, write_low;
  real         at;
  string       change, on;
  realtime     captured, changed;

  holsram16 #(
      .PROCESS (PROCESS),
      .TABLE   ("tests/cases/macro_model_known.tab")
  ) dut (.*);

  // high phase first
  initial forever begin
    #(low) clk = 1'b1;
    #(high) clk = 1'b0;
  end

  always @(posedge clk) if (ready === 1'b1 && ce === 1'b1) captured = $realtime;
  always @(dout) changed = $realtime;

  // operating point, changed while idle
  // The new phases start with the next cycle; the idle cycles before the
  // access let a short low phase pass before the access's own.
  task automatic move_to(input real supply, input real celsius, input real high_ns,
                         input real low_ns);
    ce = 1'b0;
    repeat (4) @(negedge clk);
    vdd  = supply;
    temp = celsius;
    high = high_ns;
    low  = low_ns;
    repeat (4) @(negedge clk);
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] word,
                        input string phase);
    logic moved;

    moved = (change != "") && (on == phase);
    @(negedge clk);
    while (ready !== 1'b1) @(negedge clk);
    ce   = 1'b1;
    we   = write;
    addr = address;
    din  = word;
    if (moved && at < 0.0) begin
      set_input(1'b1, write, address, word);
      #(low + at);
      set_input(1'b0, write, address, word);
    end
    @(posedge clk);
    if (moved && at >= 0.0) begin
      #(at);
      set_input(1'b1, write, address, word);
    end
    @(negedge clk);
    ce = 1'b0;
  endtask

  // the changing input away from (1) or at (0) the access's value
  // Icarus 13 compiles a case statement on a string wrongly, so if-else.
  task automatic set_input(input logic away, input logic write, input logic [3:0] address,
                           input logic [15:0] word);
    if (change == "addr") addr = away ? ~address : address;
    else if (change == "din") din = away ? ~word : word;
    else if (change == "we") we = away ? ~write : write;
    else if (change == "ce") ce = ~away;
    else $fatal(1, "unknown input '%s'", change);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", read_vdd)) read_vdd = 1.62;
    if (!$value$plusargs("temp=%f", read_temp)) read_temp = -40.0;
    if (!$value$plusargs("high=%f", read_high)) read_high = 5.0;
    if (!$value$plusargs("low=%f", read_low)) read_low = 5.0;
    if (!$value$plusargs("write_vdd=%f", write_vdd)) write_vdd = 1.62;
    if (!$value$plusargs("write_temp=%f", write_temp)) write_temp = -40.0;
    if (!$value$plusargs("write_high=%f", write_high)) write_high = 5.0;
    if (!$value$plusargs("write_low=%f", write_low)) write_low = 5.0;
    if (!$value$plusargs("change=%s", change)) change = "";
    if (!$value$plusargs("on=%s", on)) on = "";
    if (!$value$plusargs("at=%f", at)) at = 0.0;

    #12 rst_n = 1'b1;
    move_to(write_vdd, write_temp, write_high, write_low);
    access(1'b1, 4'd3, WORD, "write");
    access(1'b1, 4'd12, ~WORD, "");
    move_to(read_vdd, read_temp, 5.0, 5.0);
    access(1'b0, 4'd12, 16'h0000, "");
    move_to(read_vdd, read_temp, read_high, read_low);
    access(1'b0, $test$plusargs("unwritten") ? 4'd9 : 4'd3, 16'h0000, "read");
    #20;
    $display("dout = %h", dout);
    $display("access_ns = %.4f", changed - captured);
    $finish;
  end
endmodule
