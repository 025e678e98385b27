# wispram

wispram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2, built on the 1.2 V sg13_lv devices. It holds the sequencer program and the fault log of a power-management chip, where it replaces a register file of flip-flops. The array uses the dual word-line, single bit-line 6T cell: WL connects Q to the bit line and WL2 connects QB to the same bit line. A read opens WL alone and senses the bit line single-ended against a resistor reference. A write pulls bit lines low only, in two phases, and the sense instant is self-timed by a replica bit line with a 3-bit trim.

Every block is transistors on the kit's devices. The array and the replica column are drawn, and every bench simulates their extraction. The periphery is not drawn yet, so its wiring is the schematic's estimate. The datasheet (doc/datasheet.md) gives the macro's ports, timing, power and area for a chip team, with its curves.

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

All figures below, every row at every corner, come from one run: `.ci/run` on a clean clone of commit 352f2fe on 2026-12-26 (signoff 1.6c, 8 cores), which ended SIGNOFF OPEN for the macro, with its one unmet row, its one part not yet built and one planted fault not counted as caught, each in signoff/pending, and SIGNOFF PASS for the drawn core. The commits after 352f2fe change only documents and the files generated from this run (the model's parameter table and the datasheet's curves). The CI run of 6e2805e, whose circuits and benches are the same, gave the same value for every row. Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 105 C; sf (slow NMOS, fast PMOS) is at 1.08 V and -40 C, fs at 1.08 V and 105 C. A dash is a corner at which the row is not judged.

Each figure is marked extracted, schematic, model or logic. Extracted means that the bench simulated the drawn array and replica column as extracted by signoff (Magic, capacitance only), with the undrawn periphery as schematic with its estimated wire loads. Schematic means the schematic alone: the write margin is asked of the schematic bitcell. signoff prints every row of signoff/wispram.toml as "on the schematic", since the periphery is a schematic. The trim procedure chose code 1 at every corner, in every mismatch sample and in the self-test (code 0 passed at -40 C and 105 C everywhere).

<!-- results: macro -->

| Row | Limit | typ | slow | fast | sf | fs | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| march_typ: March C- fails, whole array | at most 0 | 0 (166 cycles in six parts) | - | - | - | - | extracted | met |
| function_typ: checkerboard errors | at most 0 | 0 | - | - | - | - | extracted | met |
| function: checkerboard errors (over 31 real cells) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| access: CLK to valid Q, ns | at most 5 (stretch 3.5) | (1.752) | 2.808 | (1.282) | (2.239) | (2.250) | extracted | met, stretch met |
| swing_low: smallest read-0 swing, mV | at least 150 | 235.2 | 243.4 | 254.2 | 233.8 | 217.5 | extracted | met |
| swing_high: largest read-0 swing, mV | at most 450 | 243.1 | 249.3 | 263.3 | 239.4 | 224.8 | extracted | met |
| energy per access, pJ | at most 4 | 3.213 | (2.461) | (4.165) | (2.538) | (2.628) | extracted | met |
| function_mismatch: errors, 10 samples | at most 0 | 0 in each | - | - | - | - | extracted | met |
| write_margin: mean - 3 sigma of 40 samples, mV | at least 60 | - | 262.7 | - | - | - | schematic | met |
| retention: standby current, uA | at most 5 (stretch 1.5) | - | - | 2.473 | - | - | extracted | met, stretch missed |
| model_agreement: model access against the transistors, % | at most 15 | 0.515 | 0.695 | 0.467 | 0.651 | 0.655 | model against extracted | met |
| bist_bench: failed checks of the self-test bench | at most 0 | 0 | - | - | - | - | logic, Icarus | met |
| bist_reset: controller outputs unknown after reset | at most 0 | 0 | - | - | - | - | logic, Icarus | met |
| flow_violations: routing, DRC and timing violations | at most 0 | 0 | - | - | - | - | logic, OpenROAD | met |
| flow_setup_slack: worst of slow and fast, 5 % derate, ns | at least 0 | 0.563 | - | - | - | - | logic, OpenROAD | met |
| flow_hold_slack: worst of slow and fast, 5 % derate, ns | at least 0 | 0.101 | - | - | - | - | logic, OpenROAD | met |

<!-- end results -->

