# wispram

wispram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2, built on the 1.2 V sg13_lv devices. It holds the sequencer program and the fault log of a power-management chip, where it replaces a register file of flip-flops. The array uses the dual word-line, single bit-line 6T cell: WL connects Q to the bit line and WL2 connects QB to the same bit line. A read opens WL alone and senses the bit line single-ended against a resistor reference. A write pulls bit lines low only, in two phases, and the sense instant is self-timed by a replica bit line with a 3-bit trim.

Every block is transistors on the kit's devices. The array, the replica column, the column slices, the sense amplifiers and the word-line rows are drawn, and every bench simulates their extraction. The flops, the predecoders, the timing block and the reference are not drawn yet, so they stay schematic with estimated wire loads. The datasheet (doc/datasheet.md) gives the macro's ports, timing, power and area for a chip team, with its curves.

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

The tables below still come from the CI run of 8642a50, before the periphery was drawn. The CI run of 01d856b on 2026-12-27 (a clean clone with an empty HOME, 8 cores) simulated every drawn cell as extracted and did not sign off: the power-up bench stopped at slow with "timestep too small" on the CE flop's master node during the supply ramp, in one of its four states, so dr6_idle, dr6_errors and dr6_states_set had no value there, and the generated tables cannot be written from it. Every other row of the run of 01d856b was met or pending, every planted fault was caught (4 of 4, the replica's load now at a hundred times its area), and the drawn core signed off (SIGNOFF PASS, 280 s). The run took 99.7 minutes of wall time, over the plan's 80: the five checkerboards and the march parts ran as nine ngspice processes on eight cores for about 45 minutes, and the core's own sign-off grew from 28 s to 280 s with the bank. Its figures, as signoff printed them: access at slow 2.829 ns; read-0 swing 229.9 to 272.1 mV over the five corners; energy at typical 3.490 pJ, and 2.705 to 4.469 pJ over the corners (energy_corners, pending at fast); standby at fast 1.992 uA with 1.475 uA in the periphery; model agreement 1.15 to 1.54 %; write margin 167.6 mV; release margin at least 406.5 ps; code 0 gives 236.2 and 221.1 mV at slow and sf; March C- and the mismatch samples without error. The energy by block of that run is in the table under "Energy by block" below. The power-up bench now adds a 1 TOhm shunt to every node (design notes); `signoff sim` of that bench at slow ran through with it, and the CI run that landed it with aea95fd passed in 99.2 minutes, whose figures were not kept. The CI run of 5e64b6b on 2026-12-27, on the same circuits, gave every row a value, the same as above for each figure quoted here, and ended SIGNOFF OPEN for the macro, its one open row energy_corners at fast (listed in signoff/pending), and SIGNOFF PASS for the drawn core; so did the CI run of 75cf4e8, with the same figures.

All figures below, every row at every corner, come from one run: `.ci/run` on a clean clone of commit 8642a50 on 2026-12-26 (signoff 1.6c, 8 cores), which ended SIGNOFF PASS for the macro and for the drawn core, with nothing in signoff/pending. The commits after 8642a50 change documents, the scripts that write their tables and the files generated from this run (these tables, the model's parameter table and the datasheet's curves), and the model bench's wrapper, which now counts a read complete by the next rising edge as the transistor side does; that left the model bench's figure at typical unchanged (`signoff sim`, 2026-12-26). The CI run of 6ae8870, whose circuits are the same, gave the same value for every row. Corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 105 C; sf (slow NMOS, fast PMOS) is at 1.08 V and -40 C, fs at 1.08 V and 105 C. A dash is a corner at which the row is not judged.

Each figure is marked extracted, schematic, model or logic. Extracted means that the bench simulated the drawn array and replica column as extracted by signoff (Magic, capacitance only), with the undrawn periphery as schematic with its estimated wire loads. Schematic means the schematic alone: the write margin is asked of the schematic bitcell. signoff prints every row of signoff/wispram.toml as "on the schematic", since the periphery is a schematic. The trim procedure chose code 1 at every corner, in every mismatch sample and in the self-test (code 0 passed at -40 C and 105 C everywhere).

<!-- results: macro -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26. Figures in brackets are printed by the bench at corners where no row judges that figure.

