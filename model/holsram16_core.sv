// ============================================================================
// holsram16_core.sv: core timing and storage of the macro model
// ============================================================================
`timescale 1ns / 1ps

module holsram16_core #(
    parameter PROCESS = "tt",
    parameter TABLE   = "model/holsram16_timing.tab"
) (
    input  logic        CLK,
    input  logic        ACT,
    input  logic        WR,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] DOUT,
    input  real         vdd,
    input  real         temp
);

  // ==========================================================================
  // Timing table
  // ==========================================================================

  // fields after process, vdd and temp
  localparam int CLK_WL   = 0;
  localparam int WL_SAE   = 1;
  localparam int SAE_DOUT = 2;
  localparam int HIGH_MIN = 3;
  localparam int LOW_MIN  = 4;
  localparam int SETUP    = 5;
  localparam int HOLD     = 6;
  localparam int FIELDS   = 7;

  real grid_vdd[$];
  real grid_temp[$];
  real point[$];
  bit  filled[$];
  bit  loaded = 1'b0;

  function automatic int grid_index(input int vdd_index, input int temp_index, input int field);
    return (vdd_index * grid_temp.size() + temp_index) * FIELDS + field;
  endfunction

  function automatic void add_vdd_line(input real value);
    int position = 0;
    while (position < grid_vdd.size() && grid_vdd[position] < value) position++;
    if (position == grid_vdd.size() || grid_vdd[position] != value)
      grid_vdd.insert(position, value);
  endfunction

  function automatic void add_temp_line(input real value);
    int position = 0;
    while (position < grid_temp.size() && grid_temp[position] < value) position++;
    if (position == grid_temp.size() || grid_temp[position] != value)
      grid_temp.insert(position, value);
  endfunction

  function automatic bit known_process(input string name);
    return name == "tt" || name == "ss" || name == "ff" || name == "sf" || name == "fs";
  endfunction

  function automatic int vdd_line(input real value);
    foreach (grid_vdd[index]) if (grid_vdd[index] == value) return index;
    return -1;
  endfunction

  function automatic int temp_line(input real value);
    foreach (grid_temp[index]) if (grid_temp[index] == value) return index;
    return -1;
  endfunction

  // rows of this process, read once
  // Any line that does not parse stops the simulation, rows of the other
  // processes included, so that a damaged table is never half used.
  function automatic void load_table();
    string path, line, first, process, extra;
    int    stream, count, number, slot;
    real   row_vdd, row_temp;
    real   value[FIELDS];
    real   rows_vdd[$], rows_temp[$], rows_value[$];

    loaded = 1'b1;
    if (!known_process(PROCESS))
      $fatal(1, "holsram16: unknown process '%s'", PROCESS);
    path = TABLE;
    void'($value$plusargs("holsram16_table=%s", path));
    stream = $fopen(path, "r");
    if (stream == 0) $fatal(1, "holsram16: cannot open the timing table %s", path);

    number = 0;
    while ($fgets(line, stream) != 0) begin
      number++;
      if ($sscanf(line, "%s", first) < 1 || first[0] == "#") continue;
      count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %s", process, row_vdd, row_temp,
                      value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                      extra);
      if (count != 10)
        $fatal(1, "holsram16: %s line %0d: %0d fields read where 10 are needed", path, number,
               count);
      if (!known_process(process))
        $fatal(1, "holsram16: %s line %0d: unknown process '%s'", path, number, process);
      for (int field = 0; field < FIELDS; field++) begin
        if (value[field] != value[field])
          $fatal(1, "holsram16: %s line %0d: field %0d is not a number", path, number, field + 4);
        if (field < SETUP && value[field] <= 0.0)
          $fatal(1, "holsram16: %s line %0d: time field %0d is not positive", path, number,
                 field + 4);
      end
      if (process != PROCESS) continue;
      rows_vdd.push_back(row_vdd);
      rows_temp.push_back(row_temp);
      for (int field = 0; field < FIELDS; field++) rows_value.push_back(value[field]);
    end
    $fclose(stream);

    // full rectangular grid of at least two lines each way
    foreach (rows_vdd[row]) begin
      add_vdd_line(rows_vdd[row]);
      add_temp_line(rows_temp[row]);
    end
    if (grid_vdd.size() < 2 || grid_temp.size() < 2)
      $fatal(1, "holsram16: %s: process %s needs two supply and two temperature lines", path,
             PROCESS);
    repeat (grid_vdd.size() * grid_temp.size() * FIELDS) point.push_back(0.0);
    repeat (grid_vdd.size() * grid_temp.size()) filled.push_back(1'b0);
    foreach (rows_vdd[row]) begin
      slot = grid_index(vdd_line(rows_vdd[row]), temp_line(rows_temp[row]), 0);
      if (filled[slot / FIELDS])
        $fatal(1, "holsram16: %s: process %s has %.3f V %.1f C twice", path, PROCESS,
               rows_vdd[row], rows_temp[row]);
      filled[slot / FIELDS] = 1'b1;
      for (int field = 0; field < FIELDS; field++)
        point[slot + field] = rows_value[row * FIELDS + field];
    end
    foreach (filled[index])
      if (!filled[index])
        $fatal(1, "holsram16: %s: process %s lacks %.3f V %.1f C", path, PROCESS,
               grid_vdd[index / grid_temp.size()], grid_temp[index % grid_temp.size()]);
  endfunction

  initial if (!loaded) load_table();

  // supply and temperature inside the characterised grid
  function automatic bit in_grid(input real supply, input real celsius);
    if (!loaded) load_table();
    return supply >= grid_vdd[0] && supply <= grid_vdd[grid_vdd.size() - 1]
        && celsius >= grid_temp[0] && celsius <= grid_temp[grid_temp.size() - 1];
  endfunction

  // bilinear in vdd and temp, clamped to the grid
  // Outside the grid the delays are those of its edge; the data is X there.
  function automatic real lookup(input int field, input real supply, input real celsius);
    int  i = 0;
    int  j = 0;
    real u, w;

    if (!loaded) load_table();
    while (i < grid_vdd.size() - 2 && supply > grid_vdd[i + 1]) i++;
    while (j < grid_temp.size() - 2 && celsius > grid_temp[j + 1]) j++;
    u = (supply - grid_vdd[i]) / (grid_vdd[i + 1] - grid_vdd[i]);
    w = (celsius - grid_temp[j]) / (grid_temp[j + 1] - grid_temp[j]);
    u = (u < 0.0) ? 0.0 : (u > 1.0) ? 1.0 : u;
    w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
    return (1.0 - u) * (1.0 - w) * point[grid_index(i,     j,     field)]
         + u         * (1.0 - w) * point[grid_index(i + 1, j,     field)]
         + (1.0 - u) * w         * point[grid_index(i,     j + 1, field)]
         + u         * w         * point[grid_index(i + 1, j + 1, field)];
  endfunction

  function automatic real delay(input int field);
    return lookup(field, vdd, temp);
  endfunction

  // clk to dout of a read
  function automatic real access_time();
    return delay(CLK_WL) + delay(WL_SAE) + delay(SAE_DOUT);
  endfunction

  // ==========================================================================
  // Storage
  // ==========================================================================

  logic [15:0] memory [16];

  initial foreach (memory[row]) memory[row] = 16'hxxxx;

  // an unknown row stands for every row
  task automatic store(input logic [3:0] row, input logic [15:0] word);
    if ($isunknown(row)) foreach (memory[index]) memory[index] = 16'hxxxx;
    else memory[row] = word;
  endtask

  function automatic logic [15:0] fetch(input logic [3:0] row);
    return $isunknown(row) ? 16'hxxxx : memory[row];
  endfunction

  // ==========================================================================
  // Clock phases
  // ==========================================================================

  realtime rose = -1.0e9;
  realtime fell = -1.0e9;
  realtime low  = 1.0e9;

  always @(posedge CLK) begin
    rose = $realtime;
    low  = rose - fell;
  end

  // ==========================================================================
  // Access: ACT high from the rising edge to the falling one
  // ==========================================================================
  // A read's dout follows the rising edge by clk_wl + wl_sae + sae_dout.
  // The word is lost, and a read gives X, when the low phase before the
  // edge was under low_min (the row opens on bitlines not yet precharged,
  // or meets the last access's row), when the high phase is under high_min
  // (the row closes before a read's sae or a write's flip), or when ACT
  // falls with CLK still high (a reset inside the access).

  logic        active   = 1'b0;
  logic        writing  = 1'b0;
  logic        bad      = 1'b0;
  logic [3:0]  row;
  logic [15:0] word;
  realtime     started;
  int          accesses = 0;
  int          reads    = 0;
  int          spoiled  = 0;

  always @(ACT) begin
    if (ACT !== 1'b0 && !active) begin
      active  = 1'b1;
      started = rose;
      row     = A;
      writing = WR;
      bad     = ACT === 1'bx || low < delay(LOW_MIN) || !in_grid(vdd, temp);
      // The kit's flip-flops compiled with a unit delay put ACT 1 ns after
      // the rising edge, so a high phase under 1 ns has ended before ACT
      // rises; its falling edge is judged here, the later ones below.
      if (fell > rose && fell - rose < delay(HIGH_MIN)) begin
        bad = 1'b1;
        if (writing === 1'b0) DOUT = 16'hxxxx;
      end
      accesses++;
      fork
        take_inputs(accesses);
      join_none
    end else if (ACT === 1'bx && active) begin
      bad = 1'b1;
    end else if (ACT === 1'b0 && active) begin
      active = 1'b0;
      // A reset closes the row before the falling edge. A write loses its
      // word; a read whose sae has fired goes on to dout, one cut before
      // it gives X.
      if (CLK !== 1'b0) begin
        if (writing !== 1'b0) bad = 1'b1;
        else if ($realtime < started + delay(CLK_WL) + delay(WL_SAE)) spoiled = reads;
      end
      if (writing !== 1'b0) store(row, (bad || writing === 1'bx) ? 16'hxxxx : word);
    end
  end

  // inputs that turn unknown while the access runs
  always @(A) if (active && $isunknown(A)) begin row = A; bad = 1'b1; end
  always @(D) if (active && $isunknown(D)) word = D;
  always @(WR) if (active && WR !== writing) writing = 1'bx;

  always @(negedge CLK) begin
    fell = $realtime;
    if (active && fell - started < delay(HIGH_MIN)) begin
      bad = 1'b1;
      spoiled = reads;
      if (writing === 1'b0) DOUT = 16'hxxxx;
    end
  end

  // Address, data and direction as the row opens
  // ACT leaves the controller after a_q, d_q and wr, through its XOR; a
  // simulation without cell delays moves them in one time step, so they
  // are taken 1 ps after ACT.
  task automatic take_inputs(input int access);
    #0.001;
    if (access != accesses) return;
    row     = A;
    word    = D;
    writing = WR;
    if (low < delay(LOW_MIN)) store(row, 16'hxxxx);
    if (writing !== 1'b1) begin
      reads++;
      fork
        drive_dout(reads, started + access_time() - $realtime);
      join_none
    end
  endtask

  // dout of one read, unless a later event spoils it
  task automatic drive_dout(input int read, input real wait_ns);
    if (wait_ns > 0.0) #(wait_ns);
    if (read != reads) return;
    if (spoiled == read || bad || writing !== 1'b0) DOUT = 16'hxxxx;
    else DOUT = fetch(row);
  endtask

endmodule
