// Timed behavioural model of the wispram macro for chip simulation.
// The inputs are taken at the end of their setup and hold window after the rising CLK edge, and a
// read drives Q after the sum of the block delays from that edge. A read gives X when the trim code
// leaves too little swing, in standby or wake, or after a timing violation, and a write in standby
// or wake or with a violation leaves its word X.

`timescale 1ns/1ps

module wispram_model #(
  // Block delays, ns, from the transistor benches of the corner
  parameter real T_CLK         = -1.0,
  parameter real T_DECODE      = -1.0,
  parameter real T_WL          = -1.0,
  parameter real T_REPLICA     = -1.0,
  parameter real T_TRIM_STEP   = -1.0,
  parameter real T_RESOLVE     = -1.0,
  parameter real T_OUT         = -1.0,

  // Read-0 swing at SAE and the reference margin, mV
  parameter real SWING0_MV     = -1.0,
  parameter real SWING_STEP_MV = -1.0,
  parameter real MARGIN_MV     = -1.0,

  // Input window, ns. A negative setup lets an input change that long after the edge.
  parameter real T_SETUP       = -1.0,
  parameter real T_HOLD        = -1.0,

  // Port rule: no access within this time of REFEN rising, ns
  parameter real T_WAKE        = 100.0
) (
`ifdef USE_POWER_PINS
  inout  wire        VDD,
  inout  wire        VSS,
