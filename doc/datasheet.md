# wispram datasheet

| | |
|---|---|
| Name | wispram |
| Size | 16 words x 16 bits, one port |
| Process | IHP SG13G2, 1.2 V sg13_lv devices; the drawn bank is wired on Metal1 to Metal4 (D and DB on Metal4), with the amplifiers' sample MIM between Metal5 and TopMetal1 |
| Supply | one VDD for array and periphery, 1.08 to 1.32 V |
| Clock | 100 MHz |
| Read access | 2.83 ns at slow after trim (limit 5 ns) |
| Standby | 1.99 uA at fast with CLK stopped and REFEN low |
| Area | 6,253 um2 drawn: the bank (array, column slices, amplifiers and word-line rows) 6,053 um2 and the replica column 200 um2, as the drawn core's sign-off measured them in the CI run of 5e64b6b; about 1,100 um2 more estimated for the undrawn flops, predecoders, timing block and reference, besides the reference's 2,508 um2 bypass MIM (Area below) |

The array, the replica column, the column slices, the amplifiers and the word-line rows are drawn and extracted, while the flops, the predecoders, the timing block and the reference stay schematic with estimated wire loads. The summary above and the figures of this paragraph come from the CI run of commit 01d856b on 2026-12-27 (8 cores), which simulated the circuits as they stand: read access at slow after trim 2.829 ns; read-0 swing 229.9 to 272.1 mV over the five corners; energy per access 3.490 pJ at typical and 2.705 to 4.469 pJ over the corners; standby at fast 1.992 uA. That run did not sign off, since its power-up bench stopped at slow (README, Results). The generated tables below come from the CI run of commit 8642a50 on 2026-12-26 (signoff 1.6c, 8 cores), whose whole record is in the README's results; 8642a50 predates the drawn column slices, amplifiers and word-line rows, so in its tables extracted means the drawn array and replica column, with the rest of the periphery schematic with estimated wire loads. When a CI run of these circuits signs off, its generated tables replace them. Each figure is marked extracted, schematic, model or logic.

## Introduction

wispram holds the sequencer program and the fault log of a power-management chip in place of a register file of flip-flops. The array uses a dual word-line, single bit-line 6T cell: WL connects Q to the bit line and WL2 connects QB to the same line. A read opens WL alone and one single-ended latch amplifier a column compares the bit line with a resistor reference. A write pulls bit lines low only, in two phases from one clock edge. The sense instant is self-timed by a replica bit line whose delay takes a 3-bit trim code from pins, and a March C- self-test controller lets a tester step that code.

A read or a write takes one cycle. Inputs are sampled on the rising edge of CLK and Q is valid within the access time, then holds until the next read.

## Pin view

```
          ______________________________
         |                              |
      ---| CLK                          |
      ---| CE                           |
      ---| WE                   Q[15:0] |---
      ---| A[3:0]                       |
      ---| D[15:0]                      |
      ---| TRIM[2:0]                    |
      ---| REFEN                        |
         |                              |
         |  VDD                    VSS  |
         |______________________________|
```

## Interface signals

| Signal | Sensitivity | Direction | Description |
|---|---|---|---|
| CLK | clock | input | Clock. An access starts on the rising edge and is self-timed from it. |
| CE | rising CLK edge | input | Chip enable. Low is an idle cycle. |
| WE | rising CLK edge | input | Write enable. High writes D, low reads. |
| A[3:0] | rising CLK edge | input | Word address. |
| D[15:0] | rising CLK edge | input | Write data. |
| Q[15:0] | rising CLK edge | output | Read data, no high-impedance state. Q changes only in a read. |
| TRIM[2:0] | level | input | Sense-enable delay code, static. Code 0 is the shortest delay. Set from the trim procedure. |
| REFEN | level | input | Reference enable, static. Low is standby: the reference and the drivers' supply header are off. |
| VDD | | supply | 1.08 to 1.32 V. |
| VSS | | supply | Ground. |

## Operation

| REFEN | CE | WE | Operation |
|---|---|---|---|
| 0 | 0 | x | Standby. The array holds its data, the reference draws no current and a header takes the supply off the drivers that rest low. |
| 0 | 1 | x | Not allowed. A read gives no valid data and a write may be lost. |
| 1 | 0 | x | Idle cycle. Q holds. |
| 1 | 1 | 0 | Read of word A onto Q. |
| 1 | 1 | 1 | Write of D into word A. Q holds. |

