// March self-test engine for the NAMRA macro.
// A start pulse runs March C- in its two-port form, 96 cycles with the checkerboard background as 0 and
// its inverse as 1, in which each row's write trails its read by one cycle and never hits the row read.
// Q is registered at the rising edge after the macro drove it, and compared against the expected word
// one cycle later. The engine then raises done, with pass set when every read matched, else with the
// address and lowest bit of the first mismatch.
module namra_bist (
  input  wire        clock,
  input  wire        reset,
  input  wire        start,
  output logic       write_enable,
  output logic [3:0] write_address,
  output logic [15:0] write_data,
  output logic       read_enable,
  output logic [3:0] read_address,
  input  wire [15:0] read_data,
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic [3:0] fail_address,
  output logic [3:0] fail_bit
);

  localparam logic [6:0] LAST_STEP = 7'd95;
  localparam logic [6:0] DONE_STEP = 7'd99;

  function automatic logic [15:0] background(input logic [3:0] row);
    background = row[0] ? 16'haaaa : 16'h5555;
  endfunction

  logic [6:0] step;
  logic       issuing;

  assign issuing = busy && step <= LAST_STEP;

  // Element and row of each port, as a count of 16 per element. Reads run one step ahead of writes
  // until the turn to descending order, where the write of row 15 and its read need a cycle each.
  logic [6:0] write_step;
  logic [6:0] read_step;
  logic [2:0] write_element;
  logic [2:0] read_element;

  assign write_step    = step <= 7'd47 ? step : step - 7'd1;
  assign read_step     = step <= 7'd46 ? step + 7'd1 : step;
  assign write_element = write_step[6:4];
  assign read_element  = read_step[6:4];

  // step decode
  logic        next_write;
  logic [3:0]  next_write_address;
  logic        next_write_inverse;
  logic        next_read;
  logic [3:0]  next_read_address;
  logic        next_read_inverse;

  always_comb begin
    next_write         = issuing && step != 7'd48 && write_step <= 7'd79;
    next_write_address = write_element >= 3'd3 ? ~write_step[3:0] : write_step[3:0];
    next_write_inverse = write_element[0];
    next_read          = issuing && step != 7'd47 && read_step >= 7'd16;
    next_read_address  = read_element >= 3'd3 ? ~read_step[3:0] : read_step[3:0];
    next_read_inverse  = !read_element[0];
  end

  // read check pipeline
  logic        issued_valid, read_valid, check_valid;
  logic [3:0]  issued_address, read_row, check_address;
  logic [15:0] issued_expected, read_expected, check_expected;
  logic [15:0] captured;
  logic        failed;
  logic        mismatch;
  logic [3:0]  mismatch_bit;

  // An unknown bit from the macro counts as a mismatch, so a read that delivers X cannot pass.
  always_comb begin
    mismatch     = 1'b0;
    mismatch_bit = 4'd0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (captured[bit_index] !== check_expected[bit_index]) begin
        mismatch     = 1'b1;
        mismatch_bit = bit_index[3:0];
      end
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      busy            <= 1'b0;
      done            <= 1'b0;
      pass            <= 1'b0;
      step            <= 7'd0;
      failed          <= 1'b0;
      fail_address    <= 4'd0;
      fail_bit        <= 4'd0;
      write_enable    <= 1'b0;
      write_address   <= 4'd0;
      write_data      <= 16'h0000;
      read_enable     <= 1'b0;
      read_address    <= 4'd0;
      issued_valid    <= 1'b0;
      issued_address  <= 4'd0;
      issued_expected <= 16'h0000;
      read_valid      <= 1'b0;
      read_row        <= 4'd0;
      read_expected   <= 16'h0000;
      check_valid     <= 1'b0;
      check_address   <= 4'd0;
      check_expected  <= 16'h0000;
      captured        <= 16'h0000;
    end else begin
      // macro inputs
      write_enable  <= next_write;
      write_address <= next_write_address;
      write_data    <= background(next_write_address) ^ {16{next_write_inverse}};
      read_enable   <= next_read;
      read_address  <= next_read_address;

      issued_valid    <= next_read;
      issued_address  <= next_read_address;
      issued_expected <= background(next_read_address) ^ {16{next_read_inverse}};
      read_valid      <= issued_valid;
      read_row        <= issued_address;
      read_expected   <= issued_expected;

      // Q arrives late in the cycle, so it goes straight into a register before the compare.
      check_valid     <= read_valid;
      check_address   <= read_row;
      check_expected  <= read_expected;
      captured        <= read_data;

      // first failure
      if (check_valid && mismatch && !failed) begin
        failed       <= 1'b1;
        fail_address <= check_address;
        fail_bit     <= mismatch_bit;
      end

      // sequence
      if (start && !busy) begin
        busy         <= 1'b1;
        done         <= 1'b0;
        pass         <= 1'b0;
        step         <= 7'd0;
        failed       <= 1'b0;
        fail_address <= 4'd0;
        fail_bit     <= 4'd0;
      end else if (busy) begin
        step <= step + 7'd1;
        if (step == DONE_STEP) begin
          busy <= 1'b0;
          done <= 1'b1;
          pass <= !failed;
        end
      end
    end
  end

endmodule
