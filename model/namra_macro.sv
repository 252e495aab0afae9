`timescale 1ns/1ps

// Real-number model of the NAMRA macro, built from the equations of its write pulse, cell writes and
// read path. The inputs are captured at the rising clock. The write pulse starts one word-line delay
// later and is cut at the falling clock, and each cell takes its new value only if the pulse reached
// that cell's shortest writing pulse. The read integrates the RBL discharge C dV / (I_read - I_keeper)
// with the read current taken from a DC table over the RWL and RBL voltages along the far-end RWL
// edge, and Q takes the data through the output flip-flop after the falling clock.
module namra_macro #(
  parameter real VDD_V = 1.5,

  // write side
  // P0 to P7 are the far-end WWL widths that the trim sweep measures for each code; 0 is a code
  // with no pulse. The defaults are rounded tt values at 1.5 V and 27 C, and the shortest writes
  // and the WWL delay are rounded estimates, so a bench that judges writes must pass the write
  // fit's values.
  parameter real WWL_DELAY_NS = 0.60,
  parameter real PULSE_P0_NS = 0.6,
  parameter real PULSE_P1_NS = 0.8,
  parameter real PULSE_P2_NS = 1.1,
  parameter real PULSE_P3_NS = 1.45,
  parameter real PULSE_P4_NS = 2.0,
  parameter real PULSE_P5_NS = 2.75,
  parameter real PULSE_P6_NS = 4.15,
  parameter real PULSE_P7_NS = 7.1,
  parameter real WRITE01_LONE_NS = 0.65,
  parameter real WRITE01_LOADED_NS = 0.85,
  parameter real WRITE10_NS = 0.45,

  // read side: the model bench's read fit at tt, 1.5 V, 27 C; READ_TABLE holds the far-end RWL edge,
  // the read current table and the keeper current (format in load_read_table), and
  // model/namra_read_tt.txt is the one of tt (make model-table)
  parameter string READ_TABLE = "namra_read_tt.txt",
  parameter real RWL_DELAY_NS = 0.657,    // CLK 50% to far-end RWL 50%, through the clock block
  parameter real RBL_CAP_FF = 31.75,      // charge from VDD to the trip over that swing, and the wire
  parameter real SENSE_TRIP_V = 0.830,    // sense inverter's transfer curve, output = input
  parameter real SENSE_DELAY_NS = 0.166,  // RBL at the trip to sense output 50%
  parameter real FF_SETUP_NS = 0.225,     // sense output 50% to the master's fed-back node 50%
  parameter real CLK_TO_Q_NS = 0.407      // falling CLK 50% to Q 50%, through the clock block
) (
  input  wire        CLK,
  input  wire        WE,
  input  wire [3:0]  WA,
  input  wire [15:0] WD,
  input  wire        RE,
  input  wire [3:0]  RA,
  input  wire [2:0]  TRIM,
  output logic [15:0] Q,
  inout  wire        VDD,
  inout  wire        VSS
);

  // read table sizes that the model holds
  localparam int EDGE_MAX = 64;
  localparam int RWL_MAX = 16;
  localparam int RBL_MAX = 512;
  // integration step and the longest discharge before the model gives up (ns)
  localparam real STEP_NS = 0.001;
  localparam real LONGEST_NS = 100.0;

  int  edge_points, rwl_points, rbl_points;
  real edge_t [0:EDGE_MAX-1];          // ns from the RWL 50% crossing
  real edge_v [0:EDGE_MAX-1];          // V
  real rwl_v [0:RWL_MAX-1];            // V, rising
  real rbl_v [0:RBL_MAX-1];            // V, rising
  real read_ua [0:RWL_MAX*RBL_MAX-1];  // MN2 and MN4 of a cell storing 1, by RWL then RBL
  real keeper_ua [0:RBL_MAX-1];        // keeper with the sense output low

  real READ_ACCESS_NS;  // RWL 50% to sense output 50%
  real READY_NS;        // shortest clock-high time of a read: CLK to RWL, access, flip-flop setup

  logic [15:0] memory [0:15];

  logic        write_pending = 1'b0;
  logic [3:0]  write_row;
  logic [15:0] write_data;
  real         pulse_start;
  real         pulse_planned;

  logic        read_pending = 1'b0;
  logic [3:0]  read_row;
  real         read_ready;

  wire powered = (VDD === 1'b1) && (VSS === 1'b0);

  function automatic real pulse_width(input logic [2:0] code);
    case (code)
      3'd0: return PULSE_P0_NS;
      3'd1: return PULSE_P1_NS;
      3'd2: return PULSE_P2_NS;
      3'd3: return PULSE_P3_NS;
      3'd4: return PULSE_P4_NS;
      3'd5: return PULSE_P5_NS;
      3'd6: return PULSE_P6_NS;
      3'd7: return PULSE_P7_NS;
      default: return 0.0;
    endcase
  endfunction

  function automatic real shortest_write01(input logic [15:0] word);
    integer zeros;
    zeros = 0;
    for (int b = 0; b < 16; b++)
      if (word[b] == 1'b0) zeros++;
    return WRITE01_LONE_NS + (WRITE01_LOADED_NS - WRITE01_LONE_NS) * real'(zeros) / 15.0;
  endfunction

  function automatic logic [15:0] written(input logic [15:0] old, input logic [15:0] word, input real width);
    logic [15:0] result;
    real need01;
    need01 = shortest_write01(word);
    for (int b = 0; b < 16; b++) begin
      if (word[b] === old[b])
        result[b] = old[b];
      else if (word[b] == 1'b1)
        result[b] = (width >= need01) ? 1'b1 : old[b];
      else
        result[b] = (width >= WRITE10_NS) ? 1'b0 : old[b];
    end
    return result;
  endfunction

  task automatic finish_write(input real now);
    real width;
    width = now - pulse_start;
    if (width > pulse_planned) width = pulse_planned;
    if (width < 0.0) width = 0.0;
    if (write_pending) memory[write_row] = written(memory[write_row], write_data, width);
    write_pending = 1'b0;
  endtask

  // READ_TABLE: a comment line, then numbers separated by white space:
  //   E, then E pairs of the far-end RWL edge (ns from its 50% crossing, V), times rising
  //   R B, then R RWL levels and B RBL levels (V, rising)
  //   R x B read currents (uA), B for each RWL level, then B keeper currents (uA)
  function automatic real next_number(input int file, input string what);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: cannot read %s", READ_TABLE, what);
    return value;
  endfunction

  task automatic load_read_table();
    int file;
    string comment;
    file = $fopen(READ_TABLE, "r");
    if (file == 0) $fatal(1, "no read table %s", READ_TABLE);
    if ($fgets(comment, file) == 0) $fatal(1, "%s is empty", READ_TABLE);
    edge_points = int'(next_number(file, "the edge's length"));
    if (edge_points < 2 || edge_points > EDGE_MAX) $fatal(1, "%s: %0d edge points", READ_TABLE, edge_points);
    for (int k = 0; k < edge_points; k++) begin
      edge_t[k] = next_number(file, "an edge time");
      edge_v[k] = next_number(file, "an edge level");
      if (k > 0 && edge_t[k] <= edge_t[k-1]) $fatal(1, "%s: edge times do not rise", READ_TABLE);
    end
    rwl_points = int'(next_number(file, "the RWL levels' count"));
    rbl_points = int'(next_number(file, "the RBL levels' count"));
    if (rwl_points < 2 || rwl_points > RWL_MAX || rbl_points < 2 || rbl_points > RBL_MAX)
      $fatal(1, "%s: %0d RWL and %0d RBL levels", READ_TABLE, rwl_points, rbl_points);
    for (int k = 0; k < rwl_points; k++) rwl_v[k] = next_number(file, "an RWL level");
    for (int k = 0; k < rbl_points; k++) rbl_v[k] = next_number(file, "an RBL level");
    for (int k = 0; k < rwl_points * rbl_points; k++) read_ua[k] = next_number(file, "a read current");
    for (int k = 0; k < rbl_points; k++) keeper_ua[k] = next_number(file, "a keeper current");
    if (!$feof(file) && $fscanf(file, "%s", comment) == 1) $fatal(1, "%s: more numbers than its sizes", READ_TABLE);
    $fclose(file);
    for (int k = 1; k < rwl_points; k++)
      if (rwl_v[k] <= rwl_v[k-1]) $fatal(1, "%s: RWL levels do not rise", READ_TABLE);
    for (int k = 1; k < rbl_points; k++)
      if (rbl_v[k] <= rbl_v[k-1]) $fatal(1, "%s: RBL levels do not rise", READ_TABLE);
    if (rbl_v[0] > SENSE_TRIP_V || rbl_v[rbl_points-1] < VDD_V)
      $fatal(1, "%s: the RBL levels do not span the trip to VDD", READ_TABLE);
  endtask

  // how far x lies from below to above, as a fraction of the step
  function automatic real fraction(input real x, input real below, input real above);
    return (x - below) / (above - below);
  endfunction

  // far-end RWL at t ns from its 50% crossing: 0 before the edge, its last level after it
  function automatic real rwl_at(input real t);
    if (t <= edge_t[0]) return (t < edge_t[0]) ? 0.0 : edge_v[0];
    for (int k = 1; k < edge_points; k++)
      if (t <= edge_t[k]) return edge_v[k-1] + fraction(t, edge_t[k-1], edge_t[k]) * (edge_v[k] - edge_v[k-1]);
    return edge_v[edge_points-1];
  endfunction

  // index of the level step that holds x, among the RWL levels or the RBL levels
  function automatic int below(input real x, input int count, input bit rbl);
    for (int k = 0; k < count - 2; k++)
      if (x < (rbl ? rbl_v[k+1] : rwl_v[k+1])) return k;
    return count - 2;
  endfunction

  // read current in uA, bilinear in the RWL and RBL voltages
  function automatic real read_current(input real rwl, input real rbl);
    int i, j;
    real fi, fj, low, high;
    if (rwl < rwl_v[0] || rwl > rwl_v[rwl_points-1] || rbl < rbl_v[0] || rbl > rbl_v[rbl_points-1])
      $fatal(1, "read current asked outside the table: RWL %f V, RBL %f V", rwl, rbl);
    i = below(rwl, rwl_points, 1'b0);
    j = below(rbl, rbl_points, 1'b1);
    fi = fraction(rwl, rwl_v[i], rwl_v[i+1]);
    fj = fraction(rbl, rbl_v[j], rbl_v[j+1]);
    low = read_ua[i*rbl_points + j] + fj * (read_ua[i*rbl_points + j + 1] - read_ua[i*rbl_points + j]);
    high = read_ua[(i+1)*rbl_points + j] + fj * (read_ua[(i+1)*rbl_points + j + 1] - read_ua[(i+1)*rbl_points + j]);
    return low + fi * (high - low);
  endfunction

  function automatic real keeper_current(input real rbl);
    int j;
    j = below(rbl, rbl_points, 1'b1);
    return keeper_ua[j] + fraction(rbl, rbl_v[j], rbl_v[j+1]) * (keeper_ua[j+1] - keeper_ua[j]);
  endfunction

  // RBL from VDD to the sense trip: dV/dt = -(I_read(RWL(t), V) - I_keeper(V)) / C, with uA ns / fF in V;
  // returns the time from the RWL 50% crossing
  function automatic real discharge_ns();
    real t, v;
    t = edge_t[0];
    v = VDD_V;
    while (v > SENSE_TRIP_V) begin
      v = v - (read_current(rwl_at(t), v) - keeper_current(v)) * STEP_NS / RBL_CAP_FF;
      if (v > VDD_V) v = VDD_V;
      t = t + STEP_NS;
      if (t > edge_t[edge_points-1] + LONGEST_NS) $fatal(1, "the RBL never falls to the sense trip");
    end
    return t;
  endfunction

  initial begin
    for (int r = 0; r < 16; r++) memory[r] = 'x;
    Q = 'x;
    if (!(SENSE_TRIP_V > 0.0 && SENSE_TRIP_V < VDD_V) || RBL_CAP_FF <= 0.0)
      $fatal(1, "sense trip %f V or RBL capacitance %f fF out of range", SENSE_TRIP_V, RBL_CAP_FF);
    load_read_table();
    READ_ACCESS_NS = discharge_ns() + SENSE_DELAY_NS;
    READY_NS = RWL_DELAY_NS + READ_ACCESS_NS + FF_SETUP_NS;
  end

  // capture at the rising clock
  always @(posedge CLK) begin
    if (write_pending) finish_write($realtime);

    if (WE === 1'b1) begin
      write_pending = 1'b1;
      write_row = WA;
      write_data = WD;
      pulse_start = $realtime + WWL_DELAY_NS;
      pulse_planned = pulse_width(TRIM);
    end else if (WE !== 1'b0) begin
      for (int r = 0; r < 16; r++) memory[r] = 'x;
    end

    read_pending = (RE === 1'b1);
    read_row = RA;
    read_ready = $realtime + READY_NS;
    if (RE !== 1'b0 && RE !== 1'b1) Q <= 'x;
  end

  // write cut and read capture at the falling clock; Q follows after the output flip-flop's delay
  // The read is resolved before the write lands, so a read of the row being written gives X here and
  // not the new data.
  always @(negedge CLK) begin
    if (read_pending) begin
      if (write_pending && write_row == read_row)
        Q <= #(CLK_TO_Q_NS) 'x;
      else if ($realtime < read_ready || $isunknown(read_row))
        Q <= #(CLK_TO_Q_NS) 'x;
      else
        Q <= #(CLK_TO_Q_NS) memory[read_row];
    end
    read_pending = 1'b0;
    if (write_pending) finish_write($realtime);
  end

  always @(powered)
    if (!powered) begin
      Q <= 'x;
      for (int r = 0; r < 16; r++) memory[r] = 'x;
    end

endmodule
