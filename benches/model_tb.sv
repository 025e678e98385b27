// Icarus wrapper that times the wispram model's reads of one word at three trim codes

`timescale 1ns/1ps

module wispram_model_tb #(
  parameter real T_CLK         = -1.0,
  parameter real T_DECODE      = -1.0,
  parameter real T_WL          = -1.0,
  parameter real T_REPLICA     = -1.0,
  parameter real T_TRIM_STEP   = -1.0,
  parameter real T_RESOLVE     = -1.0,
  parameter real T_OUT         = -1.0,
  parameter real SWING0_MV     = -1.0,
  parameter real SWING_STEP_MV = -1.0,
  parameter real MARGIN_MV     = -1.0,
  parameter real T_SETUP       = -1.0,
  parameter real T_HOLD        = -1.0,
  parameter int  CODE0         = 0,
  parameter int  CODE1         = 3,
  parameter int  CODE2         = 7,
  parameter int  WORD          = 0,
  parameter int  DATA          = 0
);

  localparam real PERIOD = 10.0;

  // The transistor bench's first access comes 120 ns after the start, past the 100 ns wake time
  localparam int IDLE_CYCLES = 12;

  logic        clk = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic [2:0]  trim = 3'd0;
  logic        refen = 1'b1;
  wire  [15:0] q;
  realtime     q_moved = -1.0;

  always #(PERIOD / 2) clk = ~clk;

  always @(q) q_moved = $realtime;

  wispram_model #(
    .T_CLK(T_CLK), .T_DECODE(T_DECODE), .T_WL(T_WL), .T_REPLICA(T_REPLICA), .T_TRIM_STEP(T_TRIM_STEP),
    .T_RESOLVE(T_RESOLVE), .T_OUT(T_OUT), .SWING0_MV(SWING0_MV), .SWING_STEP_MV(SWING_STEP_MV),
    .MARGIN_MV(MARGIN_MV), .T_SETUP(T_SETUP), .T_HOLD(T_HOLD)
  ) dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q), .TRIM(trim), .REFEN(refen)
  );

  // One cycle: inputs change on the falling edge, the access starts on the next rising edge
  task automatic access(input logic enable, input logic write, input logic [15:0] data, input int code,
                        output realtime rose);
    @(negedge clk);
    ce   = enable;
    we   = write;
    a    = WORD;
    d    = data;
    trim = code[2:0];
    @(posedge clk);
    rose = $realtime;
  endtask

  // A read whose Q must settle before the next rising edge, where the self-test samples it, as the transistor
  // bench counts it. CE falls at the falling edge, so that edge's cycle is an idle one.
  task automatic timed_read(input int code, input logic [15:0] expected);
    realtime rose;
    access(1'b1, 1'b0, 16'h0000, code, rose);
    @(negedge clk) ce = 1'b0;
    #(PERIOD / 2 - 0.01);
    if (q_moved <= rose)
      $display("access code=%0d ns=none q=%h expected=%h", code, q, expected);
    else
      $display("access code=%0d ns=%0.4f q=%h expected=%h", code, q_moved - rose, q, expected);
  endtask

  initial begin
    realtime rose;
    logic [15:0] word;

    repeat (IDLE_CYCLES) access(1'b0, 1'b0, 16'h0000, CODE0, rose);

    // Q is left holding the inverse of the first word read
    word = DATA[15:0];
    access(1'b1, 1'b1, ~word, CODE0, rose);
    access(1'b1, 1'b0, 16'h0000, CODE0, rose);
    access(1'b1, 1'b1, word, CODE0, rose);
    timed_read(CODE0, word);
    access(1'b1, 1'b1, ~word, CODE1, rose);
    timed_read(CODE1, ~word);
    access(1'b1, 1'b1, word, CODE2, rose);
    timed_read(CODE2, word);

    $display("model done");
    $finish;
  end

endmodule
