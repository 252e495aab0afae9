`timescale 1ns/1ps

// Self-checking bench of the march self-test engine
module namra_bist_tb;

  localparam int TIMEOUT_CYCLES = 200;
  localparam int PATTERN_CYCLES = 96;

  logic clock = 1'b0;
  logic reset = 1'b0;
  logic start = 1'b0;

  wire        write_enable, read_enable;
  wire [3:0]  write_address, read_address;
  wire [15:0] write_data, read_data;
  wire        busy, done, pass;
  wire [3:0]  fail_address, fail_bit;

  // 20 ns cycle, 15 ns high, as in the macro decks
  always begin
    clock = 1'b1;
    #15;
    clock = 1'b0;
    #5;
  end

  namra_bist engine (
    .clock(clock), .reset(reset), .start(start),
    .write_enable(write_enable), .write_address(write_address), .write_data(write_data),
    .read_enable(read_enable), .read_address(read_address), .read_data(read_data),
    .busy(busy), .done(done), .pass(pass), .fail_address(fail_address), .fail_bit(fail_bit)
  );

`ifdef MODEL
  supply1 vdd;
  supply0 vss;

  // the model's read table, given by the bench's runner
`ifndef NAMRA_READ_TABLE
  `define NAMRA_READ_TABLE "namra_read_tt.txt"
`endif

  // The longest write pulse, so that the bench judges the engine and not the trim.
  namra_macro #(.READ_TABLE(`NAMRA_READ_TABLE)) macro (
    .CLK(clock), .WE(write_enable), .WA(write_address), .WD(write_data),
    .RE(read_enable), .RA(read_address), .TRIM(3'd7), .Q(read_data), .VDD(vdd), .VSS(vss)
  );
`else
  bist_memory memory (
    .clock(clock), .write_enable(write_enable), .write_address(write_address),
    .write_data(write_data), .read_enable(read_enable), .read_address(read_address),
    .read_data(read_data)
  );
`endif

  // expectations
  int expect_pass = 1;
  int expect_address = 0;
  int expect_bit = 0;
  int reset_midway = 0;
  string pattern_file;
  logic [25:0] pattern [0:PATTERN_CYCLES-1];

  int checks = 0;
  int failed_checks = 0;
  int unknown_outputs = 0;

  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) begin
      failed_checks++;
      $display("check %s failed at %0t ns", name, $time);
    end
  endtask

  function automatic int unknown_bits();
    logic [40:0] outputs;
    int count;
    outputs = {write_enable, write_address, write_data, read_enable, read_address,
               busy, done, pass, fail_address, fail_bit};
    count = 0;
    foreach (outputs[b])
      if ($isunknown(outputs[b])) count++;
    return count;
  endfunction

  // macro inputs against the pattern
  bit monitoring = 1'b0;
  int issued = 0;
  int sequence_errors = 0;
  int same_row_cycles = 0;

  always @(posedge clock) begin
    if (monitoring && (write_enable !== 1'b0 || read_enable !== 1'b0)) begin
      if (issued >= PATTERN_CYCLES)
        sequence_errors++;
      else if ({write_enable, write_enable ? write_address : 4'd0, write_enable ? write_data : 16'd0,
                read_enable, read_enable ? read_address : 4'd0} !== pattern[issued]) begin
        sequence_errors++;
        $display("cycle %0d: WE %b WA %0d WD %h RE %b RA %0d, pattern %h", issued, write_enable,
                 write_address, write_data, read_enable, read_address, pattern[issued]);
      end
      if (write_enable === 1'b1 && read_enable === 1'b1 && write_address === read_address)
        same_row_cycles++;
      issued++;
    end
  end

  task automatic apply_reset();
    @(posedge clock);
    reset <= 1'b1;
    @(posedge clock);
    reset <= 1'b0;
    #1;
    unknown_outputs += unknown_bits();
    check("reset_idle", busy === 1'b0 && done === 1'b0 && pass === 1'b0 &&
                        write_enable === 1'b0 && read_enable === 1'b0);
  endtask

  task automatic run_pattern();
    int cycles;
    issued = 0;
    sequence_errors = 0;
    same_row_cycles = 0;
    monitoring = 1'b1;
    @(posedge clock);
    start <= 1'b1;
    @(posedge clock);
    start <= 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clock);
      cycles++;
    end
    #1;
    monitoring = 1'b0;
    check("done", done === 1'b1 && busy === 1'b0);
    check("pattern_length", issued == PATTERN_CYCLES);
    check("pattern", sequence_errors == 0);
    check("read_row_differs", same_row_cycles == 0);
    check("idle_after_done", write_enable === 1'b0 && read_enable === 1'b0);
    if (expect_pass) begin
      check("pass", pass === 1'b1);
    end else begin
      check("fail_reported", pass === 1'b0);
      check("fail_address", fail_address === expect_address[3:0]);
      check("fail_bit", fail_bit === expect_bit[3:0]);
    end
    $display("engine done %b pass %b fail_address %0d fail_bit %0d after %0d cycles",
             done, pass, fail_address, fail_bit, cycles);
  endtask

  initial begin
    if (!$value$plusargs("pattern=%s", pattern_file)) begin
      $display("error: no +pattern file");
      $finish;
    end
    $readmemh(pattern_file, pattern);
    void'($value$plusargs("expect_pass=%d", expect_pass));
    void'($value$plusargs("expect_address=%d", expect_address));
    void'($value$plusargs("expect_bit=%d", expect_bit));
    void'($value$plusargs("reset_midway=%d", reset_midway));

    apply_reset();

    // reset in the middle of a run, then a full run
    if (reset_midway) begin
      @(posedge clock);
      start <= 1'b1;
      @(posedge clock);
      start <= 1'b0;
      repeat (reset_midway) @(posedge clock);
      check("busy_midway", busy === 1'b1);
      apply_reset();
    end

    run_pattern();

    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench end");
    $finish;
  end

endmodule

// Two-port memory of the bench with one cell that can be held stuck. Inputs are captured at the
// rising clock, the write lands within the cycle and Q changes after the falling clock of a read.
module bist_memory (
  input  wire        clock,
  input  wire        write_enable,
  input  wire [3:0]  write_address,
  input  wire [15:0] write_data,
  input  wire        read_enable,
  input  wire [3:0]  read_address,
  output logic [15:0] read_data
);

  logic [15:0] cells [0:15];
  int stuck_row = -1;
  int stuck_bit = 0;
  int stuck_value = 0;

  logic        write_pending = 1'b0;
  logic [3:0]  write_row;
  logic [15:0] write_word;
  logic        read_pending = 1'b0;
  logic [3:0]  read_row;

  initial begin
    void'($value$plusargs("stuck_row=%d", stuck_row));
    void'($value$plusargs("stuck_bit=%d", stuck_bit));
    void'($value$plusargs("stuck_value=%d", stuck_value));
    foreach (cells[r]) cells[r] = 'x;
    read_data = 'x;
  end

  always @(posedge clock) begin
    write_pending = (write_enable === 1'b1);
    write_row = write_address;
    write_word = write_data;
    read_pending = (read_enable === 1'b1);
    read_row = read_address;
  end

  always @(negedge clock) begin
    if (read_pending)
      read_data <= (write_pending && write_row == read_row) ? 'x : cells[read_row];
    if (write_pending) begin
      cells[write_row] = write_word;
      if (stuck_row == write_row) cells[write_row][stuck_bit] = stuck_value[0];
    end
    if (stuck_row >= 0) cells[stuck_row][stuck_bit] = stuck_value[0];
    write_pending = 1'b0;
    read_pending = 1'b0;
  end

endmodule
