// Flip-flop register store with the macro's ports, for the area comparison in the datasheet.
// A write stores D in word A on the rising edge of CLK, and a read loads word A into Q on the
// same edge. Q holds through writes and idle cycles, as the macro's does.

module ffstore (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic [15:0] words [16];

  always_ff @(posedge CLK) begin
    if (CE && WE)
      words[A] <= D;
    if (CE && !WE)
      Q <= words[A];
  end

endmodule
