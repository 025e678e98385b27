// Reset test of the March C- controller: every output known after reset, whatever the inputs
`timescale 1ns / 1ps

module bist_reset_tb;

  localparam int PERIOD = 10;
  localparam int TRIALS = 40;
  localparam int RESET_CYCLES = 24;
  localparam int RELEASE_CYCLES = 4;
  localparam int BUSY_CYCLES = 30;
  localparam int REPORTED = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic        sweep;
  logic [2:0]  code;
  logic        checkerboard;
  logic [2:0]  first;
  logic [2:0]  last;
  logic [15:0] q;

  logic        ce;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  trim;
  logic        done;
  logic        pass;
  logic        fail;
  logic        no_guard;
  logic        no_code;
  logic [3:0]  fail_address;
  logic [11:0] fail_count;
  logic [11:0] cycles;

  integer seed = 20261226;
  integer unknowns = 0;
  integer checks = 0;
  integer trial;
  integer cycle;

  march dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [57:0] outputs = {ce, we, a, d, trim, done, pass, fail, no_guard, no_code,
                         fail_address, fail_count, cycles};

  // Count unknown output bits, and name the first few on stderr
  task automatic check_outputs(input string where);
    integer found;
    found = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        found++;
    if (found > 0 && unknowns < REPORTED)
      $fdisplay(32'h8000_0002, "trial %0d, %s at %0d ns: %0d unknown bits in %b",
                trial, where, $time, found, outputs);
    unknowns += found;
    checks++;
  endtask

  task automatic drive_unknown();
    {start, sweep, code, checkerboard, first, last, q} = 'x;
  endtask

  task automatic drive_random(input logic start_allowed);
    start        = start_allowed ? $random(seed) : 1'b0;
    sweep        = $random(seed);
    code         = $random(seed);
    checkerboard = $random(seed);
    first        = $random(seed);
    last         = $random(seed);
    q            = $random(seed);
  endtask

  initial begin
    rst_n = 1'b0;
    drive_unknown();

    for (trial = 0; trial < TRIALS; trial++) begin
      // Reset, first with unknown inputs, then with random ones changing at both edges
      rst_n = 1'b0;
      #1 check_outputs("reset asserted");
      for (cycle = 0; cycle < RESET_CYCLES; cycle++) begin
        if (cycle < 4)
          drive_unknown();
        else
          drive_random(1'b1);
        @(posedge clk) #1 check_outputs("in reset, after rise");
        if (cycle >= 4)
          drive_random(1'b1);
        @(negedge clk) #1 check_outputs("in reset, after fall");
      end

      // Release a quarter period after a rising edge, clear of both edges, with start low
      drive_random(1'b0);
      @(posedge clk) #(PERIOD / 4) rst_n = 1'b1;
      for (cycle = 0; cycle < RELEASE_CYCLES; cycle++) begin
        @(negedge clk) #1 check_outputs("released, after fall");
        drive_random(1'b0);
        @(posedge clk) #1 check_outputs("released, after rise");
        drive_random(1'b0);
      end

      // Run with random inputs so that the next reset lands in a busy state
      for (cycle = 0; cycle < BUSY_CYCLES; cycle++) begin
        @(negedge clk) #1 drive_random(1'b1);
        @(posedge clk) #1 drive_random(1'b1);
      end
      #(trial % PERIOD);
    end

    $display("unknowns = %0d", unknowns);
    $fdisplay(32'h8000_0002, "%0d checks of %0d output bits", checks, $bits(outputs));
    $finish;
  end

endmodule