Figures in brackets are printed by the checkerboard bench at corners where the specification does not judge that row. The energy at fast (4.17 pJ) is above the 4 pJ that the specification sets at typical: the extracted bit lines carry about three times the schematic's estimate. The smallest swing of a mismatch sample was 187.9 mV. The checkerboard also prints two figures that no row judges: the lowest level that a read-0 bit line reaches in a read (457, 465, 501, 479 and 378 mV at typ, slow, fast, sf and fs) and the time from SAE to the read word line's fall (342, 491, 250, 415 and 428 ps). While the word line stays open after SAE, a read-0 line falls a further 360 to 560 mV below its level at SAE, but on the extracted lines it ends near 0.38 to 0.5 V, where the schematic's lighter lines fell to 26 to 72 mV.

The drawn core's own sign-off (signoff/core.toml) in the same run ended SIGNOFF PASS: DRC with no error, LVS matched and extraction for the bitcell, the tied cell, the array and the replica column, and its planted fault caught by LVS. Areas as drawn: array 1,893 um2, replica column 199.9 um2, bitcell 8.92 um2 alone.

<!-- results: core -->

| Row | Limit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| array_read: BL0 falls 150 mV after WL0, ps | at most 200 | 101.0 | 171.6 | 73.7 | extracted | met |
| replica_fall: RBL falls to half supply after RWL, code 0, ps | at most 200 | 119.1 | 192.1 | 89.9 | extracted | met |

<!-- end results -->

The design review's rows and our own, from the same run, all on the extracted array and replica column except where a bench holds no array (dr3_settle_ramp, dr3_settle_refen):

<!-- results: review -->

| Row | Limit | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| march_parts, parts run to their end | at least 6 | 6 | - | - | - | - | met |
| march_held_start, cells holding the background | at least 1536 | 1536 | - | - | - | - | met |
| retention_held_start, cells holding their level | at least 256 | - | - | 256 | - | - | met |
| dr1_release, ps | at least 50 | 462 | 448 | 383 | 382 | 646 | met |
| dr1_release_code0, ps | at least 50 | 471 | 470 | 386 | 397 | 654 | met |
| dr2_trip, mV | -10 to 10 | - | -2.34 | -2.27 | - | - | met |
| dr2_read1 | at least 1 | - | - | 1 | - | - | met |
| dr3_vref_error, mV | at most 2 | 0.019 | 0.018 | 0.014 | 0.028 | 0.015 | met |
| dr3_settle_ramp, ns | at most 100 | - | 11.4 | - | - | - | met |
| dr3_settle_refen, ns | at most 100 | - | 49.8 | - | - | - | met |
| dr3_same_code, codes | at most 0 | - | 0 | - | - | - | met |
| dr4_code0, mV | at least 170 | - | 230.8 | - | 225.0 | - | met |
| dr4_step, mV | at most 50 | 15.2 | 16.2 | 14.5 | 13.3 | 13.8 | met |
| dr4_monotonic, smallest step, mV | at least 0 | 10.9 | 11.8 | 11.6 | 11.1 | 11.0 | met |
| dr4_swing_at_code, mV | at most 400 | 243.1 | 249.3 | 263.3 | 239.4 | 224.8 | met |
| dr5_setup, ns | at most 1 | - | -0.034 | -0.015 | - | - | met |
| dr5_hold, ns | at most 1 | - | 0.133 | 0.073 | - | - | met |
| dr6_idle, dr6_errors, dr6_states_set | at most 0 | - | 0, 0, 0 | 0, 0, 0 | - | - | met |
| retention_array, uA | at most 2 | - | - | 0.477 | - | - | met |
| retention_replica, uA | at most 0.2 | - | - | 0.030 | - | - | met |
| retention_periphery, uA | at most 1.5 | - | - | 1.950 | - | - | missed (pending) |
| retention_reference, uA | at most 0.05 | - | - | 0.016 | - | - | met |

<!-- end results -->

