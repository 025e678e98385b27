# wispram

wispram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2, built on the 1.2 V sg13_lv devices. It holds the sequencer program and the fault log of a power-management chip, where it replaces a register file of flip-flops. The array uses the dual word-line, single bit-line 6T cell: WL connects Q to the bit line and WL2 connects QB to the same bit line. A read opens WL alone and senses the bit line single-ended against a resistor reference. A write pulls bit lines low only, in two phases, and the sense instant is self-timed by a replica bit line with a 3-bit trim.

Every block is transistors on the kit's devices. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 CLK CE WE A[3:0]  D[15:0]                TRIM[2:0]   REFEN
   |   |  |   |       |                       |          |
 +-v---v--v---v--+    |               +-------v------+ +-v----+
 | input flops   |----+-------------->|   timing     | | vref |
 +------+--------+    |               | replica col. | +--+---+
        | A           | D, DB         +--+--+--+--+--+    | VREF
 +------v-------+     |   PREB,W0EN,W1EN |  |  |  | SAE  |
 |    rowdec    |<----+--- WLEN, WL2EN --+  |  |  +----+ |
 | NAND3 + WL,  |     |                     |  |       | |
 | WL2 drivers  |  +--v---------------------v--v--+ +--v-v-----+
 +--+-------+---+  | column x16: PMOS precharge,  | | senseamp |
    | WL    | WL2  | NMOS pull-down write drivers | | x16 and  |
 +--v-------v---+  +--------------+---------------+ | out latch|
 |  array 16x16 |-- BL[15:0] -----+-----------------> +----+----+
 |  6T2W1B cell |                                          |
 +--------------+                                       Q[15:0]
```

## Results

RESULTS_TABLE

## Running it

The main job, the trim procedure and a checkerboard through the whole macro at typical:

    make sim BENCH=checkerboard CORNER=typ

The tests (the bench measurements against known answers, and the self-test controller against a stand-in memory through d_cosim):

    make test

The whole sign-off is `make signoff`, which runs `signoff run signoff/wispram.toml`. The project needs the `signoff` tool, which judges every row against the specification's limits. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the sign-off, and prints signoff/pending.

Other tools used as installed on the machine: xschem (netlists), ngspice 45 with its OSDI models and d_cosim, Verilator (the self-test library), Icarus Verilog (the stand-in memory of the cosim check), Python 3 with its standard library only.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, 100 MHz. An access starts on the rising edge and is self-timed from it. |
| CE | input | Chip enable, sampled on the rising edge. |
| WE | input | Write enable, sampled. High writes D, low reads. |
| A[3:0] | input | Word address, sampled. |
| D[15:0] | input | Write data, sampled. |
| Q[15:0] | output | Read data. Q changes only in a read and holds through writes, idle cycles and standby. |
| TRIM[2:0] | input | Sense-enable delay code, static. Code 0 is the shortest delay. |
| REFEN | input | Reference enable, static. Low is standby. CE must be low while REFEN is low and for 100 ns after it rises: a read in that time gives no valid data and a write may be lost. |
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for array and periphery. |

Inputs change on the falling edge of CLK. The first access after power-up, or after REFEN rises, must come at least 100 ns after VDD and REFEN are both up, since VREF settles within 100 ns of either.

## How it works

A read raises the selected WL and, two gate delays earlier, the replica word line, which opens five replica cells tied to 0 on a seventeenth bit line. The replica line carries a fixed MIM load and three binary-weighted MIM loads switched in by TRIM through transmission gates, so each code delays sense enable by a fixed share of the replica's own discharge, which tracks the cell current. When the replica line trips its inverter, SAE fires all sixteen amplifiers and ends the word line. Each amplifier compares its bit line with its own sample of VREF, taken on a capacitor matched to the bit line, so kickback and PREB feedthrough are common mode. Precharge restarts only when a dummy amplifier on the replica line has resolved and four more gate delays have passed.

A write runs two phases from the same edge, timed by a delay line of starved-inverter stages that reset at once when the access ends. In phase 1 WL is high and the columns writing 0 pull their bit lines low. The bit lines are then precharged again, and in phase 2 WL2 is high and the columns writing 1 pull low, so those cells take Q = 1. Every state that holds a word line also ends at its own tap of the delay line, so no state waits on the replica.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The reference is a resistor divider with a footer switch.

The trim procedure steps TRIM at 1.08 V, at -40 C and 105 C, takes the smallest code that reads a checkerboard and its inverse on the full row at both, and adds one code of guard, saturating at 7 with a no-guard flag. A procedure that finds no code fails its bench. The benches run it by bisection, one ngspice run per code.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| checkerboard | trim procedure, then a checkerboard to all words, each word read and its inverse written, all words read | function_typ, function, access, swing_low, swing_high, energy, dr1_release, dr3_vref_error, dr4_swing_at_code |
| sense | per mismatch sample, its own trim procedure, then a checkerboard and its inverse on word 0 | function_mismatch |
| march | trim procedure, then the self-test's March C- with the row-checkerboard background on the whole array, through d_cosim | march_typ |
| write_margin | the bitcell alone, DC, both sides | write_margin |
| retention | whole array and periphery in standby, current by block from separate supplies | retention, retention_stretch, retention_array, retention_replica, retention_periphery, retention_reference |
| codes | read-0 swing at all eight codes | dr4_code0, dr4_step, dr4_monotonic, dr1_release_code0 |
| sense_trip | amplifier with the real reference and a floating bit line | dr2_trip, dr2_read1 |
| vref_settle | reference after a supply ramp and after REFEN | dr3_settle_ramp, dr3_settle_refen |
| trim_start | trim procedure started 100 ns and 300 ns after the ramp | dr3_same_code |
| powerup | wake in each state of the access latch and the WE flop | dr6_idle, dr6_errors, dr6_states_set |

While the array is schematic, the benches hold one full row (word 0) and one full column (bit 0) as transistors and the other cells as lumped loads, so errors and swing are counted over those 31 cells, energy over the alternating read and write of word 0, and access over reads whose Q changes. The retention and march benches hold all 256 cells.

## Simulation budget

SIMULATION_BUDGET

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted by `make netlist` into build/netlist |
| spice/ | hand-written SPICE levels (rowdec, timing, wispram) and the array netlists that spice/array.py types out |
| rtl/ | the March C- self-test controller and its d_cosim wrapper |
| benches/ | ngspice decks and the Python command benches with their measurements (benches/sram.py) |
| tests/ | tests of the measurements, their cases in tests/cases, the planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
