// ============================================================================
// logic_tb.sv: self-checking bench of the macro model and controller
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;
  localparam real PERIOD = 2.5;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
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

  always #(PERIOD / 2.0) clk = ~clk;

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
  // Stimulus: inputs move on the falling edge before E0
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

  real clk_wl, write_ns, precharge_ns;

  // rst_n falls the given time after E0 and rises after two falling edges;
  // a cut write leaves dout as it was, a cut read leaves it X
  task automatic cut(input logic write, input logic [3:0] address, input logic [15:0] word,
                     input real after_e0, input logic [15:0] want_word);
    logic [15:0] want_dout;

    access(write, address, word);
    pending_read = 1'b0;
    want_dout    = write ? held_dout : 16'hxxxx;
    @(posedge clk);
    #(after_e0);
    rst_n = 1'b0;
    $display("logic_tb: reset %.2f ns after E0 of a %0s of word %0d: expecting word %h, dout %h",
             after_e0, write ? "write" : "read", address, want_word, want_dout);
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
  // Control sequence of every access, checked mid-cycle
  // ==========================================================================

  int   edges_since_e0 = -1;
  logic access_write;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges_since_e0 = -1;
    else if (edges_since_e0 >= 0 && edges_since_e0 < 3) edges_since_e0++;
    else if (ready === 1'b1 && ce === 1'b1) begin
      edges_since_e0 = 0;
      access_write   = we;
    end else edges_since_e0 = -1;

  //                             pre_b  wlen  sae  wden  ready
  function automatic logic [4:0] controls(input int edge_index, input logic write);
    case (edge_index)
      0:       return {1'b1, 1'b1,  1'b0,   write, 1'b0};
      1:       return {1'b1, write, ~write, write, 1'b0};
      2:       return {1'b1, 1'b0,  ~write, 1'b0,  1'b0};
      default: return {1'b0, 1'b0,  1'b0,   1'b0,  1'b1};
    endcase
  endfunction

  always @(negedge clk)
    check($sformatf("controls {pre_b wlen sae wden ready}, edge E%0d", edges_since_e0),
          16'({dut.pre_b, dut.wlen, dut.sae, dut.wden, ready}),
          16'(controls(edges_since_e0, access_write)));

  // ==========================================================================
  // Sequence
  // ==========================================================================

  task automatic report();
    $display("logic_tb: checks = %0d failures = %0d", checks, failures);
    $finish;
  endtask

  initial begin
    #5.6 rst_n = 1'b1;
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
    // write cut before its row opens leaves the word if the row opens on
    // precharged bitlines; cut while the row is open for less than
    // write_ns it leaves X; cut later it leaves the new word. A read cut
    // between sae and the amplifiers leaves X on dout.
    clk_wl       = dut.core.delay(dut.core.CLK_WL);
    write_ns     = dut.core.delay(dut.core.WRITE);
    precharge_ns = dut.core.delay(dut.core.PRECHARGE);
    read(4'd2);
    cut(1'b1, 4'd3, 16'h1234, 0.1, (clk_wl - 0.1 >= precharge_ns) ? expected[3] : 16'hxxxx);
    cut(1'b1, 4'd4, 16'h4321, clk_wl + write_ns / 2.0, 16'hxxxx);
    cut(1'b1, 4'd5, 16'hbeef, 2.0 * PERIOD - 0.2,
        (2.0 * PERIOD - 0.2 - clk_wl >= write_ns) ? 16'hbeef : 16'hxxxx);
    cut(1'b0, 4'd6, 16'h0000, PERIOD + 0.1, expected[6]);
    read_all();
    write(4'd4, 16'h0f0f);
    write(4'd6, 16'hf0f0);
    read(4'd4);
    read(4'd6);
    read(4'd5);
    idle(1);

    report();
  end

  // count limit in simulated time
  initial begin
    #20000;
    failures++;
    $display("logic_tb: FAIL: the sequence did not end by 20 us");
    report();
  end
endmodule
