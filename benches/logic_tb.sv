// ============================================================================
// logic_tb.sv: self-checking bench of the macro model and controller
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;
  localparam real PERIOD = 10.0;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        ce    = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  addr  = 4'd0;
  logic [15:0] din   = 16'h0000;
  logic [15:0] dout;
  logic        ready;
  real         vdd   = 1.8;
  real         temp  = 27.0;
  integer      seed  = 16;

  holsram16 #(.PROCESS("tt")) dut (.*);

  // high phase first
  initial forever begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  // ==========================================================================
  // Scoreboard
  // ==========================================================================

  logic [15:0] expected [16];
  int          checks   = 0;
  int          failures = 0;

  // the access whose result is checked at the next step
  logic        pending_read  = 1'b0;
  logic [3:0]  pending_addr;
  logic [15:0] pending_word;
  logic [15:0] held_dout;
  int          dout_events   = 0;

  always @(dout) dout_events++;

  initial foreach (expected[word]) expected[word] = 16'hxxxx;

  task automatic check(input string what, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("logic_tb: FAIL at %.2f ns: %s: %h, expected %h", $realtime, what, got, want);
    end
  endtask

  // A read must leave its word on dout; anything else must leave dout as it
  // was, without even a glitch.
  task automatic check_previous();
    if (pending_read) check($sformatf("read of word %0d", pending_addr), dout, pending_word);
    else begin
      check("dout held", dout, held_dout);
      check("dout events", 16'(dout_events), 16'd0);
    end
    pending_read = 1'b0;
    held_dout    = dout;
    dout_events  = 0;
  endtask

  // ==========================================================================
  // Stimulus: inputs move on the falling edge before the rising one
  // ==========================================================================

  task automatic wait_ready();
    int cycles = 0;
    @(negedge clk);
    while (ready !== 1'b1) begin
      @(negedge clk);
      cycles++;
      if (cycles > 8) begin
        failures++;
        $display("logic_tb: FAIL at %.2f ns: ready stays low", $realtime);
        report();
      end
    end
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] word);
    wait_ready();
    check_previous();
    ce   = 1'b1;
    we   = write;
    addr = address;
    din  = word;
    if (write) expected[address] = word;
    else begin
      pending_read = 1'b1;
      pending_addr = address;
      pending_word = expected[address];
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] word);
    access(1'b1, address, word);
  endtask

  task automatic read(input logic [3:0] address);
    access(1'b0, address, 16'($urandom(seed)));
  endtask

  // ce low: random inputs, no access
  task automatic idle(input int cycles);
    wait_ready();
    check_previous();
    ce = 1'b0;
    repeat (cycles) begin
      we   = 1'($urandom(seed));
      addr = 4'($urandom(seed));
      din  = 16'($urandom(seed));
      @(negedge clk);
    end
  endtask

  task automatic read_all();
    for (int word = 0; word < 16; word++) read(4'(word));
  endtask

  function automatic logic [15:0] checkerboard(input logic [3:0] row);
    return row[0] ? 16'haaaa : 16'h5555;
  endfunction

  // ==========================================================================
  // Reset inside an access
  // ==========================================================================

  real clk_sae;

  // rst_n falls the given time after the access's rising edge and rises
  // after two falling edges; dout keeps its word, or shows the given one
  task automatic cut(input logic write, input logic [3:0] address, input logic [15:0] word,
                     input real after_edge, input logic [15:0] want_word,
                     input logic keep_dout, input logic [15:0] want_read);
    logic [15:0] want_dout;

    access(write, address, word);
    pending_read = 1'b0;
    want_dout    = keep_dout ? held_dout : want_read;
    @(posedge clk);
    #(after_edge);
    rst_n = 1'b0;
    $display("logic_tb: reset %.2f ns after the edge of a %0s of word %0d: expecting word %h, dout %h",
             after_edge, write ? "write" : "read", address, want_word, want_dout);
    repeat (2) @(negedge clk);
    #0.6 rst_n = 1'b1;
    ce = 1'b0;
    repeat (4) @(negedge clk);
    check($sformatf("dout after the cut access to word %0d", address), dout, want_dout);
    expected[address] = want_word;
    held_dout   = dout;
    dout_events = 0;
  endtask

  // ==========================================================================
  // Controller outputs, checked in the middle of each phase
  // ==========================================================================
  // In a cycle that takes an access ACT is high for the high phase only,
  // wr is we for the whole cycle, and a_q and d_q hold the inputs taken;
  // in any other cycle ACT and wr are low and a_q and d_q keep their
  // values. ready is low in reset and up to the first rising edge after it.

  logic        ready_expected = 1'b0;
  logic        took           = 1'b0;
  logic        wr_expected    = 1'b0;
  logic [3:0]  a_expected     = 4'd0;
  logic [15:0] d_expected     = 16'd0;

  always @(negedge rst_n) begin
    ready_expected = 1'b0;
    took           = 1'b0;
    wr_expected    = 1'b0;
    a_expected     = 4'd0;
    d_expected     = 16'd0;
  end

  always @(posedge clk) if (rst_n === 1'b1) begin
    took        = ready_expected && ce === 1'b1;
    wr_expected = took && we === 1'b1;
    if (took) begin
      a_expected = addr;
      d_expected = din;
    end
    ready_expected = 1'b1;
  end

  task automatic check_outputs(input logic high_phase);
    logic [22:0] want;
    logic [22:0] got;
    got = {dut.act, dut.wr, ready, dut.a_q, dut.d_q};
    if (rst_n !== 1'b1) want = '0;
    else want = {high_phase & took, wr_expected, ready_expected, a_expected, d_expected};
    check($sformatf("controller {act wr ready a_q d_q}, %0s phase", high_phase ? "high" : "low"),
          16'(got[22:20]), 16'(want[22:20]));
    check("a_q", 16'(got[19:16]), 16'(want[19:16]));
    check("d_q", got[15:0], want[15:0]);
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4.0) check_outputs(1'b1);
    #(PERIOD / 2.0) check_outputs(1'b0);
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================

  task automatic report();
    $display("logic_tb: checks = %0d failures = %0d", checks, failures);
    $finish;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #11 rst_n = 1'b1;
    held_dout = dout;

    // never written
    read(4'd0);
    read(4'd15);
    idle(3);

    // checkerboard and its inverse, as the pattern driver
    for (int word = 0; word < 16; word++) write(4'(word), checkerboard(4'(word)));
    for (int word = 0; word < 16; word++) begin
      read(4'(word));
      write(4'(word), ~checkerboard(4'(word)));
    end
    read_all();
    idle(2);

    // march up and down: w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0
    for (int word = 0; word < 16; word++) write(4'(word), 16'h0000);
    for (int word = 0; word < 16; word++) begin read(4'(word)); write(4'(word), 16'hffff); end
    for (int word = 0; word < 16; word++) begin read(4'(word)); write(4'(word), 16'h0000); end
    for (int word = 15; word >= 0; word--) begin read(4'(word)); write(4'(word), 16'hffff); end
    for (int word = 15; word >= 0; word--) begin read(4'(word)); write(4'(word), 16'h0000); end
    for (int word = 15; word >= 0; word--) read(4'(word));
    idle(1);

    // a word of its own in every address, read back downwards
    for (int word = 0; word < 16; word++)
      write(4'(word), {4'(word), ~4'(word), 4'(word + 5), ~4'(word + 5)});
    for (int word = 15; word >= 0; word--) read(4'(word));

    // back to back: write, read, write the complement, read, one address
    for (int word = 0; word < 16; word += 5) begin
      write(4'(word), 16'(word * 16'h1111));
      read(4'(word));
      write(4'(word), ~16'(word * 16'h1111));
      read(4'(word));
    end

    // ce low with random inputs leaves words and dout alone
    idle(7);
    read_all();
    idle(5);
    idle(1);

    // Reset inside an access, timed from the model's own timing here. A
    // write cut while the clock is high loses its word; one cut after the
    // falling edge has ended. A read cut before its sae gives X on dout,
    // one cut after it goes on to its word.
    clk_sae = dut.core.delay(dut.core.CLK_WL) + dut.core.delay(dut.core.WL_SAE);
    read(4'd2);
    cut(1'b1, 4'd3, 16'h1234, 0.1, 16'hxxxx, 1'b1, 16'h0000);
    cut(1'b1, 4'd4, 16'h4321, PERIOD / 2.0 - 0.2, 16'hxxxx, 1'b1, 16'h0000);
    cut(1'b1, 4'd5, 16'hbeef, PERIOD / 2.0 + 1.0, 16'hbeef, 1'b1, 16'h0000);
    cut(1'b0, 4'd6, 16'h0000, clk_sae - 0.2, expected[6], 1'b0, 16'hxxxx);
    cut(1'b0, 4'd7, 16'h0000, clk_sae + 0.2, expected[7], 1'b0, expected[7]);
    read_all();
    write(4'd4, 16'h0f0f);
    write(4'd3, 16'hf0f0);
    read(4'd4);
    read(4'd3);
    read(4'd5);
    idle(1);

    report();
  end

  // count limit in simulated time
  initial begin
    #80000;
    failures++;
    $display("logic_tb: FAIL: the sequence did not end by 80 us");
    report();
  end
endmodule