After power-up, and after REFEN rises, the first access must come at least 100 ns after VDD and REFEN are both up, since VREF settles within 100 ns of either (settling measured at 11.4 ns after a ramp and 49.8 ns after REFEN at slow with wcs resistors, on the schematic reference with all 17 amplifiers sampling it).

## Timing diagram

Inputs are changed on the falling edge of CLK (X in the diagram), which leaves half a period of setup and of hold. The self-test controller does the same. A write takes its word in the cycle in which it is sampled, and Q follows only a read.

```
 cycle        |   write A1    |    read A1    |     idle      |
               _______         _______         _______
 CLK   _______/       \_______/       \_______/       \_________
 CE   X====== 1 ======X====== 1 ======X====== 0 ================
 WE   X====== 1 ======X====== 0 ======X=========================
 A    X===== A1 ======X===== A1 ======X=========================
 D    X===== D1 ======X===============X=========================
              ^               ^  sampled
 Q     ========= old word =======================X== D1 ========
                              |----- tACC -------|
 word  = old =====X=========== D1 ==============================
```

## Trim procedure and self-test

The sense instant must be set once per die. The procedure steps TRIM at 1.08 V, at -40 C and at 105 C, takes the smallest code that reads a checkerboard and its inverse on a full row at both temperatures, and adds one code of guard, saturating at 7 with a no-guard flag. A die on which no code passes is rejected. In the CI run of 8642a50 the procedure found code 0 passing at both temperatures and chose code 1, at every corner and in every mismatch sample (extracted).

The March C- self-test controller (rtl/march.sv) runs {w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0} over the 16 words, 160 operations, with solid or row-checkerboard data, at a given code or stepping the code from 0 as the procedure does. It launches CE, WE, A and D on the falling edge and compares Q on the rising edge with case inequality, so an unknown read fails. It reports pass, fail, the first failing address and the count of failing reads, and it can run a range of its six elements and stop, so that a tester can hold the array in standby between elements for a data-retention test.

| Self-test figure | Value | Source |
|---|---|---|
| March C- on the whole extracted array at typical, six parts with a check of every cell after each | 0 fails in 166 cycles | extracted |
| self-checking bench: good run, stuck-at and coupling faults at the right address, sweeps to codes 5, 7 with no guard, and none | 0 failed checks | logic, Icarus |
| outputs unknown after reset, under unknown and random inputs | 0 | logic, Icarus |
| controller through the kit's OpenROAD flow, slow and fast, 5 % derate: violations, worst setup and hold slack | 0, 0.563 ns, 0.101 ns | logic, OpenROAD |
| controller area | 655 cells, 9,399 um2 of cells | logic, OpenROAD |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| CLK frequency | | 100 | 100 | MHz |
| Input source impedance and edges as characterised | | 2 kOhm, 100 ps | | |
| Q load as characterised | | 20 | | fF |

## Characterisation corners

| Corner | Devices | VDD, V | Temperature, C | Resistors, capacitors |
|---|---|---|---|---|
| typ | tt | 1.20 | 27 | typical |
| slow | ss | 1.08 | -40 | wcs |
| fast | ff | 1.32 | 105 | bcs |
| sf | slow NMOS, fast PMOS | 1.08 | -40 | typical |
| fs | fast NMOS, slow PMOS | 1.08 | 105 | typical |

## Timing characteristics

<!-- results: timing -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26. Figures in brackets are printed by the bench at corners where no row judges that figure.

| Parameter | typ | slow | fast | sf | fs | Unit | Source |
|---|---|---|---|---|---|---|---|
| tACC, CLK to valid Q, after trim (code 1) | (1.781) | 2.851 | (1.304) | (2.276) | (2.288) | ns | extracted |
| tACC, short read at code 0 (model bench) | (1.773) | (2.836) | (1.296) | (2.262) | (2.277) | ns | extracted |
| tACC, timed model at code 0 | (1.753) | (2.795) | (1.285) | (2.231) | (2.250) | ns | model |
| model against transistors, largest over codes 0, 3 and 7 | 1.15 | 1.43 | 1.03 | 1.49 | 1.20 | % | model |
| tCYC, cycle | 10 | 10 | 10 | 10 | 10 | ns | |
| tSU, setup of CE, WE, A, D | - | -0.034 | -0.015 | - | - | ns | extracted |
| tH, hold of CE, WE, A, D | - | 0.133 | 0.073 | - | - | ns | extracted |
| replica bit line to half supply after RWL, code 0, replica column alone | 0.119 | 0.192 | 0.090 | - | - | ns | extracted |