| Row | Limit | typ | slow | fast | sf | fs | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| march_typ: March C- fails, whole array | at most 0 | 0 (166 cycles in 6 parts) | - | - | - | - | extracted | met |
| function_typ: checkerboard errors | at most 0 | 0 | - | - | - | - | extracted | met |
| function: checkerboard errors (over 31 real cells) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| access: CLK to valid Q, ns | at most 5 (stretch 3.5) | (1.781) | 2.851 | (1.304) | (2.276) | (2.288) | extracted | met, stretch met |
| swing_low: smallest read-0 swing, mV | at least 150 | 234.9 | 243.9 | 252.8 | 235.4 | 216.5 | extracted | met |
| swing_high: largest read-0 swing, mV | at most 450 | 242.5 | 249.2 | 261.7 | 240.9 | 223.8 | extracted | met |
| energy per access, pJ | at most 4 | 3.215 | (2.464) | (4.161) | (2.539) | (2.627) | extracted | met |
| function_mismatch: errors, 10 samples | at most 0 | 0 in each | - | - | - | - | extracted | met |
| write_margin: mean - 3 sigma of 40 samples, mV | at least 60 | - | 167.6 | - | - | - | schematic | met |
| retention: standby current, uA | at most 5 (stretch 1.5) | - | - | 1.915 | - | - | extracted | met, stretch missed |
| model_agreement: model access against the transistors, % | at most 15 | 1.154 | 1.433 | 1.030 | 1.493 | 1.205 | model against extracted | met |
| bist_bench: failed checks of the self-test bench | at most 0 | 0 | - | - | - | - | logic, Icarus | met |
| bist_reset: controller outputs unknown after reset | at most 0 | 0 | - | - | - | - | logic, Icarus | met |
| flow_violations: routing, DRC and timing violations | at most 0 | 0 | - | - | - | - | logic, OpenROAD | met |
| flow_setup_slack: worst of slow and fast, 5 % derate, ns | at least 0 | 0.563 | - | - | - | - | logic, OpenROAD | met |
| flow_hold_slack: worst of slow and fast, 5 % derate, ns | at least 0 | 0.101 | - | - | - | - | logic, OpenROAD | met |

<!-- end results -->

In this run the energy at fast (4.16 pJ) is above the 4 pJ that the specification sets at typical, where the supply is highest; the energy by block below is that of the circuits as they stand. The smallest swing of a mismatch sample was 185.1 mV. The checkerboard also prints two figures that no row judges: the lowest level that a read-0 bit line reaches in a read (476, 483, 527, 496 and 397 mV at typ, slow, fast, sf and fs) and the time from SAE to the read word line's fall (333, 476, 242, 401 and 417 ps). While the word line stays open after SAE, a read-0 line falls a further 350 to 540 mV below its level at SAE, but on the extracted lines it ends near 0.40 to 0.53 V, where the schematic's lighter lines fell to 26 to 72 mV.

### Energy by block

<!-- results: energy -->

Generated by doc/results_tables.py from the CI run of 01d856b on 2026-12-27 (its checkerboard logs). Each cell is a read / a write in pJ, from the checkerboard's alternating writes and reads of word 0, each block drawn from its own supply inside wispram_core. The plan's lines are at typical.

| Block | Plan, typ | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| bit lines: precharge and write stacks | 0.15 / 0.70 | 0.227 / 1.203 | 0.183 / 0.947 | 0.259 / 1.472 | 0.173 / 0.928 | 0.194 / 1.010 |
| array cells' own supply | - | 0.000 / 0.120 | 0.000 / 0.110 | 0.001 / 0.142 | 0.000 / 0.110 | 0.000 / 0.093 |
| decoder and word lines | 0.10 / 0.15 | 0.059 / 0.133 | 0.047 / 0.104 | 0.085 / 0.185 | 0.048 / 0.105 | 0.049 / 0.111 |
| flops and clock | 0.35 / 0.35 | 0.371 / 0.412 | 0.294 / 0.326 | 0.480 / 0.533 | 0.299 / 0.333 | 0.300 / 0.334 |
| timing, replica, SAE and PREB drivers | 0.35 / 0.35 | 0.971 / 1.180 | 0.766 / 0.928 | 1.240 / 1.523 | 0.780 / 0.948 | 0.786 / 0.957 |
| sense amplifiers, output latches and Q loads | 0.40 / 0.00 | 1.338 / 0.006 | 0.985 / 0.005 | 1.737 / 0.011 | 1.031 / 0.005 | 1.093 / 0.007 |
| reference | 0.24 / 0.24 | 0.481 / 0.480 | 0.358 / 0.356 | 0.636 / 0.634 | 0.393 / 0.392 | 0.383 / 0.381 |
| total | 1.60 / 1.80 | 3.446 / 3.534 | 2.633 / 2.777 | 4.438 / 4.499 | 2.724 / 2.820 | 2.805 / 2.892 |
| mean of a read and a write (row energy_corners) | 1.70 | 3.490 | 2.705 | 4.469 | 2.772 | 2.849 |