In the same run the planted circuit faults were caught, a bitcell pull-up stronger than its access device by write_margin and the reference's footer switch placed as a PMOS by retention, and so was the planted logic fault (the self-test comparing with != in place of !==) by bist_bench. The replica's fixed load at ten times its area was not counted as caught and stands in signoff/pending as a listed miss (the model section below). The logic rows are printed at typical only, since the Icarus benches have no corner and the flow runs its own slow and fast corners. The self-test controller comes out of the flow as 655 cells (9,399 um2 of cells on a 33,698 um2 die at 35 % utilisation); its worst setup path is the half-cycle path from the rising-edge compare register to the falling-edge state registers at slow. The violation count is the router's DRC count plus the final report's timing and electrical counts. The kit's KLayout DRC of the routed block, run once outside CI on 2026-12-26, found 15 errors, all of density and coverage rules (for example M1.j, AFil.g, TM1.c), which fill at chip level clears, and none of width or spacing. The corner crossings outside CI are in doc/crossings.md: every row held there except retention_periphery at the two fast crossings.

## Running it

The main job, the trim procedure and a checkerboard through the whole macro at typical:

    make sim BENCH=checkerboard CORNER=typ

The tests (the bench measurements against known answers, and the self-test controller against a stand-in memory through d_cosim):

    make test

The whole sign-off is `make signoff`, which runs `signoff run signoff/wispram.toml`; the drawn core has its own, `signoff run signoff/core.toml`. The project needs the `signoff` tool, which judges every row against the specification's limits. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the sign-off, and prints signoff/pending.

`make flow` takes the self-test controller through the kit's stock OpenROAD flow (flow/run.sh, into build/flow) and prints its violations, worst slack at slow and fast and area, as the bist_flow bench does in the sign-off. `make flow-ffstore` takes the flip-flop store that the macro replaces (rtl/ffstore.sv) through the same flow, and `make ffstore` also simulates its standby and energy on the kit's cells, outside CI (the flip-flop store record in doc/ffstore.md). `make model-table RUN=... LABEL=...` writes the timed model's parameters at each corner from a recorded sign-off run, and `make datasheet-plots RUN=... LABEL=...` the datasheet's curves. `make results-tables RUN=... CORE=... LABEL=...` rewrites the results tables of this README and of the datasheet from a recorded sign-off run and the drawn core's run beside it (doc/results_tables.py). Each table stands between a `<!-- results: NAME -->` and an `<!-- end results -->` marker and must not be edited by hand, and the script fails on any figure that the run lacks or that it can't read. `make schematic-png` draws doc/bitcell.png, doc/senseamp.png and doc/dff.png from the schematics.

Outside CI, `make crossings` runs each block's shortest bench at the corner crossings that the sign-off corners leave out (slow and cold at 1.32 V, fast and hot at 1.08 V, and each process corner with the opposite passives). Its figures are recorded in doc/crossings.md. `make reduced-check` runs the checkerboard at typical on the whole extracted array and on the reduced one, for the comparison in the review table (DR11), and `make layout` draws the core into build/layout.

Other tools used as installed on the machine: xschem (netlists), Magic (the drawn core), KLayout (its picture), ngspice 45 with its OSDI models and d_cosim, Verilator (the self-test library), Icarus Verilog (the stand-in memory of the cosim check, and the self-test's bist and reset benches), OpenROAD-flow-scripts with Yosys, OpenROAD and KLayout at $FLOW_HOME (the self-test's flow), ImageMagick (`make schematic-png` only, outside CI), Python 3 with its standard library only.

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
| REFEN | input | Reference enable, static. Low is standby: the reference and the drivers' header are off. CE must be low while REFEN is low and for 100 ns after it rises: a read in that time gives no valid data and a write may be lost. |
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for array and periphery. |

Inputs change on the falling edge of CLK, which leaves about 5 ns of setup and of hold. The macro itself needs far less. Measured pin to pin at CLK and input 50 %, through the bench's 2 kOhm and 100 ps edges, every input (CE, WE, A and D) captures correctly with a setup down to -0.034 ns at slow and -0.015 ns at fast (the input may change that long after the edge) and a hold of 0.133 ns at slow and 0.073 ns at fast. Each limit was measured with the other side of the window held, and the two are not meant to be used together: an input that arrives at its setup limit leaves the flop's master half charged and must then stay longer than the hold limit.

The first access after power-up, or after REFEN rises, must come at least 100 ns after VDD and REFEN are both up, since VREF settles within 100 ns of either.

## How it works

