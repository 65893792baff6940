// ============================================================================
// holsram16_core.sv: core timing and storage of the macro model
// ============================================================================
`timescale 1ns / 1ps

module holsram16_core #(
    parameter PROCESS = "tt",
    parameter TABLE   = "model/holsram16_timing.tab"
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        ready,
    input  logic        pre_b,
    input  logic        wlen,
    input  logic        sae,
    input  logic        wden,
    input  logic [3:0]  a_q,
    input  logic [15:0] d_q,
    input  real         vdd,
    input  real         temp,
    output logic [15:0] dout
);

  // ==========================================================================
  // Timing table
  // ==========================================================================

  // fields after process, vdd and temp
  localparam int CLK_WL    = 0;
  localparam int CLK_SAE   = 1;
  localparam int SAE_DOUT  = 2;
  localparam int DEVELOP   = 3;
  localparam int WRITE     = 4;
  localparam int PRECHARGE = 5;
  localparam int SETUP     = 6;
  localparam int HOLD      = 7;
  localparam int FIELDS    = 8;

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
      count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %s", process, row_vdd, row_temp,
                      value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                      value[7], extra);
      if (count != 11)
        $fatal(1, "holsram16: %s line %0d: %0d fields read where 11 are needed", path, number,
               count);
      if (!known_process(process))
        $fatal(1, "holsram16: %s line %0d: unknown process '%s'", path, number, process);
      for (int field = 0; field < FIELDS; field++) begin
        if (value[field] != value[field])
          $fatal(1, "holsram16: %s line %0d: field %0d is not a number", path, number, field + 4);
        if (field < SETUP && value[field] <= 0.0)
          $fatal(1, "holsram16: %s line %0d: delay field %0d is not positive", path, number,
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

  // ==========================================================================
  // Input setup and hold at the capturing edge E0
  // ==========================================================================

  realtime captured      = -1.0e9;
  realtime addr_changed  = -1.0e9;
  realtime din_changed   = -1.0e9;
  realtime we_changed    = -1.0e9;
  realtime ce_changed    = -1.0e9;
  logic    addr_late     = 1'b0;
  logic    din_late      = 1'b0;
  logic    we_late       = 1'b0;
  logic    ce_late       = 1'b0;
  logic    write_access  = 1'b0;

  // a change inside (E0 - setup, E0 + max(hold, 0)] of the last capture
  // A negative hold still ends the window at E0: the flip-flops have taken
  // the old value, which a later change must not replace.
  function automatic bit late(input realtime changed);
    return changed > captured - delay(SETUP) && changed <= captured + max_hold();
  endfunction

  function automatic real max_hold();
    return delay(HOLD) > 0.0 ? delay(HOLD) : 0.0;
  endfunction

  always @(posedge clk)
    if (ready === 1'b1 && ce === 1'b1) begin
      captured     = $realtime;
      write_access = we;
      addr_late    = late(addr_changed);
      din_late     = late(din_changed);
      we_late      = late(we_changed);
      ce_late      = late(ce_changed);
    end

  always @(addr) begin addr_changed = $realtime; if (late(addr_changed)) addr_late = 1'b1; end
  always @(din)  begin din_changed  = $realtime; if (late(din_changed))  din_late  = 1'b1; end
  always @(we)   begin we_changed   = $realtime; if (late(we_changed))   we_late   = 1'b1; end
  always @(ce)   begin ce_changed   = $realtime; if (late(ce_changed))   ce_late   = 1'b1; end

  // what a late input feeds, until the next capture
  // A late we may turn a read into a write and back, a late ce may start
  // the access or not: either way the data of the access is unknown.
  logic [3:0]  address;
  logic [15:0] data;
  logic        write_enable;
  logic        sense_enable;

  assign address      = addr_late ? 4'bxxxx : a_q;
  assign data         = (din_late | we_late | ce_late) ? 16'hxxxx : d_q;
  assign write_enable = we_late ? 1'bx : wden;
  assign sense_enable = (we_late | (ce_late & ~write_access)) ? 1'bx : sae;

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
  // Precharge
  // ==========================================================================

  realtime precharge_on  = 0.0;
  realtime precharge_off = 0.0;

  always @(pre_b)
    if (pre_b === 1'b0) precharge_on = $realtime;
    else precharge_off = $realtime;

  // Precharge ends when pre_b rises, so the time counted is the time that
  // pre_b was low, not the time from its fall to the next wordline.
  function automatic bit precharged();
    return ((pre_b === 1'b0) ? $realtime : precharge_off) - precharge_on >= delay(PRECHARGE);
  endfunction

  // ==========================================================================
  // Wordline: clk_wl after wlen, both edges
  // ==========================================================================

  logic        wordline;
  logic        row_open   = 1'b0;
  logic        row_bad    = 1'b0;
  logic        developing = 1'b0;
  logic [3:0]  row;
  realtime     opened     = 0.0;
  realtime     closed     = 0.0;

  always @(wlen) wordline <= #(delay(CLK_WL)) wlen;

  // A row opened on bitlines that are not fully precharged may flip, so its
  // word is lost, whether the access reads or writes.
  always @(wordline) begin
    if (wordline !== 1'b0 && !row_open) begin
      row_open   = 1'b1;
      developing = 1'b1;
      opened     = $realtime;
      row        = address;
      row_bad    = !precharged() || !in_grid(vdd, temp);
      if (!precharged()) store(row, 16'hxxxx);
    end
    if (wordline === 1'bx) row_bad = 1'b1;
    if (wordline === 1'b0 && row_open) begin
      row_open = 1'b0;
      closed   = $realtime;
    end
    track_write();
  end

  // The row is the address as the wordline rises: the predecoders take
  // wlen after the address, and a_q moves only with wlen or at reset, when
  // wlen falls. A late address turns X after that only if hold_ns passes
  // clk_wl, and then the row is unknown.
  always @(address)
    if (row_open && $isunknown(address)) begin
      row     = address;
      row_bad = 1'b1;
    end

  always @(pre_b) if (pre_b !== 1'b1) developing = 1'b0;

  // ==========================================================================
  // Write: the open row and wden together for write_ns
  // ==========================================================================

  logic        writing     = 1'b0;
  logic        write_bad   = 1'b0;
  logic [15:0] write_word;
  realtime     write_start = 0.0;

  // Precharge that comes on while the write driver holds a bitline low
  // fights it. A precharge that starts as the write ends (reset) does not.
  task automatic track_write();
    if (row_open && write_enable !== 1'b0 && !writing) begin
      writing     = 1'b1;
      write_start = $realtime;
      write_word  = data;
      write_bad   = pre_b !== 1'b1;
    end
    if (writing && write_enable === 1'bx) write_bad = 1'b1;
    if (writing && (!row_open || write_enable === 1'b0)) begin
      writing = 1'b0;
      if (precharge_on > write_start && precharge_on < $realtime) write_bad = 1'b1;
      if (write_bad || row_bad || !in_grid(vdd, temp) || $realtime - write_start < delay(WRITE))
        store(row, 16'hxxxx);
      else store(row, write_word);
    end
  endtask

  // As with the row, d_q moves only at a capture or at reset; a late input
  // that turns it X during the write spoils the write.
  always @(write_enable) track_write();
  always @(data) if (writing && $isunknown(data)) write_bad = 1'b1;

  // ==========================================================================
  // Read: sae reaches the amplifiers clk_sae after it rises, dout follows
  // sae_dout later, so the access is period + clk_sae + sae_dout
  // ==========================================================================

  logic    sense   = 1'b0;
  logic    sensing = 1'b0;
  realtime sensed  = 0.0;
  int      reads   = 0;
  int      cut     = 0;

  always @(sense_enable) sense <= #(delay(CLK_SAE)) sense_enable;

  // The split develops while the row is open and the precharge off; the
  // amplifiers must stay enabled for sae_dout to reach dout.
  always @(sense) begin
    if (sense !== 1'b0 && !sensing) begin
      sensing = 1'b1;
      sensed  = $realtime;
      reads++;
      fork
        drive_dout(read_word(), reads, delay(SAE_DOUT));
      join_none
    end
    if (sense === 1'b0 && sensing) begin
      sensing = 1'b0;
      if ($realtime - sensed < delay(SAE_DOUT)) cut = reads;
    end
  end

  function automatic logic [15:0] read_word();
    realtime window = (row_open ? $realtime : closed) - opened;
    if (sense !== 1'b1 || !developing || pre_b !== 1'b1 || row_bad || !in_grid(vdd, temp)
        || window < delay(DEVELOP))
      return 16'hxxxx;
    return fetch(row);
  endfunction

  task automatic drive_dout(input logic [15:0] word, input int read, input real wait_ns);
    #(wait_ns);
    dout = (read == cut) ? 16'hxxxx : word;
  endtask

endmodule