<!-- end results -->

The drawn core's own sign-off (signoff/core.toml) in the same run ended SIGNOFF PASS: DRC with no error, LVS matched and extraction for the bitcell, the tied cell, the array and the replica column, and its planted fault caught by LVS. Areas as drawn: array 1,893 um2, replica column 199.9 um2, bitcell 8.92 um2 alone.

<!-- results: core -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26.

| Row | Limit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| array_read: BL0 falls 150 mV after WL0, ps | at most 200 | 101.0 | 171.6 | 73.7 | extracted | met |
| replica_fall: RBL falls to half supply after RWL, code 0, ps | at most 200 | 119.1 | 192.1 | 89.9 | extracted | met |

<!-- end results -->

The design review's rows and our own, from the same run, all on the extracted array and replica column except where a bench holds no array (dr3_settle_ramp, dr3_settle_refen):

<!-- results: review -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26.

| Row | Limit | typ | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| march_parts, parts run to their end | at least 6 | 6 | - | - | - | - | met |
| march_held_start, cells holding the background | at least 1536 | 1536 | - | - | - | - | met |
| retention_held_start, cells holding their level | at least 256 | - | - | 256 | - | - | met |
| dr1_release, ps | at least 50 | 447 | 427 | 383 | 363 | 638 | met |
| dr1_release_code0, ps | at least 50 | 459 | 447 | 386 | 380 | 646 | met |
| dr2_trip, mV | -10 to 10 | - | -2.34 | -2.27 | - | - | met |
| dr2_read1 | at least 1 | - | - | 1 | - | - | met |
| dr3_vref_error, mV | at most 2 | 0.021 | 0.018 | 0.012 | 0.030 | 0.014 | met |
| dr3_settle_ramp, ns | at most 100 | - | 11.4 | - | - | - | met |
| dr3_settle_refen, ns | at most 100 | - | 49.8 | - | - | - | met |
| dr3_same_code, codes | at most 0 | - | 0 | - | - | - | met |
| dr4_code0, mV | at least 170 | - | 231.7 | - | 225.3 | - | met |
| dr4_step, mV | at most 50 | 15.2 | 15.3 | 15.0 | 13.8 | 14.2 | met |
| dr4_monotonic, smallest step, mV | at least 0 | 11.0 | 12.3 | 10.9 | 10.8 | 10.4 | met |
| dr4_swing_at_code, mV | at most 400 | 242.5 | 249.2 | 261.7 | 240.9 | 223.8 | met |
| dr5_setup, ns | at most 1 | - | -0.034 | -0.015 | - | - | met |
| dr5_hold, ns | at most 1 | - | 0.133 | 0.073 | - | - | met |
| dr6_idle, dr6_errors, dr6_states_set | at most 0 | - | 0, 0, 0 | 0, 0, 0 | - | - | met |
| retention_array, uA | at most 2 | - | - | 0.477 | - | - | met |
| retention_replica, uA | at most 0.2 | - | - | 0.030 | - | - | met |
| retention_periphery, uA | at most 1.5 | - | - | 1.398 | - | - | met |
| retention_reference, uA | at most 0.05 | - | - | 0.010 | - | - | met |
| retention_settled, periphery current change across its window, nA | at most 10 | - | - | 1.7 | - | - | met |
| retention_gated_low, highest gated output in standby, mV | at most 10 | - | - | 0.015 | - | - | met |
| retention_wake_read, bits read 100 ns after REFEN rises | at least 16 | - | - | 16 | - | - | met |

<!-- end results -->

In the same run every planted fault was caught: a bitcell pull-up stronger than its access device by write_margin (12.7 mV against 60), the replica's fixed load at ten times its area by model_agreement (100 % at slow and sf, the model section below), the reference's footer switch placed as a PMOS by retention (34.8 uA against 5), and the planted logic fault (the self-test comparing with != in place of !==) by bist_bench. The logic rows are printed at typical only, since the Icarus benches have no corner and the flow runs its own slow and fast corners. The self-test controller comes out of the flow as 655 cells (9,399 um2 of cells on a 33,698 um2 die at 35 % utilisation); its worst setup path is the half-cycle path from the rising-edge compare register to the falling-edge state registers at slow. The violation count is the router's DRC count plus the final report's timing and electrical counts. The kit's KLayout DRC of the routed block, run once outside CI on 2026-12-26, found 15 errors, all of density and coverage rules (for example M1.j, AFil.g, TM1.c), which fill at chip level clears, and none of width or spacing. The corner crossings outside CI are in doc/crossings.md: every row held there, and only the stretch row retention_stretch missed, at the two fast crossings.