A read raises the selected WL and, from the same internal start and at the same gate depth, the replica word line, which opens five replica cells tied to 0 on a seventeenth bit line. The replica line carries a fixed MIM load and three binary-weighted MIM loads switched in by TRIM through transmission gates, so each code delays sense enable by a fixed share of the replica's own discharge, which tracks the cell current. When the replica line trips its inverter, SAE fires all sixteen amplifiers and ends the word line. Each amplifier compares its bit line with its own sample of VREF, taken on a capacitor matched to the bit line, so kickback and PREB feedthrough are common mode. Precharge restarts only when a dummy amplifier on the replica line has resolved and four more gate delays have passed.

A write runs two phases from the same edge, timed by a delay line of starved-inverter stages that reset at once when the access ends. In phase 1 WL is high and the columns writing 0 pull their bit lines low. The bit lines are then precharged again, and in phase 2 WL2 is high and the columns writing 1 pull low, so those cells take Q = 1. Every state that holds a word line also ends at its own tap of the delay line, so no state waits on the replica.

In standby (REFEN low) a 60u/0.25u PMOS header takes the supply off the drivers whose outputs rest low: the 32 word-line drivers, RWL, PREB, SAE and the access and enable lines. Each of them takes its input from a gate on VDD that rests high, so its own NMOS holds its output at ground while the gated rail (VDDH) sags to about 1.21 V at fast, where the header's leakage matches theirs. The clock buffer, the flops, the predecoders and the amplifiers stay on VDD. The flops' and predecoders' p devices that rest off are 0.15 um long, which halves their leakage at fast. The rail is back within 1 % of VDD 0.53 ns after REFEN rises at fast (retention bench, 2026-12-26), well inside the 100 ns that VREF needs.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The reference is a resistor divider of 30 kOhm (40 uA at 1.2 V) with a footer switch, bypassed by MIM capacitors in the resistors' inverse ratio so that it follows a supply ramp at once.

The trim procedure steps TRIM at 1.08 V, at -40 C and 105 C, takes the smallest code that reads a checkerboard and its inverse on the full row at both, and adds one code of guard, saturating at 7 with a no-guard flag. A procedure that finds no code fails its bench. The benches run it by bisection, one ngspice run per code.

## Timed model

rtl/wispram_model.sv is the macro for chip simulation, with its ports (VDD and VSS under USE_POWER_PINS). It samples CE, WE, A and D at the end of their setup and hold window after the rising CLK edge and drives Q after the sum of the block delays, with the trim code's share in the sense delay:

    access = T_CLK + T_DECODE + T_WL + (T_REPLICA + TRIM * T_TRIM_STEP) + T_RESOLVE + T_OUT

A read gives X when the code's read-0 swing, SWING0_MV + TRIM * SWING_STEP_MV, is below MARGIN_MV, while REFEN is low, within T_WAKE (100 ns) of REFEN rising, or after a setup or hold violation, and each such access is reported. A write in those windows, or with a violation, leaves its word X (every word, if A violated). Every transistor parameter defaults to an unset mark, and the model stops at time 0 naming any that a simulation left unset. rtl/wispram_model_corners.svh holds them at each sign-off corner as a macro to pass in, `` wispram_model #(`WISPRAM_SLOW) u_ram (...) ``. It is generated by `make model-table` (rtl/model_corners.py) from a recorded sign-off run, which its header names.

The model bench (benches/model.py) takes every parameter from block simulations at the corner and then compares the model with the transistors. Each block bench is its own ngspice run on the extracted array and replica column:

| Block bench | What it holds | Parameters |
|---|---|---|
| word line | CLK pin, clock buffer, input flops, timing block, decoder and the reduced array with columns, amplifiers and reference, without the replica, so WL0 stays open to the read timeout | T_CLK (CLK to the access latch), T_DECODE (latch to the row NAND3), T_WL (NAND3 to WL0), and bl0's discharge |
| replica | T1's inverters, the replica word line's delay pair, gate and driver, the replica column with its precharge and trim load, the trip inverter and the SAE gates and driver with 17 amplifiers on SAE, one slot a code | T_REPLICA (T1 to SAE at code 0, less T1 to WL0) and T_TRIM_STEP, fitted over codes 0, 3 and 7; SWING0_MV and SWING_STEP_MV from bl0's discharge at each code's SAE time |
| amplifier | one amplifier on the extracted bl0 with the real reference and SAE driver, the line taken to each code's swing by a current and left floating | T_RESOLVE, T_OUT (the slower of read 0 and read 1), MARGIN_MV (the swing at which it flips) |

