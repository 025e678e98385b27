// stand-in for the wispram macro in the cosim check, run by Icarus through d_cosim
// in_bits: [26] stuck, [25:23] trim, [22] clk, [21] ce, [20] we, [19:16] a, [15:0] d
// Mixed data (any word but 0000 and FFFF) reads right from code 3 up and solid data from
// code 1 up. With stuck high, bit 3 of word 9 reads 1.
`timescale 1ns/1ps

module standin (
  input  wire [26:0] in_bits,
  output reg  [15:0] q
);

  wire        stuck = in_bits[26];
  wire [2:0]  trim  = in_bits[25:23];
  wire        clk   = in_bits[22];
  wire        ce    = in_bits[21];
  wire        we    = in_bits[20];
  wire [3:0]  a     = in_bits[19:16];
  wire [15:0] d     = in_bits[15:0];

  reg  [15:0] memory [0:15];
  reg  [15:0] word;
  integer     i;

  initial begin
    q = 16'h0000;
    for (i = 0; i < 16; i = i + 1)
      memory[i] = 16'h0000;
  end

  always @(posedge clk) begin
    if (ce) begin
      if (we) begin
        memory[a] = d;
      end else begin
        word = memory[a];
        if (stuck && a == 4'd9)
          word[3] = 1'b1;
        if ((word != 16'h0000 && word != 16'hFFFF) ? (trim < 3) : (trim < 1))
          word = word ^ 16'h0100;
        q <= #2 word;
      end
    end
  end

endmodule
