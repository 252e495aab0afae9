`timescale 1ns/1ps

// Real-number model of the NAMRA macro, built from the equations of its write pulse, cell writes and
// read path. The inputs are captured at the rising clock. The write pulse starts one word-line delay
// later and is cut at the falling clock, and each cell takes its new value only if the pulse reached
// that cell's shortest writing pulse. The read is timed from the read word line through the bit-line
// discharge and the sense inverter, and Q takes the data at the falling clock.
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

  // read side, fitted at tt, 1.5 V, 27 C on the extracted array
  parameter real RWL_DELAY_NS = 0.422,
  parameter real RBL_CAP_FF = 45.88,
  parameter real READ_CURRENT_UA = 109.88,
  parameter real KEEPER_CURRENT_UA = 3.015,
  parameter real SENSE_TRIP_V = 0.830,
  parameter real SENSE_DELAY_NS = 0.166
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

  // fF * V / uA gives ns
  localparam real DISCHARGE_NS = RBL_CAP_FF * (VDD_V - SENSE_TRIP_V) / (READ_CURRENT_UA - KEEPER_CURRENT_UA);
  localparam real READ_ACCESS_NS = DISCHARGE_NS + SENSE_DELAY_NS;
  localparam real READY_NS = RWL_DELAY_NS + READ_ACCESS_NS;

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

  initial begin
    for (int r = 0; r < 16; r++) memory[r] = 'x;
    Q = 'x;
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

  // write cut and read capture at the falling clock
  // The read is resolved before the write lands, so a read of the row being written gives X here and
  // not the new data.
  always @(negedge CLK) begin
    if (read_pending) begin
      if (write_pending && write_row == read_row)
        Q <= 'x;
      else if ($realtime < read_ready || $isunknown(read_row))
        Q <= 'x;
      else
        Q <= memory[read_row];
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