## Running it

The main job, the trim procedure and a checkerboard through the whole macro at typical:

    make sim BENCH=checkerboard CORNER=typ

The tests (the bench measurements against known answers, and the self-test controller against a stand-in memory through d_cosim):

    make test

The whole sign-off is `make signoff`, which runs `signoff run signoff/wispram.toml`; the drawn core has its own, `signoff run signoff/core.toml`. The project needs the `signoff` tool, which judges every row against the specification's limits. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the sign-off, and prints signoff/pending.

`make flow` takes the self-test controller through the kit's stock OpenROAD flow (flow/run.sh, into build/flow) and prints its violations, worst slack at slow and fast and area, as the bist_flow bench does in the sign-off. `make flow-ffstore` takes the flip-flop store that the macro replaces (rtl/ffstore.sv) through the same flow, and `make ffstore` also simulates its standby and energy on the kit's cells, outside CI (the flip-flop store record in doc/ffstore.md). `make model-table RUN=... LABEL=...` writes the timed model's parameters at each corner from a recorded sign-off run, and `make datasheet-plots RUN=... LABEL=...` the datasheet's curves. `make results-tables RUN=... CORE=... LABEL=...` rewrites the results tables of this README and of the datasheet from a recorded sign-off run and the drawn core's run beside it (doc/results_tables.py). `make budget-table RUN=... CORE=... CI_LOG=... LABEL=...` writes the simulation budget below from the same run folders and the log that .ci/run printed (doc/budget_table.py). Each table stands between a `<!-- results: NAME -->` and an `<!-- end results -->` marker and must not be edited by hand, and the script fails on any figure that the run lacks or that it can't read. `make schematic-png` draws doc/bitcell.png, doc/senseamp.png and doc/dff.png from the schematics, and `make layout-png` draws doc/layout.png and doc/bitcell_layout.png from the layout.

Outside CI, `make crossings` runs each block's shortest bench at the corner crossings that the sign-off corners leave out (slow and cold at 1.32 V, fast and hot at 1.08 V, and each process corner with the opposite passives). Its figures are recorded in doc/crossings.md. `make reduced-check` runs the checkerboard at typical on the whole extracted array and on the reduced one, for the comparison in the review table (DR11), `make wiring-spread` reruns the codes bench at slow and fast with the extraction's wiring capacitance at the kit's wcs and bcs factors (design notes), and `make layout` draws the drawn cells and the bank into build/layout.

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

Inputs change on the falling edge of CLK, which leaves about 5 ns of setup and of hold. The macro itself needs far less. Measured pin to pin at CLK and input 50 %, through the bench's 2 kOhm and 100 ps edges, every input (CE, WE, A and D) captures correctly with a setup down to -0.034 ns at slow and -0.015 ns at fast (the input may change that long after the edge) and a hold of 0.133 ns at slow and 0.073 ns at fast (the setup and hold bench in the CI run of 8642a50). Each limit was measured with the other side of the window held, and the two are not meant to be used together: an input that arrives at its setup limit leaves the flop's master half charged and must then stay longer than the hold limit.

The first access after power-up, or after REFEN rises, must come at least 100 ns after VDD and REFEN are both up, since VREF settles within 100 ns of either.

## How it works

A read raises the selected WL and, from the same internal start and at the same gate depth, the replica word line, which opens five replica cells tied to 0 on a seventeenth bit line. The replica line carries a fixed MIM load and three binary-weighted MIM loads switched in by TRIM through transmission gates, so each code delays sense enable by a fixed share of the replica's own discharge, which tracks the cell current. When the replica line trips its inverter, SAE fires all sixteen amplifiers and ends the word line. Each amplifier compares its bit line with its own sample of VREF, taken on a capacitor matched to the bit line, so kickback and PREB feedthrough are common mode. Precharge restarts only when a dummy amplifier on the replica line has resolved and four more gate delays have passed.