Its short read on the reduced array reads word 0 at codes 0, 3 and 7, each read flipping all 16 bits, and the model runs in Icarus with the block benches' figures as parameter overrides. model.error_pct is the largest difference of the two accesses over the three codes, as a share of the transistors'. The bench drives every input half a period from the clock edge and compares access alone, so it gives the model a setup and hold window of zero width. In the CI run of 352f2fe the model's access lay within 0.7 % of the transistors' at every corner and code (1.735 against 1.744 ns at typical and code 0, 2.771 against 2.790 ns at slow), the model always slightly the faster.

The model's first planted fault (tests/faults/replica_load.patch) draws the replica's fixed load CBASE with a length of 30 um in place of 3 um, ten times its area, a slip in the exponent. At slow and sf the replica's delay, which the model reads as T_REPLICA, then runs past the read timeout: the timeout closes the word line and clears the access latch, which SAE's gate needs, before the replica trips, so no read completes, while the model, which has no timeout, would still give a long but valid access. The model bench checks that every code's sense instant falls before the word-line bench's timeout and stops there with an error. At typical, fs and fast the replica still trips in time, the bit line falls by 694 to 753 mV at code 0, and the model agrees within 1.2 % (the fault's runs in the CI run of 352f2fe). signoff counts a fault as caught only when a row goes from pass to fail, not when its bench stops, so this fault is a listed miss in signoff/pending until the model bench turns a read that never completes into a failing figure.

The second, tests/faults/reference_footer.patch, places the reference's footer switch as a PMOS in place of an NMOS. With REFEN low the divider then conducts in standby, and the macro draws 35.4 uA at fast against the 5 uA of the row retention (`signoff sim` of retention at fast, 2026-12-26), which catches it in about a minute of CPU. With REFEN high the switch is off, so VREF rises toward VDD, and the reference margin that the model reads as MARGIN_MV falls from 124 mV to 27 mV at typical (the model bench with the fault, 2026-12-26, outside CI).

## Layout rules

The array and the replica column are drawn in Magic under the kit's ordinary logic rules by one script, layout/core.tcl (`make layout`, into build/layout). It draws the bitcell, the tied replica cell, the 16 x 16 array and the replica column, each as a cell of its own (picture below, from `make layout-png`). The cell is 2.95 um along the word line and 2.42 um along the bit line (7.14 um2 at the array pitch; signoff prints 8.92 um2 for the lone cell, whose ties reach past its edges), with the gates running along the bit line so that no poly end cap faces the next column, and a substrate and well tie in every cell, shared with the mirrored row. The single bit line reaches both access devices through a Metal1 strap across the cell. The array mirrors every other row so that neighbouring rows share rails and ties, joins the VSS and VDD rails with a Metal1 strap at each side, and measures 48.4 x 39.1 um. The replica column holds 16 tied cells in the array's orientation and pitch, five of them on RWL and the rest with their word line at VSS, and a grounded Metal2 shield at the bit-line spacing on its outer side in place of a neighbouring column. The tied cell's Metal3 word line stops 0.265 um short of its edges, so the column can abut the array's column 15 without joining the array's word lines.

signoff/core.toml signs off the four drawn cells on their own: the kit's DRC, LVS against spice/array.spice and spice/replica.spice (which spice/array.py types out, with no wire loads), extraction of capacitance, one row on the array alone (a cell reading 0 onto its extracted bit line) and one on the replica column alone (its line's fall with the code-0 load), at typical, slow and fast. Its planted fault puts one Via2 of the bitcell on the WL track, and LVS must fail.

signoff/wispram.toml gives the array and the replica their layouts, so every bench of the macro simulates their extraction. The extraction puts about 21 fF of wiring on each bit line and 19.3 fF on the replica bit line, and 18 fF on each word line, most of it to the WL2 track of the same row. The hand estimate in spice/array.py's header, at the drawn pitch with the Metal1 straps, gives 18 fF for a bit line and 20 fF for a word line.

