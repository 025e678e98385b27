// Self-checking Icarus bench of the March C- controller around the wispram model

`timescale 1ns/1ps

// Test timing of our own, not figures of the transistors: 2 ns access at code 0, 0.05 ns a code
`define BENCH_DELAYS .T_CLK(0.3), .T_DECODE(0.4), .T_WL(0.2), .T_REPLICA(0.5), .T_TRIM_STEP(0.05), \
                     .T_RESOLVE(0.3), .T_OUT(0.3)

module bist_tb;

  localparam int RUN_LIMIT   = 3000;
  localparam int CYCLE_LIMIT = 20000;

  // One whole March C- run: 160 operations, the drain and the decision
  localparam int RUN_CYCLES = 161;

  localparam int GOOD  = 0;
  localparam int CODE4 = 1;
  localparam int CODE7 = 2;
  localparam int NONE  = 3;

  int failures = 0;
  int cycle_count = 0;

  // Falling edge first, so the controller is reset before the models see a rising edge
  logic clk = 1'b1;

  always #5 clk = ~clk;

  // Controller
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        sweep = 1'b0;
  logic [2:0]  code = 3'd0;
  logic        checkerboard = 1'b0;
  logic [2:0]  first = 3'd0;
  logic [2:0]  last = 3'd5;
  logic [15:0] q;
  logic        ce, we;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  trim;
  logic        done, pass, fail, no_guard, no_code;
  logic [3:0]  fail_address;
  logic [11:0] fail_count;
  logic [11:0] cycles;

  march controller (
    .clk, .rst_n, .start, .sweep, .code, .checkerboard, .first, .last, .q,
    .ce, .we, .a, .d, .trim, .done, .pass, .fail, .no_guard, .no_code,
    .fail_address, .fail_count, .cycles
  );

  // Models under the controller, one selected at a time
  int          select = GOOD;
  logic        good_refen = 1'b1;
  logic [15:0] good_q, code4_q, code7_q, none_q;

  // Codes 0 to 7 give 200 to 340 mV against 180 mV
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(200.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.2), .T_HOLD(0.1))
    good (.CLK(clk), .CE(ce && select == GOOD), .WE(we), .A(a), .D(d), .Q(good_q), .TRIM(trim),
          .REFEN(good_refen));

  // Code 4 is the first to reach the margin (190 mV)
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(110.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.2), .T_HOLD(0.1))
    code4 (.CLK(clk), .CE(ce && select == CODE4), .WE(we), .A(a), .D(d), .Q(code4_q), .TRIM(trim),
           .REFEN(1'b1));

  // Code 7 alone reaches it
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(50.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.2), .T_HOLD(0.1))
    code7 (.CLK(clk), .CE(ce && select == CODE7), .WE(we), .A(a), .D(d), .Q(code7_q), .TRIM(trim),
           .REFEN(1'b1));

  // No code does (120 mV at code 7)
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(50.0), .SWING_STEP_MV(10.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.2), .T_HOLD(0.1))
    none (.CLK(clk), .CE(ce && select == NONE), .WE(we), .A(a), .D(d), .Q(none_q), .TRIM(trim),
          .REFEN(1'b1));

  always_comb
    case (select)
      GOOD:    q = good_q;
      CODE4:   q = code4_q;
      CODE7:   q = code7_q;
      default: q = none_q;
    endcase

  // Cell faults planted in the good model
  logic stuck = 1'b0;
  logic coupling = 1'b0;
  logic aggressor_written = 1'b0;

  always @(posedge clk)
    aggressor_written = coupling && ce === 1'b1 && select == GOOD && we === 1'b1 && a === 4'd3
                        && d[2] === 1'b1;

  // The model writes within the hold window, so a fix on the falling edge lands before any read
  always @(negedge clk) begin
    if (stuck)
      good.memory[5][3] = 1'b0;
    if (aggressor_written)
      good.memory[9][2] = 1'b1;
  end

  // Models driven straight from the bench, one per kind of input window
  logic        t_ce = 1'b0;
  logic        t_we = 1'b0;
  logic [3:0]  t_a = 4'd0;
  logic [15:0] t_d = 16'h0000;
  logic [2:0]  t_trim = 3'd0;
  logic        t_refen = 1'b1;
  logic [15:0] window_q, early_q, late_q;

  // Window from 0.2 ns before to 0.1 ns after the edge
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(200.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.2), .T_HOLD(0.1))
    window (.CLK(clk), .CE(t_ce), .WE(t_we), .A(t_a), .D(t_d), .Q(window_q), .TRIM(t_trim),
            .REFEN(t_refen));

  // Negative setup: from 0.1 ns to 0.3 ns after the edge
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(200.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(-0.1), .T_HOLD(0.3))
    early (.CLK(clk), .CE(t_ce), .WE(t_we), .A(t_a), .D(t_d), .Q(early_q), .TRIM(t_trim),
           .REFEN(t_refen));

  // Negative hold: from 0.3 ns to 0.1 ns before the edge
  wispram_model #(`BENCH_DELAYS, .SWING0_MV(200.0), .SWING_STEP_MV(20.0), .MARGIN_MV(180.0),
                  .T_SETUP(0.3), .T_HOLD(-0.1))
    late (.CLK(clk), .CE(t_ce), .WE(t_we), .A(t_a), .D(t_d), .Q(late_q), .TRIM(t_trim),
          .REFEN(t_refen));

  // Results
  task automatic finish_bench();
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      $display("passed: %s", what);
    end else begin
      failures++;
      $display("FAILED: %s", what);
    end
  endtask

  // A hung controller or bench must not pass
  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count > CYCLE_LIMIT) begin
      check($sformatf("bench ends within %0d cycles", CYCLE_LIMIT), 1'b0);
      finish_bench();
    end
  end

  // Controller runs. Control inputs change on the rising edge, since the controller samples
  // them on the falling one.
  task automatic run_march(input int target, input logic sweep_mode, input logic [2:0] run_code,
                           input logic mixed, input logic [2:0] first_element,
                           input logic [2:0] last_element);
    int waited;
    @(posedge clk);
    select       = target;
    sweep        = sweep_mode;
    code         = run_code;
    checkerboard = mixed;
    first        = first_element;
    last         = last_element;
    start        = 1'b1;
    @(negedge clk);
    @(posedge clk);
    start  = 1'b0;
    waited = 0;
    while (done !== 1'b1) begin
      @(posedge clk);
      waited++;
      if (waited > RUN_LIMIT) begin
        check($sformatf("March run ends within %0d cycles", RUN_LIMIT), 1'b0);
        finish_bench();
      end
    end
  endtask

  function automatic string outcome();
    return $sformatf({"done %b, pass %b, fail %b, no_guard %b, no_code %b, trim %0d, ",
                      "fail_address %0d, fail_count %0d, cycles %0d"},
                     done, pass, fail, no_guard, no_code, trim, fail_address, fail_count, cycles);
  endfunction

  function automatic logic passed_run(input int run_cycles);
    return done === 1'b1 && pass === 1'b1 && fail === 1'b0 && fail_count === 12'd0
           && cycles === 12'(run_cycles);
  endfunction

  // A sweep counts the failing reads of every code it tried
  function automatic logic passed_sweep(input int run_cycles);
    return done === 1'b1 && pass === 1'b1 && fail === 1'b0 && cycles === 12'(run_cycles);
  endfunction

  function automatic logic failed_run();
    return done === 1'b1 && pass === 1'b0 && fail === 1'b1;
  endfunction

  // Direct accesses, called on a falling edge and returning on the next one
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    t_ce = 1'b1;
    t_we = write;
    t_a  = address;
    t_d  = data;
    @(negedge clk);
    t_ce = 1'b0;
    t_we = 1'b0;
  endtask

  function automatic logic all_read(input logic [15:0] expected);
    return window_q === expected && early_q === expected && late_q === expected;
  endfunction

  function automatic logic all_hold(input logic [3:0] address, input logic [15:0] expected);
    return window.memory[address] === expected && early.memory[address] === expected
           && late.memory[address] === expected;
  endfunction

  function automatic string shown(input logic [15:0] word);
    if ($isunknown(word))
      return $sformatf("%h", word);
    return $sformatf("%04h", word);
  endfunction

  // One move of an input against the edge, with what each window must make of it
  task automatic moved(input string what, input logic [15:0] got, input logic [15:0] expected,
                       input real shift, input string span);
    check($sformatf("%s moved %0.2f ns from the edge, %s window: %s, expected %s", what, shift,
                    span, shown(got), shown(expected)), got === expected);
  endtask

  real rose;
  real shifts [7] = '{-0.35, -0.25, -0.15, -0.05, 0.05, 0.2, 0.35};
  logic [15:0] read_window [7] = '{16'h2222, 16'h2222, 'x, 'x, 'x, 16'h1111, 16'h1111};
  logic [15:0] read_early [7]  = '{16'h2222, 16'h2222, 16'h2222, 16'h2222, 16'h2222, 'x, 16'h1111};
  logic [15:0] read_late [7]   = '{16'h2222, 'x, 'x, 16'h1111, 16'h1111, 16'h1111, 16'h1111};
  real write_shifts [4] = '{-0.25, -0.15, 0.05, 0.2};
  logic [15:0] write_window [4] = '{16'h5555, 'x, 'x, 16'haaaa};
  logic [15:0] write_early [4]  = '{16'h5555, 16'h5555, 16'h5555, 'x};
  logic [15:0] write_late [4]   = '{'x, 'x, 16'haaaa, 16'haaaa};
  logic all_x;

  initial begin
    // Reset, then the 100 ns of wake time after power-up
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (12) @(posedge clk);

    // a. Fault-free March C- at a passing code
    run_march(GOOD, 1'b0, 3'd3, 1'b0, 3'd0, 3'd5);
    check({"March C- at code 3, solid data: ", outcome()}, passed_run(RUN_CYCLES));
    run_march(GOOD, 1'b0, 3'd3, 1'b1, 3'd0, 3'd5);
    check({"March C- at code 3, checkerboard: ", outcome()}, passed_run(RUN_CYCLES));

    // b. Word 5 bit 3 stuck at 0. The first r1 of up(r1,w0) at word 5 is the first to read it
    // wrong, in either background.
    stuck = 1'b1;
    run_march(GOOD, 1'b0, 3'd3, 1'b0, 3'd0, 3'd5);
    check({"stuck-at-0 at word 5 bit 3, solid data, fails at word 5: ", outcome()},
          failed_run() && fail_address === 4'd5);
    run_march(GOOD, 1'b0, 3'd3, 1'b1, 3'd0, 3'd5);
    check({"stuck-at-0 at word 5 bit 3, checkerboard, fails at word 5: ", outcome()},
          failed_run() && fail_address === 4'd5);
    stuck = 1'b0;

    // c. Writing 1 to word 3 bit 2 sets word 9 bit 2. With solid data the w1 of up(r0,w1) at word 3
    // sets it, and the r0 at word 9 in the same element fails. With the checkerboard that bit is 1
    // in the 0 background of both words, so the w0 of up(r1,w0) at word 3 sets it while word 9
    // holds its 1 background, and the r1 at word 9 fails. The first failing address is 9 in both.
    coupling = 1'b1;
    run_march(GOOD, 1'b0, 3'd3, 1'b0, 3'd0, 3'd5);
    check({"coupling from word 3 bit 2 to word 9 bit 2, solid data, fails at word 9: ", outcome()},
          failed_run() && fail_address === 4'd9);
    run_march(GOOD, 1'b0, 3'd3, 1'b1, 3'd0, 3'd5);
    check({"coupling from word 3 bit 2 to word 9 bit 2, checkerboard, fails at word 9: ",
           outcome()}, failed_run() && fail_address === 4'd9);
    coupling = 1'b0;

    // d. Sweeps. Each code that fails costs one checkerboard run, and the passing code one
    // checkerboard and one solid run.
    run_march(CODE4, 1'b1, 3'd0, 1'b0, 3'd0, 3'd5);
    check({"sweep with code 4 the first to pass gives code 5 with guard: ", outcome()},
          passed_sweep(6 * RUN_CYCLES) && trim === 3'd5 && no_guard === 1'b0 && no_code === 1'b0);
    run_march(CODE7, 1'b1, 3'd0, 1'b0, 3'd0, 3'd5);
    check({"sweep with code 7 the first to pass gives code 7 and no_guard: ", outcome()},
          done === 1'b1 && trim === 3'd7 && no_guard === 1'b1 && no_code === 1'b0
          && cycles === 12'(9 * RUN_CYCLES));
    run_march(NONE, 1'b1, 3'd0, 1'b0, 3'd0, 3'd5);
    check({"sweep with no passing code fails with no_code: ", outcome()},
          failed_run() && no_code === 1'b1 && no_guard === 1'b0 && cycles === 12'(8 * RUN_CYCLES));

    // e. Unknown reads must fail the compare
    @(posedge clk) good_refen = 1'b0;
    run_march(GOOD, 1'b0, 3'd3, 1'b0, 3'd0, 3'd1);
    check({"March C- elements 0 and 1 with REFEN low fail at word 0: ", outcome()},
          failed_run() && fail_address === 4'd0);
    run_march(CODE4, 1'b0, 3'd0, 1'b1, 3'd0, 3'd5);
    check({"March C- at code 0, below the margin, fails: ", outcome()}, failed_run());
    run_march(CODE4, 1'b0, 3'd4, 1'b1, 3'd0, 3'd5);
    check({"March C- at code 4, the first at the margin, passes: ", outcome()},
          passed_run(RUN_CYCLES));

    // f. Standby and wake, on the directly driven models
    @(negedge clk);
    access(1'b1, 4'd2, 16'h1234);
    access(1'b0, 4'd2, 16'h0000);
    check($sformatf("read after wake: %s %s %s", shown(window_q), shown(early_q), shown(late_q)),
          all_read(16'h1234));
    access(1'b1, 4'd3, 16'h3333);
    access(1'b1, 4'd4, 16'h4444);
    access(1'b1, 4'd6, 16'h6666);
    @(negedge clk);
    check("Q holds through writes and an idle cycle", all_read(16'h1234));

    t_refen = 1'b0;
    access(1'b0, 4'd3, 16'h0000);
    check($sformatf("read with REFEN low: %s %s %s", shown(window_q), shown(early_q),
                    shown(late_q)), all_read('x));
    access(1'b1, 4'd4, 16'h4040);
    check("write with REFEN low leaves its word unknown", all_hold(4'd4, 'x));

    t_refen = 1'b1;
    rose    = $realtime;
    access(1'b0, 4'd2, 16'h0000);
    check("read 5 ns after REFEN rises is unknown", all_read('x));
    access(1'b1, 4'd6, 16'h6060);
    check("write 15 ns after REFEN rises leaves its word unknown", all_hold(4'd6, 'x));
    while ($realtime + 10.0 < rose + 100.0)
      @(negedge clk);
    access(1'b0, 4'd3, 16'h0000);
    check($sformatf("read %0.1f ns after REFEN rises is unknown", $realtime - 5.0 - rose),
          all_read('x));
    access(1'b0, 4'd3, 16'h0000);
    check($sformatf("read %0.1f ns after REFEN rises: %s %s %s", $realtime - 5.0 - rose,
                    shown(window_q), shown(early_q), shown(late_q)), all_read(16'h3333));
    access(1'b0, 4'd4, 16'h0000);
    check("word written in standby reads unknown after wake", all_read('x));
    access(1'b0, 4'd6, 16'h0000);
    check("word written during wake reads unknown after it", all_read('x));

    // Access time at code 4: 2.0 ns plus four steps of 0.05 ns
    t_trim = 3'd4;
    access(1'b1, 4'd7, 16'h7777);
    access(1'b0, 4'd2, 16'h0000);
    t_ce = 1'b1;
    t_a  = 4'd7;
    @(posedge clk);
    #2.19 check("Q still holds 1234 at 2.19 ns into a read at code 4", all_read(16'h1234));
    #0.02 check("Q holds 7777 at 2.21 ns into a read at code 4", all_read(16'h7777));
    @(negedge clk);
    t_ce   = 1'b0;
    t_trim = 3'd0;

    // g. Setup and hold. A moves from word 1 to word 2 around the edge of a read.
    access(1'b1, 4'd1, 16'h1111);
    access(1'b1, 4'd2, 16'h2222);
    foreach (shifts[i]) begin
      t_ce = 1'b1;
      t_we = 1'b0;
      t_a  = 4'd1;
      #(5.0 + shifts[i]) t_a = 4'd2;
      @(negedge clk);
      t_ce = 1'b0;
      moved("A of a read", window_q, read_window[i], shifts[i], "[-0.2, 0.1] ns");
      moved("A of a read", early_q, read_early[i], shifts[i], "[0.1, 0.3] ns");
      moved("A of a read", late_q, read_late[i], shifts[i], "[-0.3, -0.1] ns");
      @(negedge clk);
    end

    // D moves from aaaa to 5555, once inside each window
    foreach (write_shifts[i]) begin
      t_ce = 1'b1;
      t_we = 1'b1;
      t_a  = 4'd10;
      t_d  = 16'haaaa;
      #(5.0 + write_shifts[i]) t_d = 16'h5555;
      @(negedge clk);
      t_ce = 1'b0;
      t_we = 1'b0;
      moved("D of a write", window.memory[10], write_window[i], write_shifts[i], "[-0.2, 0.1] ns");
      moved("D of a write", early.memory[10], write_early[i], write_shifts[i], "[0.1, 0.3] ns");
      moved("D of a write", late.memory[10], write_late[i], write_shifts[i], "[-0.3, -0.1] ns");
      @(negedge clk);
    end

    // CE rises at the edge of a read of word 2: an access that may or may not have happened
    access(1'b0, 4'd1, 16'h0000);
    t_a = 4'd2;
    #5.0 t_ce = 1'b1;
    @(negedge clk);
    t_ce = 1'b0;
    moved("CE of a read", window_q, 'x, 0.0, "[-0.2, 0.1] ns");
    moved("CE of a read", early_q, 16'h2222, 0.0, "[0.1, 0.3] ns");
    moved("CE of a read", late_q, 16'h1111, 0.0, "[-0.3, -0.1] ns");

    // A of a write moves at the edge from word 11 to word 12
    @(negedge clk);
    t_ce = 1'b1;
    t_we = 1'b1;
    t_a  = 4'd11;
    t_d  = 16'hbbbb;
    #5.0 t_a = 4'd12;
    @(negedge clk);
    t_ce = 1'b0;
    t_we = 1'b0;
    all_x = 1'b1;
    for (int i = 0; i < 16; i++)
      all_x &= window.memory[i] === 'x;
    check("A of a write moved inside the [-0.2, 0.1] ns window leaves every word unknown", all_x);
    check("A of a write moved before the [0.1, 0.3] ns window writes word 12",
          early.memory[12] === 16'hbbbb && early.memory[11] === 'x);
    check("A of a write moved after the [-0.3, -0.1] ns window writes word 11",
          late.memory[11] === 16'hbbbb && late.memory[12] === 'x);

    finish_bench();
  end

endmodule