A write runs two phases from the same edge, timed by a delay line of starved-inverter stages that reset at once when the access ends. In phase 1 WL is high and the columns writing 0 pull their bit lines low. The bit lines are then precharged again, and in phase 2 WL2 is high and the columns writing 1 pull low, so those cells take Q = 1. Every state that holds a word line also ends at its own tap of the delay line, so no state waits on the replica.

In standby (REFEN low) PMOS headers of 0.25 um length take the supply off the drivers whose outputs rest low: 40 um for the 32 word-line drivers, on the decoder's supply, and 60 um for RWL, PREB, SAE and the access and enable lines, on the timing block's. Each of them takes its input from a gate on VDD that rests high, so its own NMOS holds its output at ground while the gated rail (VDDH) sags to about 1.21 V at fast, where the header's leakage matches theirs. The clock buffer, the flops, the predecoders and the amplifiers stay on VDD. The flops' and predecoders' p devices that rest off are 0.15 um long, which halves their leakage at fast. The rail is back within 1 % of VDD 0.53 ns after REFEN rises at fast (a copy of the retention deck with that measure added, run once outside CI on 2026-12-26), well inside the 100 ns that VREF needs.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The reference is a resistor divider of 30 kOhm (40 uA at 1.2 V) with a footer switch, bypassed by MIM capacitors in the resistors' inverse ratio so that it follows a supply ramp at once.

The trim procedure steps TRIM at 1.08 V, at -40 C and 105 C, takes the smallest code that reads a checkerboard and its inverse on the full row at both, and adds one code of guard, saturating at 7 with a no-guard flag. A procedure that finds no code fails its bench. The benches run it by bisection, one ngspice run per code.

## Timed model

rtl/wispram_model.sv is the macro for chip simulation, with its ports (VDD and VSS under USE_POWER_PINS). It samples CE, WE, A and D at the end of their setup and hold window after the rising CLK edge and drives Q after the sum of the block delays, with the trim code's share in the sense delay:

    access = T_CLK + T_DECODE + T_WL + (T_REPLICA + TRIM * T_TRIM_STEP) + T_RESOLVE + T_OUT

A read gives X when the code's read-0 swing, SWING0_MV + TRIM * SWING_STEP_MV, is below MARGIN_MV, while REFEN is low, within T_WAKE (100 ns) of REFEN rising, or after a setup or hold violation, and each such access is reported. A write in those windows, or with a violation, leaves its word X (every word, if A violated). Every transistor parameter defaults to an unset mark, and the model stops at time 0 naming any that a simulation left unset. rtl/wispram_model_corners.svh holds them at each sign-off corner as a macro to pass in, `` wispram_model #(`WISPRAM_SLOW) u_ram (...) ``. It is generated by `make model-table` (rtl/model_corners.py) from a recorded sign-off run, which its header names.

The model bench (benches/model.py) takes every parameter from block simulations at the corner and then compares the model with the transistors. Each block bench is its own ngspice run on the drawn blocks as extracted:

| Block bench | What it holds | Parameters |
|---|---|---|
| word line | CLK pin, clock buffer, input flops, timing block, decoder and the reduced array with columns, amplifiers and reference, without the replica, so WL0 stays open to the read timeout | T_CLK (CLK to the access latch), T_DECODE (latch to the row NAND3), T_WL (NAND3 to WL0), and bl0's discharge |
| replica | T1's inverters, the replica word line's delay pair and its word-line row (the drawn cell), the replica column with its precharge and trim load, the trip inverter and the SAE gates and driver with 17 amplifiers on SAE, one slot a code | T_REPLICA (T1 to SAE at code 0, less T1 to WL0) and T_TRIM_STEP, fitted over codes 0, 3 and 7; SWING0_MV and SWING_STEP_MV from bl0's discharge at each code's SAE time |
| amplifier | one amplifier on the extracted bl0 with the real reference and SAE driver, the line taken to each code's swing by a current and left floating | T_RESOLVE, T_OUT (the slower of read 0 and read 1), MARGIN_MV (the swing at which it flips) |

Its short read on the reduced array reads word 0 at codes 0, 3 and 7, each read flipping all 16 bits, and the model runs in Icarus with the block benches' figures as parameter overrides. model.error_pct is the largest difference of the two accesses over the three codes, as a share of the transistors'. The bench drives every input half a period from the clock edge and compares access alone, so it gives the model a setup and hold window of zero width. In the CI run of 8642a50 the model's access lay within 1.5 % of the transistors' at every corner and code (1.753 against 1.773 ns at typical and code 0, 2.795 against 2.836 ns at slow), the model always slightly the faster. The bench runs the short read, its longest run, beside the block benches, which follow one another, so that a corner takes about 3.5 minutes of wall time in place of 6.