![The drawn array and, on its right, the replica column](doc/layout.png)
 The kit's KLayout DRC deck, which signoff runs in full on every drawn block, holds the latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e, M1.f and M2.e to M5.f), so the project writes no second check of them.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| checkerboard | trim procedure, then, from the inverse checkerboard set with .ic: word 0 read, written with the checkerboard, read, written with the inverse and read; every other word read, written with the checkerboard and read; word 0 read again (51 cycles) | function_typ, function, access, swing_low, swing_high, energy, dr1_release, dr3_vref_error, dr4_swing_at_code |
| sense | per mismatch sample, its own trim procedure, then a checkerboard and its inverse on word 0 | function_mismatch |
| march | trim procedure, then the self-test's March C- with the row-checkerboard background on the whole array through d_cosim, one element a part, the parts side by side, each from the background that the elements before it leave (set with .ic) to a check of every cell's level at its end | march_typ, march_parts, march_held_start |
| write_margin | the bitcell alone, DC, both sides | write_margin |
| retention | whole extracted array and periphery: a write, then standby, with current by block from separate supplies read from 3.35 us after REFEN falls, once the header's rail has settled, then a read of word 0 100 ns after REFEN rises; every cell's level checked after the ramp | retention, retention_stretch, retention_array, retention_replica, retention_periphery, retention_reference, retention_held_start, retention_settled, retention_gated_low, retention_wake_read |
| codes | read-0 swing at all eight codes | dr4_code0, dr4_step, dr4_monotonic, dr1_release_code0 |
| sense_trip | amplifier with the real reference on bit 0 of the reduced extracted array, floating, its level set by a current pulse and searched by halving | dr2_trip, dr2_read1 |
| vref_settle | reference with all 17 amplifiers sampling it, after a supply ramp and after REFEN | dr3_settle_ramp, dr3_settle_refen |
| trim_start | trim procedure started 100 ns and 300 ns after the ramp | dr3_same_code |
| powerup | wake in each state of the access latch and the WE flop | dr6_idle, dr6_errors, dr6_states_set |
| setup_hold | edges of CE, WE, A and D moved against CLK on the input flops and timing block, searched in three rounds, then a write and read on the whole macro with every edge at its limit | dr5_setup, dr5_hold |
| array (signoff/core.toml) | the extracted array alone: cell r0c0 reads 0 onto floating BL0 behind an ideal WL0 edge | array_read |
| replica (signoff/core.toml) | the extracted replica column alone with the code-0 base MIM, RBL floating, RWL raised | replica_fall |
| model | block benches for the timed model's parameters (word line, replica, amplifier), a short read of word 0 at codes 0, 3 and 7 on the reduced extracted array, and the model in Icarus with those parameters | model_agreement |
| bist | Icarus: the self-test controller around the timed model (rtl/wispram_model.sv) with test parameters of its own: March C- on solid and checkerboard data, a stuck-at cell and a coupling fault caught at the right first address, sweeps whose smallest passing code is 4, 7 and none, X reads in standby, in the wake window and below the reference margin, and setup and hold violations | bist_bench |
| bist_reset | Icarus: 40 resets under unknown and fixed-seed random inputs, every controller output checked on both edges during reset and after release | bist_reset |
| bist_flow | flow/run.sh: the controller through the kit's stock OpenROAD flow, slow and fast corners with a 5 % derate, violations and worst slack read from the flow's own reports | flow_violations, flow_setup_slack, flow_hold_slack |

The checkerboard, sense, codes, power-up, setup and hold and every trim search hold one full row (word 0) and one full column (bit 0) of the extracted array as transistors, so errors and swing are counted over those 31 cells, energy over the alternating writes and reads of word 0, and access over reads whose Q changes. benches/reduced.py builds that reduced array at run time from the extracted one: it keeps every extracted capacitance and the devices of the 31 cells, picked by their terminal nets, ties the other cells' Q and QB to VSS and VDD, and lumps their access devices into two off devices on each bit line and one gate load on each word line, with their summed extracted junctions. The retention and march benches hold all 256 extracted cells. Every .ic and probe name inside the array is read from the netlist that the run simulates, each cell placed by the word line and bit line it is wired to, and a run whose log shows an .ic on a missing node fails. The benches that set a background print how many cells held it just after the ramp, and fail when one did not.

## Simulation budget

