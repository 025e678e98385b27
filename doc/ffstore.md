# Flip-flop store

The chip held its sequencer program and fault log in a 16 x 16 store of sg13g2 flip-flops before wispram. For the datasheet's comparison we rebuild that store from rtl/ffstore.sv, with the macro's ports (CLK, CE, WE, A[3:0], D[15:0], Q[15:0]), through the kit's stock OpenROAD flow at 100 MHz, and simulate the flow's final netlist on the kit's standard-cell SPICE netlists with the macro's own stimulus.

## Results

Both runs were made on 2026-12-26 (06:22 to 07:03 UTC) on the inputs of commit 2c46369, with ngspice 45 and OpenROAD 26Q2. The macro's figures are those of the README, from the CI run of commit 425f7f2.

| Figure | Corner | Flip-flop store | wispram |
|---|---|---|---|
| standby current, uA | fast | 29.78 | 2.467 |
| energy per access, pJ | typ | 18.97 | 3.216 |
| cell area, um2 | | 27,918.2 | |
| die area, um2 | | 86,418.4 | |

The store read back every bit of its three reads (48 bits, no error), and its CLK to Q access was 0.822 ns at typical. The macro's area is left blank because its periphery is not drawn yet.

The flow closed with no routing, antenna, slew, capacitance or fanout violation, a worst setup slack of 2.23 ns (slow) and a worst hold slack of 0.19 ns (fast). The cell area counts the 1,277 placed cells and no fill. The die is at the flow's 35 % utilisation with a 17.5 um margin, so the cell area is the fairer figure to set beside a drawn macro.

## What the figures include

Both figures come from the current drawn from the one VDD source, which feeds every cell of the flow's final netlist (6_final.v):

| Cells | Count |
|---|---|
| flip-flops (sg13g2_dfrbpq_1), 256 for the words and 16 for Q | 272 |
| tie-high cells, one on each flop's unused reset | 272 |
| clock tree built by the flow (one buf_8 root, 14 buf_16 branches, 42 buf_16 leaves, 6 balancing loads) | 63 |
| input and output buffers | 38 |
| buffers added by placement | 104 |
| write enables, read multiplexer and decode | the rest |

That is 16,358 transistors. Fill cells are excluded, as the final netlist lists none and the kit's fill cells hold no devices. The wiring is the flow's own extraction (6_final.spef): each net's total capacitance, coupling included, is lumped to ground, 5.69 pF over 1,272 nets, and wire resistance is left out. Each Q carries the macro's 20 fF load. Every input is driven through 2 kOhm with 100 ps edges, as on the macro's benches, and the energy that the input sources deliver is not counted, as it is not for the macro.

Standby follows the macro's retention bench: a supply ramp of 20 ns, one write of word 0's checkerboard 100 ns later, then CE low and CLK stopped low. The current is averaged from 270 to 400 ns. It settled to within 0.1 uA of its final value by 200 ns. The store has no reference to switch off, so nothing else changes.

Energy follows the macro's checkerboard: the energy drawn over four cycles at 100 MHz (a write of word 0's checkerboard, a read, a write of its inverse and a read), per cycle. The store has no .ic, so word 0 first takes the inverse checkerboard in a write of its own and is read once before those cycles, which leaves the flops and Q in the state that the macro starts them in. The writes took 19.5 pJ and the reads 19.2 and 17.7 pJ. A further cycle in the same run that read word 0 again, with Q unchanged, took 16.9 pJ. Most of the energy therefore goes to clocking the 272 flops and their tree on every edge, whether or not the store is accessed, since the flow does not gate the clock.

## Running it

    make ffstore

This runs `flow/run.sh ffstore` (about 2 minutes, into build/flow/ffstore), then benches/ffstore.py on the final netlist, into build/ffstore/sim. The script writes the store as one subcircuit on the kit's cells, loads the models for each corner the way the sign-off header does, and runs ngspice on one thread, one corner after the other. The standby run took 657 s of CPU and the energy run 1,365 s. It fails on any problem in an ngspice log, on a cell or net that it cannot place, and on a wrong read.