The model's first planted fault (tests/faults/replica_load.patch) draws the replica's fixed load CBASE at 22 x 22 um in place of 2.2 x 2.2 um, a hundred times its area, a slip in the exponent of both sides. The replica's delay, which the model reads as T_REPLICA, then runs past the read timeout: the timeout closes the word line and clears the access latch, which SAE's gate needs, before the replica trips, so no read of the transistors returns its word, while the model, which has no timeout, still gives a long but valid access. A read that one side completes within its cycle (every Q bit at the stored word's level by the next rising edge, where the self-test samples it) and the other does not scores 100 %, so model_agreement fails (100 % at slow, the design notes; caught in the CI run of 01d856b). A code that neither side completes fails the bench, since there is nothing to compare. The replica bench gives SAE a whole cycle after T1, so that the slow replica still trips inside its slot and the bench has a figure to judge.

The second, tests/faults/reference_footer.patch, places the reference's footer switch as a PMOS in place of an NMOS. With REFEN low the divider then conducts in standby, and the macro draws 34.8 uA at fast against the 5 uA of the row retention (the fault's run in the CI run of 8642a50), which catches it in about two minutes of CPU. With REFEN high the switch is off, so VREF rises toward VDD, and the reference margin that the model reads as MARGIN_MV falls from 124 mV to 27 mV at typical (the model bench with the fault, 2026-12-26, outside CI).

## Layout rules

The array, the replica column and the periphery that repeats at the array's pitch are drawn in Magic under the kit's ordinary logic rules, each by a short script in layout/ (`make layout`, into build/layout) that sources the rules, the bitcell's pitch and tracks and the drawing procedures in layout/rules.tcl. layout/core.tcl draws the bitcell, the tied replica cell, the 16 x 16 array and the replica column. The cell is 2.95 um along the word line and 2.42 um along the bit line (7.14 um2 at the array pitch; signoff prints 8.92 um2 for the lone cell, whose ties reach past its edges), with the gates running along the bit line so that no poly end cap faces the next column, and a substrate and well tie in every cell, shared with the mirrored row. The single bit line reaches both access devices through a Metal1 strap across the cell. The array mirrors every other row so that neighbouring rows share rails and ties, joins the VSS and VDD rails with a Metal1 strap at each side, and measures 48.4 x 39.1 um. The replica column holds 16 tied cells in the array's orientation and pitch, seven of them on RWL and the rest with their word line at VSS, and a grounded Metal2 shield at the bit-line spacing on its outer side in place of a neighbouring column.

The periphery at the pitch has three leaf cells. The column slice (layout/column.tcl, 2.95 x 5.28 um) holds the precharge device and both pull-down stacks under each bit line, with BL running through it on Metal2, PREB, W0EN and W1EN across it on Metal3, and D and DB rising on Metal4. The sense amplifier (layout/senseamp.tcl, 5.90 x 16.90 um) is two columns wide: the amplifiers stand in two staggered rows, the odd column's mirrored under the even one's, the input pair is one diffusion mirrored about its shared tail with the same metal over both sides, and the sample capacitor's MIM (4.40 x 4.705 um, the schematic's area) lies over the amplifier. The word-line row (layout/wlrow.tcl, 28.3 x 2.42 um) holds the NAND3 and driver of WL and of WL2 for one row, abuts the array's left edge with both word lines on Metal3 at the array's heights, and is mirrored for odd rows as the array's rows are; its gates run along the word line, so its device widths grow its length and never its height. layout/bank.tcl places the array with 16 column slices under it, the 16 amplifiers in their two rows below, and the 16 word-line rows to its left, with the predecoded lines running down the rows on Metal2. The flops, the predecoders, the timing block and the reference stay schematic with estimated wire loads.

signoff/core.toml signs off every drawn cell on its own and the bank as one cell: the kit's DRC, LVS against the schematics (spice/array.spice, spice/replica.spice and spice/bank.spice, with no wire loads), extraction of capacitance, and a row on each block alone at typical, slow and fast: a cell reading 0 onto its extracted bit line, the replica's fall with the code-0 load, the column restoring and pulling down an extracted bit line, the amplifier's trip point and its spread over 30 mismatch samples, the word-line row driving an extracted word line up and down, and one word read as 0 and as 1 through the bank's drawn driver, bit line, column and amplifier. Its planted fault puts one Via2 of the bitcell on the WL track, and LVS must fail.