The recorded 10-cycle run of the whole array at typical (`make timing`, design review DR8), on 2026-12-25 with the inputs of commit 1ae09ea and beside one other ngspice run: 0 errors, 465 s of CPU, that is 46.5 s per cycle, from 18,948 Newton iterations with 22.4 ms of device evaluation each over 3,041 transistors (about 7.4 us per transistor and iteration). That is nearly twice the plan's 25 s per cycle: the periphery and the replica column hold as many transistors as the array (1,505 against 1,536). The same deck under the default sparse solver, beside a full CI run on every core, took 702 s: a run slows by about half when every core is busy.

CPU time of each bench in the CI run of commit 352f2fe that the results come from (ngspice's own elapsed time of every run, summed over each run's folder; vref_settle and the drawn core's decks print none and are counted by their file times; every ngspice run is single-threaded), against the plan's budget:

| Bench | Runs | Core-minutes | Longest run, minutes | Plan, core-minutes |
|---|---|---|---|---|
| march (trim at two temperatures, then six parts) | 8 | 82.6 | 16.1 | 100 (longest part 20) |
| checkerboard, five corners, with trim runs | 15 | 90.8 | 15.5 | 90 |
| sense, ten samples, with trim runs | 30 | 52.2 | 2.1 | 70 |
| codes, powerup, trim_start, sense_trip, vref_settle, retention, write_margin | 75 | 36.6 | 3.2 | 50 |
| setup_hold, slow and fast | 8 | 12.7 | 2.5 | 20 |
| model, five corners (word line, replica, amplifier, short read) | 20 | 17.4 | 2.1 | 25 |
| drawn core's rows (signoff/core.toml), three corners | 6 | 0.6 | 0.2 | 20, with the logic flow |
| bist, bist_reset (Icarus), bist_flow (OpenROAD, two threads) | 3 | about 2.2 | 2.0 wall | in the line above |
| planted faults: write margin at slow, retention at fast, the model bench at five corners, bist | 58 | about 14 | 1.8 | none |
| all benches | 223 | about 309 | 16.1 | 375 (cap 380) |

The checkerboard runs about 1 core-minute over its line, on the extracted array's heavier lines, and the whole stays about 65 core-minutes inside the plan. The plan sets no line for the planted faults, which it aims at short benches. The model's replica-load fault costs the most of them, 11.4 core-minutes, because at typical, fs and fast the model bench runs to its end. The flow's CPU time was measured with `time` on `signoff sim` of the three logic benches (2026-12-26): 1.9 minutes of user and 0.3 of system time for 1.7 minutes of wall time, nearly all of it the flow. The sign-off of signoff/wispram.toml took 60.8 minutes of wall time (3,647 s: 49.3 minutes of rows, then 11.5 minutes of planted faults, which signoff runs one corner at a time), that of signoff/core.toml 18 s, and the whole of CI 61.5 minutes, against a budget of 80 minutes on 8 cores, and no ngspice process ran longer than 16.1 minutes, against 30. CI runs four of the march's six parts at once (half the cores) and gives signoff `-j 5`, since signoff counts the march as one job, so that at most eight ngspice processes run together. The march took 27.5 minutes: its trim (3.6 minutes), then four 32-operation parts side by side (16.1 minutes), then the two 16-operation parts (7.8 minutes). The checkerboard at four corners ran first beside it, then the fifth corner, the model bench and the mismatch samples, and trim_start and the setup and hold bench at slow ended last.

A 2-core machine cannot fit CI's 120 minutes: about 309 core-minutes on two cores is over two and a half hours. Only this 8-core machine has been run (`nproc`, printed at the top of CI's log).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, drawn with wires, netlisted by `make netlist` into build/netlist |
| spice/ | hand-written SPICE levels (rowdec, timing, wispram) and the array netlists that spice/array.py types out |
| layout/ | the Magic script of the drawn core: the bitcell, the tied replica cell, the array and the replica column |
| rtl/ | the March C- self-test controller and its d_cosim wrapper, the timed model for chip simulation, and the flip-flop store that the macro replaces |
| benches/ | ngspice decks and the Python command benches with their measurements (benches/sram.py), and the reader of a recorded run's figures (benches/run_figures.py) |
| tests/ | tests of the measurements, their cases in tests/cases, the planted faults in tests/faults |
| flow/ | the OpenROAD flow script, its configuration, constraints and Tcl hooks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its curves, the design review table, the design notes, the corner crossings, the flip-flop store record, and the layout and schematic pictures with their scripts |
