// March C- self-test for the wispram macro.
// A run walks {w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0} over the 16 words at one
// trim code, with solid or row-checkerboard data, from element first to element last, so that a
// tester can hold the array in standby between elements. Operations launch from falling-edge
// registers, and each read is compared on the rising edge after the one that sampled it. In sweep
// mode we step the code up from 0 over all six elements and keep the smallest code that passes
// both backgrounds, plus one.

module march (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        sweep,
  input  logic [2:0]  code,
  input  logic        checkerboard,
  input  logic [2:0]  first,
  input  logic [2:0]  last,
  input  logic [15:0] q,
  output logic        ce,
  output logic        we,
  output logic [3:0]  a,
  output logic [15:0] d,
  output logic [2:0]  trim,
  output logic        done,
  output logic        pass,
  output logic        fail,
  output logic        no_guard,
  output logic        no_code,
  output logic [3:0]  fail_address,
  output logic [11:0] fail_count,
  output logic [11:0] cycles
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] RUN    = 2'd1;
  localparam logic [1:0] DRAIN  = 2'd2;
  localparam logic [1:0] DECIDE = 2'd3;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // Word w holds 0xAAAA (w even) or 0x5555 (w odd) for a 0 on the checkerboard
  function automatic logic [15:0] pattern(input logic value, input logic odd,
                                          input logic mixed_data);
    logic [15:0] background;
    background = mixed_data ? (odd ? 16'h5555 : 16'hAAAA) : 16'h0000;
    return {16{value}} ^ background;
  endfunction

  // Falling-edge state
  logic [1:0]  state;
  logic        start_last;
  logic        sweeping;
  logic        mixed;
  logic        run_fail;
  logic [2:0]  last_element;
  logic [2:0]  element;
  logic        second;
  logic [3:0]  address;

  // Rising-edge compare
  logic        check;
  logic [15:0] expected;
  logic [3:0]  check_address;
  logic        mismatch;
  logic [3:0]  mismatch_address;

  // Next state
  logic [1:0]  state_next;
  logic        sweeping_next;
  logic        mixed_next;
  logic [2:0]  trim_next;
  logic [2:0]  first_clamped;
  logic [2:0]  last_clamped;
  logic [2:0]  first_next;
  logic [2:0]  last_next;
  logic        issue;
  logic        restart;
  logic        finish;
  logic        found;
  logic        result_fail;
  logic [2:0]  issue_element;
  logic        issue_second;
  logic [3:0]  issue_address;
  logic        issue_pair;
  logic        issue_down;
  logic        issue_read;
  logic        issue_value;
  logic        issue_last;
  logic        issue_end;
  logic [3:0]  start_address;
  logic [2:0]  element_next;
  logic        second_next;
  logic [3:0]  address_next;

  // Elements past the last read as the last, and a last before the first runs the first alone
  always_comb begin
    first_clamped = (first > LAST_ELEMENT) ? LAST_ELEMENT : first;
    last_clamped  = (last > LAST_ELEMENT) ? LAST_ELEMENT : last;
    if (last_clamped < first_clamped)
      last_clamped = first_clamped;
  end

  always_comb begin
    state_next    = state;
    sweeping_next = sweeping;
    mixed_next    = mixed;
    trim_next     = trim;
    first_next    = 3'd0;
    last_next     = last_element;
    restart       = 1'b0;
    finish        = 1'b0;
    found         = 1'b0;
    // The last read of a run is compared after DRAIN, so DECIDE adds its mismatch here
    result_fail   = run_fail | mismatch;

    // Start, or the end of a run
    case (state)
      IDLE: begin
        if (start && !start_last) begin
          restart       = 1'b1;
          sweeping_next = sweep;
          mixed_next    = sweep ? 1'b1 : checkerboard;
          trim_next     = sweep ? 3'd0 : code;
          first_next    = sweep ? 3'd0 : first_clamped;
          last_next     = sweep ? LAST_ELEMENT : last_clamped;
        end
      end
      DRAIN: state_next = DECIDE;
      // A sweep runs mixed data first at each code, since it is the background that fails
      DECIDE: begin
        if (!sweeping) begin
          finish = 1'b1;
        end else if (!result_fail && mixed) begin
          restart    = 1'b1;
          mixed_next = 1'b0;
        end else if (!result_fail) begin
          finish    = 1'b1;
          found     = 1'b1;
          trim_next = (trim == 3'd7) ? 3'd7 : trim + 3'd1;
        end else if (trim == 3'd7) begin
          finish = 1'b1;
        end else begin
          restart    = 1'b1;
          mixed_next = 1'b1;
          trim_next  = trim + 3'd1;
        end
      end
      default: ;
    endcase

    if (finish)
      state_next = IDLE;

    // Operation issued at this edge. A sweep restarts at element 0, which first_next holds.
    start_address = (first_next == 3'd3 || first_next == 3'd4) ? 4'd15 : 4'd0;
    issue         = restart || (state == RUN);
    issue_element = restart ? first_next : element;
    issue_second  = restart ? 1'b0 : second;
    issue_address = restart ? start_address : address;

    issue_pair  = (issue_element != 3'd0) && (issue_element != LAST_ELEMENT);
    issue_down  = (issue_element == 3'd3) || (issue_element == 3'd4);
    issue_read  = (issue_element == LAST_ELEMENT) || (issue_pair && !issue_second);
    issue_value = issue_pair && ((issue_element == 3'd1 || issue_element == 3'd3) == issue_second);
    issue_last  = issue_down ? (issue_address == 4'd0) : (issue_address == 4'd15);
    issue_end   = issue_last && !(issue_pair && !issue_second);

    // Step to the next operation
    element_next = issue_element;
    second_next  = 1'b0;
    address_next = issue_address;
    if (issue_pair && !issue_second)
      second_next = 1'b1;
    else if (!issue_last)
      address_next = issue_down ? issue_address - 4'd1 : issue_address + 4'd1;
    else if (issue_element != last_next) begin
      element_next = issue_element + 3'd1;
      address_next = (element_next == 3'd3 || element_next == 3'd4) ? 4'd15 : 4'd0;
    end

    if (issue)
      state_next = (issue_element == last_next && issue_end) ? DRAIN : RUN;
  end

  // Launch on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      start_last   <= 1'b0;
      sweeping     <= 1'b0;
      mixed        <= 1'b0;
      run_fail     <= 1'b0;
      last_element <= LAST_ELEMENT;
      element      <= 3'd0;
      second       <= 1'b0;
      address      <= 4'd0;
      ce           <= 1'b0;
      we           <= 1'b0;
      a            <= 4'd0;
      d            <= 16'h0000;
      trim         <= 3'd0;
      done         <= 1'b0;
      pass         <= 1'b0;
      fail         <= 1'b0;
      no_guard     <= 1'b0;
      no_code      <= 1'b0;
      fail_address <= 4'd0;
      fail_count   <= 12'd0;
      cycles       <= 12'd0;
    end else begin
      start_last   <= start;
      state        <= state_next;
      sweeping     <= sweeping_next;
      mixed        <= mixed_next;
      trim         <= trim_next;
      last_element <= last_next;
      element      <= element_next;
      second       <= second_next;
      address      <= address_next;

      ce <= issue;
      we <= issue && !issue_read;
      if (issue) begin
        a <= issue_address;
        d <= pattern(issue_value, issue_address[0], mixed_next);
      end

      // Failing reads, over every run since start. At most 16 runs of 161 cycles fit in a
      // sweep, so neither count can wrap.
      if (state != IDLE && mismatch) begin
        fail_count <= fail_count + 12'd1;
        if (fail_count == 12'd0)
          fail_address <= mismatch_address;
      end

      if (state == IDLE && restart) begin
        done         <= 1'b0;
        pass         <= 1'b0;
        fail         <= 1'b0;
        no_guard     <= 1'b0;
        no_code      <= 1'b0;
        fail_address <= 4'd0;
        fail_count   <= 12'd0;
        cycles       <= 12'd1;
      end else if (state != IDLE && !finish) begin
        cycles <= cycles + 12'd1;
      end

      if (restart)
        run_fail <= 1'b0;
      else if (state != IDLE && mismatch)
        run_fail <= 1'b1;

      if (finish) begin
        done     <= 1'b1;
        pass     <= !result_fail || found;
        fail     <= result_fail && !found;
        no_guard <= found && (trim == 3'd7);
        no_code  <= sweeping && result_fail && !found;
      end
    end
  end

  // Compare on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check            <= 1'b0;
      expected         <= 16'h0000;
      check_address    <= 4'd0;
      mismatch         <= 1'b0;
      mismatch_address <= 4'd0;
    end else begin
      // Reads drive D with the expected word. Case inequality fails an unknown Q.
      mismatch         <= check && (q !== expected);
      mismatch_address <= check_address;
      check            <= ce && !we;
      expected         <= d;
      check_address    <= a;
    end
  end

endmodule
