// d_cosim wrapper for march, one vector each way.
//
// vlnggen can reorder the ports of the top module, so every signal travels in one input and
// one output vector. Each vector must stay within 32 bits because the Verilator shim of
// ngspice 45 tests a bit with a 32-bit int shift, and wider ports alias their upper bits.
// d_cosim lists a vector's nodes from the most significant bit, so the first node of in_bits
// is part and the first node of out_bits is report[3].
//
//   in_bits   [30] part, [29:27] element, [26:24] view, [23] clk, [22] rst_n, [21] start,
//             [20] sweep, [19] checkerboard, [18:16] code, [15:0] q
//   out_bits  [31:28] report, [27] no_guard, [26] fail, [25] pass, [24:22] trim,
//             [21] ce, [20] we, [19:16] a, [15:0] d
//
// The controller's first and last elements do not both fit, so part high runs element alone and
// part low runs from element to the end (element 0 is the whole March). A sweep ignores both.
//
// A run is done when pass or fail is high. The counts do not fit beside the macro pins, so
// view selects one nibble of the results onto report:
//
//   view  0 fail_address, 1 to 3 fail_count, 4 to 6 cycles (low nibble first),
//         7 {2'b00, no_code, done}

module march_cosim (
  input  logic [30:0] in_bits,
  output logic [31:0] out_bits
);

  logic [2:0]  view;
  logic [2:0]  element;
  logic        part;
  logic        ce, we;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  trim;
  logic        done, pass, fail, no_guard, no_code;
  logic [3:0]  fail_address;
  logic [11:0] fail_count, cycles;
  logic [31:0] results;
  logic [3:0]  report;

  assign part    = in_bits[30];
  assign element = in_bits[29:27];
  assign view    = in_bits[26:24];

  march controller (
    .clk          (in_bits[23]),
    .rst_n        (in_bits[22]),
    .start        (in_bits[21]),
    .sweep        (in_bits[20]),
    .checkerboard (in_bits[19]),
    .code         (in_bits[18:16]),
    .first        (element),
    .last         (part ? element : 3'd5),
    .q            (in_bits[15:0]),
    .ce           (ce),
    .we           (we),
    .a            (a),
    .d            (d),
    .trim         (trim),
    .done         (done),
    .pass         (pass),
    .fail         (fail),
    .no_guard     (no_guard),
    .no_code      (no_code),
    .fail_address (fail_address),
    .fail_count   (fail_count),
    .cycles       (cycles)
  );

  assign results = {2'b00, no_code, done, cycles, fail_count, fail_address};
  assign report  = results[4 * view +: 4];

  assign out_bits = {report, no_guard, fail, pass, trim, ce, we, a, d};

endmodule