`endif
  input  wire        CLK,
  input  wire        CE,
  input  wire        WE,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  output logic [15:0] Q,
  input  wire [2:0]  TRIM,
  input  wire        REFEN
);

  localparam real UNSET = -1.0;

  // A negative hold puts the whole window before the edge, so we look at the inputs through a
  // transport delay of that much and close the window at or after the edge.
  localparam real LAG          = (T_HOLD < 0.0) ? -T_HOLD : 0.0;
  localparam real WINDOW_START = LAG - T_SETUP;
  localparam real WINDOW_END   = LAG + T_HOLD;

  logic [15:0] memory [0:15];

  // Parameter check
  string missing = "";

  initial begin
    if (T_CLK == UNSET)         missing = {missing, " T_CLK"};
    if (T_DECODE == UNSET)      missing = {missing, " T_DECODE"};
    if (T_WL == UNSET)          missing = {missing, " T_WL"};
    if (T_REPLICA == UNSET)     missing = {missing, " T_REPLICA"};
    if (T_TRIM_STEP == UNSET)   missing = {missing, " T_TRIM_STEP"};
    if (T_RESOLVE == UNSET)     missing = {missing, " T_RESOLVE"};
    if (T_OUT == UNSET)         missing = {missing, " T_OUT"};
    if (SWING0_MV == UNSET)     missing = {missing, " SWING0_MV"};
    if (SWING_STEP_MV == UNSET) missing = {missing, " SWING_STEP_MV"};
    if (MARGIN_MV == UNSET)     missing = {missing, " MARGIN_MV"};
    if (T_SETUP == UNSET)       missing = {missing, " T_SETUP"};
    if (T_HOLD == UNSET)        missing = {missing, " T_HOLD"};
    if (missing != "")
      $fatal(1, "%m: parameters left unset:%s", missing);
    if (T_SETUP + T_HOLD < 0.0)
      $fatal(1, "%m: T_SETUP %0.3f ns and T_HOLD %0.3f ns leave no window", T_SETUP, T_HOLD);
    if (T_CLK + T_DECODE + T_WL + T_REPLICA + T_RESOLVE + T_OUT < WINDOW_END)
      $fatal(1, "%m: the access at code 0 ends before the hold window closes");
  end

  // Inputs as the window sees them, and the time each last changed
  logic        ce_seen;
  logic        we_seen;
  logic [3:0]  a_seen;
  logic [15:0] d_seen;
  realtime     ce_moved = -1.0e9;
  realtime     we_moved = -1.0e9;
  realtime     a_moved  = -1.0e9;
  realtime     d_moved  = -1.0e9;

  // A variable initialised in its declaration gives no event at time 0, so copy the inputs once
  initial begin
    ce_seen = CE;
    we_seen = WE;
    a_seen  = A;
    d_seen  = D;
  end

  always @(CE) ce_seen <= #(LAG) CE;
  always @(WE) we_seen <= #(LAG) WE;
  always @(A)  a_seen  <= #(LAG) A;
  always @(D)  d_seen  <= #(LAG) D;

  always @(ce_seen) ce_moved = $realtime;
  always @(we_seen) we_moved = $realtime;
  always @(a_seen)  a_moved  = $realtime;
  always @(d_seen)  d_moved  = $realtime;

  // Wake time, counted from time 0 until REFEN first rises
  realtime refen_rose = 0.0;

  always @(posedge REFEN) refen_rose = $realtime;

  // Access state
  realtime     edge_time;
  realtime     opened;
  realtime     t_sense;
  realtime     t_access;
  real         swing_mv;
  logic [2:0]  code;
  logic [2:0]  warned_code;
  logic        warned = 1'b0;
  logic        ce_late, we_late, a_late, d_late;
  logic        late;
  logic        may_access, may_read, may_write, certain;
  logic        standby, waking, low_swing, lost;
  logic [15:0] word;
  string       why;

  always @(posedge CLK) begin
    edge_time = $realtime;
    #(WINDOW_END);

    // Setup and hold
    opened  = edge_time + WINDOW_START;
    ce_late = ce_moved > opened;
    we_late = we_moved > opened;
    a_late  = a_moved > opened;
    d_late  = d_moved > opened;
    late    = ce_late || we_late || a_late || d_late;

    // What the flops may have taken
    may_access = ce_seen !== 1'b0 || ce_late;
    may_read   = may_access && (we_seen !== 1'b1 || we_late);
    may_write  = may_access && (we_seen !== 1'b0 || we_late);
    certain    = ce_seen === 1'b1 && !$isunknown(we_seen) && !ce_late && !we_late;

    // Reference and trim. A write does not wait on the replica, so the swing bears on reads alone.
    standby   = REFEN !== 1'b1;
    waking    = !standby && edge_time - refen_rose < T_WAKE;
    code      = TRIM;
    swing_mv  = SWING0_MV + code * SWING_STEP_MV;
    low_swing = $isunknown(code) || swing_mv < MARGIN_MV;

    // Read access
    t_sense  = T_REPLICA + code * T_TRIM_STEP;
    t_access = T_CLK
             + T_DECODE
             + T_WL
             + t_sense
             + T_RESOLVE
             + T_OUT;

    // Any violation voids the access, D on a read as well, to stay on the pessimistic side
    lost = late || !certain || standby || waking || $isunknown(a_seen);

    why = "";
    if (may_access) begin
      if (late) begin
        why = {why, " setup or hold violation on"};
        if (ce_late) why = {why, " CE"};
        if (we_late) why = {why, " WE"};
        if (a_late)  why = {why, " A"};
        if (d_late)  why = {why, " D"};
        why = {why, ","};
      end
      if (!late && !certain)
        why = {why, " CE or WE unknown,"};
      if ($isunknown(a_seen))
        why = {why, " A unknown,"};
      if (standby)
        why = {why, " REFEN low,"};
      if (waking)
        why = {why, $sformatf(" %0.3f ns after REFEN rose, within the %0.1f ns wake time,",
                              edge_time - refen_rose, T_WAKE)};
    end
    // Low swing is reported once for each code, since a sweep reads at every code
    if (may_read && low_swing && (!warned || code !== warned_code)) begin
      why = {why, $sformatf(" TRIM %b gives %0.1f mV of swing against a %0.1f mV margin,", code,
                            swing_mv, MARGIN_MV)};
      warned_code = code;
      warned      = 1'b1;
    end

    if (may_write) begin
      if (a_late || $isunknown(a_seen)) begin
        for (int i = 0; i < 16; i++)
          memory[i] = 'x;
        why = {why, " every word is now unknown,"};
      end else if (lost) begin
        memory[a_seen] = 'x;
        why = {why, $sformatf(" word %0d is now unknown,", a_seen)};
      end else begin
        memory[a_seen] = d_seen;
      end
    end

    if (may_read) begin
      word = (lost || low_swing) ? 'x : memory[a_seen];
      if (lost)
        why = {why, " Q is unknown,"};
      Q <= #(t_access - WINDOW_END) word;
    end

    if (why != "")
      $display("%m: access at %0.3f ns:%s", edge_time, why.substr(0, why.len() - 2));
  end

endmodule