<!-- end results -->

Setup and hold were measured pin to pin at CLK and input 50 %, each with the other side of the window held. A negative setup means the input may change that long after the edge. The two are not meant to be used together: an input that arrives at its setup limit leaves the flop's master half charged and must then stay longer than the hold limit. With the falling-edge launch, both have about 5 ns of margin at 100 MHz.

![Read access at each corner against the limit](access.png)

The read-0 bit-line swing at SAE sets the sense margin. It grows with the code by 10 to 15 mV a step (the run of 8642a50), and the code that the trim procedure chooses leaves 229.9 to 272.1 mV over the five corners (the CI run of 01d856b) against a window of 150 to 450 mV.

![Read-0 swing against trim code at the five corners](swing_code.png)

<!-- results: swing -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26. Figures in brackets are printed by the bench at corners where no row judges that figure.

| Parameter | typ | slow | fast | sf | fs | Unit | Source |
|---|---|---|---|---|---|---|---|
| smallest read-0 swing at SAE, code 1 | 234.9 | 243.9 | 252.8 | 235.4 | 216.5 | mV | extracted |
| largest read-0 swing at SAE, code 1 | 242.5 | 249.2 | 261.7 | 240.9 | 223.8 | mV | extracted |
| swing at code 0 | (224.9) | 231.7 | (244.6) | 225.3 | (207.8) | mV | extracted |
| amplifier trip against VREF | - | -2.34 | -2.27 | - | - | mV | extracted bit line |
| precharge release after the slowest amplifier latches | 447 | 427 | 383 | 363 | 638 | ps | extracted |
| write margin, mean minus 3 sigma of 40 samples | - | 167.6 | - | - | - | mV | schematic |

<!-- end results -->

## Timing model

rtl/wispram_model.sv is the macro for chip simulation. Its read access is the sum of the clock, decode, word-line, sense and output delays, with the replica's delay plus the code's share as the sense delay, and it returns X for a read whose code gives too little swing, in standby, within 100 ns of REFEN rising, or after a setup or hold violation. rtl/wispram_model_corners.svh holds its parameters at each corner, generated from the CI run of 8642a50, for example `` wispram_model #(`WISPRAM_SLOW) u_ram (...) ``. The model bench takes every parameter from block simulations of the drawn blocks as extracted at the corner and compares the model's access with a short read of the transistors at codes 0, 3 and 7 (table above).

## Power characteristics

<!-- results: power -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26. Figures in brackets are printed by the bench at corners where no row judges that figure.

| Parameter | typ | slow | fast | sf | fs | Unit | Source |
|---|---|---|---|---|---|---|---|
| energy per access, alternating checkerboard reads and writes of one word | 3.215 | (2.464) | (4.161) | (2.539) | (2.627) | pJ | extracted |
| standby current, CLK stopped, REFEN low | - | - | 1.915 | - | - | uA | extracted |

<!-- end results -->

The specification sets energy at typical (limit 4 pJ) and standby at fast (limit 5 uA). At fast the energy is 4.469 pJ (the CI run of 01d856b), above 4 pJ: the supply is highest, and there the amplifiers with their output latches and Q loads take 1.737 pJ of a read, and the timing block 1.240 pJ of a read and 1.523 pJ of a write (the README's energy by block, same run). Each extracted bit line carries about 21 fF of wiring (the README's layout section), where the schematic first estimated 2 to 3 fF and the hand estimate at the drawn pitch in spice/array.py gives 18 fF. The reference divider draws 40 uA at 1.2 V while REFEN is high, about 0.48 pJ of each cycle's energy.

<!-- results: standby -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26.

| Standby by block at fast | Current, uA | Source |
|---|---|---|
| array, 256 cells | 0.477 | extracted |
| replica column | 0.030 | extracted |
| periphery (flops, timing, decoder, drivers, amplifiers) | 1.398 | schematic |
| reference, REFEN low | 0.010 | schematic |
| total | 1.915 | |

<!-- end results -->