signoff/wispram.toml gives every drawn cell its layout, so every bench of the macro simulates its extraction, and the estimated wire loads of PREB, SAE, VREF, W0EN, W1EN, WLEN and WL2EN, which the slices and rows now carry, are gone from the SPICE levels. The extraction puts about 21 fF of wiring on each bit line and 19.3 fF on the replica bit line, and 18 fF on each word line, most of it to the WL2 track of the same row. The schematic first carried 2 to 3 fF of estimated wire on a bit line; the hand estimate in spice/array.py's header, at the drawn pitch with the Metal1 straps, gives 18 fF for a bit line and 20 fF for a word line.

![The drawn bank (word-line rows, array, column slices and amplifiers) and, on its right, the replica column](doc/layout.png)

A close-up of one bitcell, with its ports labelled:

![One bitcell](doc/bitcell_layout.png)

 The kit's KLayout DRC deck, which signoff runs in full on every drawn block, holds the latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e, M1.f and M2.e to M5.f), so the project writes no second check of them.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| checkerboard | trim procedure, then, from the inverse checkerboard set with .ic: word 0 read, written with the checkerboard, read, written with the inverse and read; every other word read, written with the checkerboard and read; word 0 read again (51 cycles); each block of wispram_core on a supply of its own for energy by block, and the read path's stage times | function_typ, function, access, swing_low, swing_high, energy, energy_corners, dr1_release, dr3_vref_error, dr4_swing_at_code |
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
| column (signoff/core.toml) | the extracted column slice on BL0 of the extracted array: the restore from 0 V after PREB falls, and the pull-down from VDD after W0EN rises with DB high | column_restore, column_pulldown |
| senseamp (signoff/core.toml) | the extracted amplifier alone, its BL floating on 31.8 fF behind a precharge device: the trip point against VREF by halving, and its spread over 30 fixed-seed mismatch samples | senseamp_trip, senseamp_offset |
| wlrow (signoff/core.toml) | the extracted word-line row driving WL0 and WL2_0 of the extracted array, WLEN stepped | wlrow_rise, wlrow_fall |
| bank (signoff/core.toml) | the extracted bank: word 0 read as stored and inverted through its drawn drivers, bit lines, slices and amplifiers, SAE 250 ps after WL0 at half supply as a first run finds it | bank_read |
| model | block benches for the timed model's parameters (word line, replica, amplifier), a short read of word 0 at codes 0, 3 and 7 on the reduced extracted array, and the model in Icarus with those parameters | model_agreement |
| bist | Icarus: the self-test controller around the timed model (rtl/wispram_model.sv) with test parameters of its own: March C- on solid and checkerboard data, a stuck-at cell and a coupling fault caught at the right first address, sweeps whose smallest passing code is 4, 7 and none, X reads in standby, in the wake window and below the reference margin, and setup and hold violations | bist_bench |
| bist_reset | Icarus: 40 resets under unknown and fixed-seed random inputs, every controller output checked on both edges during reset and after release | bist_reset |
| bist_flow | flow/run.sh: the controller through the kit's stock OpenROAD flow, slow and fast corners with a 5 % derate, violations and worst slack read from the flow's own reports | flow_violations, flow_setup_slack, flow_hold_slack |

The checkerboard, sense, codes, power-up, setup and hold and every trim search hold one full row (word 0) and one full column (bit 0) of the extracted array as transistors, so errors and swing are counted over those 31 cells, energy over the alternating writes and reads of word 0, and access over reads whose Q changes. benches/reduced.py builds that reduced array at run time from the extracted one: it keeps every extracted capacitance and the devices of the 31 cells, picked by their terminal nets, ties the other cells' Q and QB to VSS and VDD, and lumps their access devices into two off devices on each bit line and one gate load on each word line, with their summed extracted junctions. The retention and march benches hold all 256 extracted cells. Every .ic and probe name inside the array is read from the netlist that the run simulates, each cell placed by the word line and bit line it is wired to, and a run whose log shows an .ic on a missing node fails. The benches that set a background print how many cells held it just after the ramp, and fail when one did not.

## Simulation budget

The recorded 10-cycle run of the whole array at typical (`make timing`, design review DR8), on 2026-12-25 with the inputs of commit 1ae09ea and beside one other ngspice run: 0 errors, 465 s of CPU, that is 46.5 s per cycle, from 18,948 Newton iterations with 22.4 ms of device evaluation each over 3,041 transistors (about 7.4 us per transistor and iteration). That is nearly twice the plan's 25 s per cycle: the periphery and the replica column hold as many transistors as the array (1,505 against 1,536). The same deck under the default sparse solver, beside a full CI run on every core, took 702 s: a run slows by about half when every core is busy.