In standby two PMOS headers of 0.25 um length, off while REFEN is low, take the supply off the drivers whose outputs rest low: 40 um for the word-line drivers and 60 um for RWL, PREB, SAE and the access and enable lines, each on its block's supply so that energy can be read by block. Each is held low by its own NMOS, whose gate a stage on VDD holds high, so no gated output floats. The flops' and predecoders' p devices that rest off are 0.15 um long, which halves their leakage at fast. What the periphery still draws is mostly the flops, the amplifiers, the columns' precharge holding the bit lines against the cells' access devices, and the clock buffer. The header's rail is back within 1 % of VDD 0.53 ns after REFEN rises at fast (a copy of the retention deck with that measure added, run once outside CI on 2026-12-26), and a read 100 ns after REFEN rises returns its word (the row retention_wake_read).

![Standby current by block at fast](standby.png)

## Area

<!-- results: area -->
<!-- end results -->

The rest of the macro is not drawn yet, so its outline is not known. Estimated, not measured:

| Block | Area, um2 | Source |
|---|---|---|
| flops, predecoders, timing block with its replica slice and dummy amplifier, and reference switch, about 610 transistors at the kit's standard-cell density (1.6 um2 a transistor) | about 980 | estimated |
| MIM capacitors: reference bypass (2,508) and replica trim (18) | about 2,530 | estimated, may lie above the bank between Metal5 and TopMetal1 |
| reference resistors (rppd, 1 um wide, 115 um long) | about 115 | estimated |
| self-test controller, if placed beside the macro | 9,399 of cells | logic, OpenROAD |

The amplifiers' sample capacitors already lie over the amplifiers in the bank, between Metal5 and TopMetal1, so the reference's bypass must find room above the array and the word-line rows.

![The drawn bank and, on its right, the replica column](layout.png)

## Against the flip-flop store

The store that wispram replaces was rebuilt from the same ports (rtl/ffstore.sv) as 16 x 16 sg13g2 flip-flops, taken through the kit's stock OpenROAD flow at 100 MHz, and simulated in ngspice on the kit's standard-cell netlists with the flow's extracted wire capacitance and the macro's own stimulus, source impedance and Q load (`make ffstore`, recorded in the flip-flop store record, run on 2026-12-26 with the inputs of commit 2c46369). wispram's standby and energy come from the CI run of 01d856b, its drawn area from the drawn core's sign-off in the CI run of 5e64b6b.

| Figure | Flip-flop store | wispram | Ratio |
|---|---|---|---|
| standby current at fast, uA | 29.78 | 1.992 | 15 |
| energy per access at typical, pJ | 18.97 | 3.490 | 5.4 |
| area, um2 | 27,918 of cells (1,277 cells) | 6,253 drawn (bank and replica column), about 7,350 with the estimated periphery and about 9,900 with the reference's bypass beside the bank | about 3 to 4 |

Most of the store's energy goes to clocking its 272 flops and their tree on every edge, since the flow does not gate the clock. A read that changes no Q still takes 16.9 pJ there.

## Schematics

The leaf cells are xschem schematics. The bitcell, the sense amplifier and the input flop are shown below (`make schematic-png`).

![Bitcell](bitcell.png)

![Sense amplifier with its output latch](senseamp.png)

![Input flop](dff.png)

## Against the specification

<!-- results: specification -->

Generated by doc/results_tables.py from the CI run of 8642a50 on 2026-12-26.

| Row | Limit | Figure | Status |
|---|---|---|---|
| checkerboard at typical and every corner, March C- at typical | at most 0 errors | 0 errors | met, extracted |
| read access at slow after trim | at most 5 ns (stretch 3.5) | 2.85 ns | met, stretch met, extracted |
| read-0 swing at SAE, every corner | 150 to 450 mV | 216.5 to 261.7 mV | met, extracted |
| write margin at slow, mean - 3 sigma of 40 | at least 60 mV | 167.6 mV | met, schematic |
| energy per access at typical | at most 4 pJ | 3.22 pJ | met, extracted |
| retention at fast | at most 5 uA (stretch 1.5) | 1.92 uA | met, stretch missed, extracted |
| model access against the transistors, every corner | at most 15 % | 1.03 to 1.49 % | met, model against extracted |
| self-test bench, reset test, flow violations and slack | at most 0, at most 0, at most 0, at least 0, at least 0 | 0, 0, 0, 0.563 ns, 0.101 ns | met, logic |

<!-- end results -->

## Curves

The three curves above are generated from the run by doc/datasheet_plots.py (`make datasheet-plots RUN=... LABEL=...`). Standby by block comes from the sign-off's values table. The swing against code and the access at each corner come from the figures that the codes and checkerboard benches printed in the same run, since the values table holds only the corners at which a row is judged.