<!-- budget -->
Generated by doc/budget_table.py from the CI run of 75cf4e8 on 2026-12-27, which ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the macro (energy_corners at fast, listed in signoff/pending). Core-minutes are the CPU time, user and system, of each ngspice run that a bench started, as the operating system accounted that process, summed over each bench's folder. A plain deck that signoff runs itself is counted by its wall-clock time instead (ngspice's own rusage line, which is wall-clock time, or the time from its command file to its log), which overstates its CPU time when it shared a core. Every ngspice run is single-threaded.

| Bench | Runs | Core-minutes | Longest run, minutes | Plan, core-minutes |
|---|---|---|---|---|
| march (trim at two temperatures, then six parts) | 8 | 81.6 | 14.8 | 100 (longest part 20) |
| checkerboard, five corners, with trim runs | 15 | 95.2 | 16.4 | 90 |
| sense, ten samples, with trim runs | 30 | 67.3 | 2.6 | 70 |
| codes, powerup, trim_start, sense_trip, vref_settle, retention, write_margin (42 by wall-clock time) | 75 | 45.8 | 3.8 | 50 |
| setup_hold, slow and fast | 8 | 17.0 | 3.0 | 20 |
| model, five corners (word line, replica, amplifier, short read) | 20 | 20.1 | 2.3 | 25 |
| drawn core's rows (signoff/core.toml), three corners (48 by wall-clock time) | 48 | 9.9 | 1.8 | 20, with the logic flow |
| planted faults (compare_case, reference_footer, replica_load, strong_pullup) (41 by wall-clock time) | 61 | 24.0 | 2.6 | none |
| all ngspice runs | 265 | 361.0 | 16.4 | 375 (cap 380) |

Wall time of each sign-off in the same run: signoff/core.toml 2.7 minutes, signoff/wispram.toml 60.0 minutes.
<!-- end budget -->

The CI run of 75cf4e8 on 2026-12-27 (a clean clone with an empty HOME, 8 cores) took 63.3 minutes of wall time (`real` of .ci/run): 2.7 for the drawn core and 60.0 for the macro, 48.5 of rows and 11.5 of planted faults. That is inside the plan's 80 minutes on 8 cores, and no ngspice process took more than 16.4 minutes of CPU (18.7 by its wall-clock line, the checkerboard at slow) against the 30-minute cap. The CI run of 5e64b6b, earlier the same day on the same circuits and this machine, took 93.8 minutes, and two of its runs passed the cap: the checkerboard's main run at slow took 1,864 s there by ngspice's wall-clock line and 1,119 s in the run of 75cf4e8, and the whole of .ci/run used 557 minutes of user time by `time` there against 365 here. The machine itself ran about one and a half times slower during that run, and at that speed CI is over 80 minutes again: the budget holds at the speed of the run of 75cf4e8, with about a fifth in hand. CI gives signoff `-j 6` beside four march parts at once, so up to nine ngspice processes share the eight cores while the march runs.

A 2-core machine cannot fit CI's 120 minutes: the 361 core-minutes of ngspice in the run of 75cf4e8 on two cores are three hours. Only this 8-core machine has been run (`nproc`, printed at the top of CI's log).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, drawn with wires, netlisted by `make netlist` into build/netlist |
| spice/ | hand-written SPICE levels (rowdec, timing, wispram) and the array netlists that spice/array.py types out |
| layout/ | the Magic scripts of the drawn core: the rules and drawing procedures, the bitcell, the tied replica cell, the array and the replica column, the column slice, the sense amplifier, the word-line row and the bank |
| rtl/ | the March C- self-test controller and its d_cosim wrapper, the timed model for chip simulation, and the flip-flop store that the macro replaces |
| benches/ | ngspice decks and the Python command benches with their measurements (benches/sram.py), and the reader of a recorded run's figures (benches/run_figures.py) |
| tests/ | tests of the measurements, their cases in tests/cases, the planted faults in tests/faults |
| flow/ | the OpenROAD flow script, its configuration, constraints and Tcl hooks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its curves, the design review table, the design notes, the corner crossings, the flip-flop store record, the layout and schematic pictures, and the scripts that write the curves, pictures and results tables |
