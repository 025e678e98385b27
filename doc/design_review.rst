Design review
=============

The plan of wispram was reviewed before design by readers who had only the requirements and the plan. Each finding below gives the failing case they worked, its severity, the fix as built, and the test or run that covers it. The test rows are the project's own rows in the sign-off configuration, printed by every CI run. A second reading of the plan found the cases C1 to C3 at the end.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR1
     - A read 0 at slow: a precharge restarted by SAE lifts the bit line past VREF while the latch is still regenerating, and the replica line climbs back through its trip inverter and drops SAE early.
     - serious
     - Precharge (array and replica) restarts only when the access latch clears, which waits for a dummy amplifier on the replica line to resolve plus four gate delays. SAE is the AND of the replica trip and the access latch, so it stays high until precharge restarts.
     - Release margin from the last amplifier output at VDD/2 to PREB falling, at least 50 ps: ``dr1_release`` (procedure's code, every corner, checkerboard bench) and ``dr1_release_code0`` (code 0, every corner, codes bench).
   * - DR2
     - A read 1 at fast: an input device of about 0.3 um2 kicks about 120 mV onto a floating bit line while VREF on its decoupling does not move.
     - serious
     - Each amplifier samples VREF onto a local capacitor through a PMOS switch that opens with PREB, so both inputs float with matched capacitance and see the same PREB feedthrough when SAE fires.
     - ``dr2_trip`` (trip point within 10 mV of zero at slow and fast, sense_trip bench with the real vref block and a floating line) and ``dr2_read1`` (read 1 at fast with a +3 sigma threshold shift on the bit-line input).
   * - DR3
     - The first read of a short trim bench comes 20 ns after the ramp, while VREF is still 100 to 400 mV off, so the code depends on when the bench starts.
     - serious
     - Every bench ramps VDD with REFEN high and waits 100 ns with CLK low. The vref block is a compensated divider whose capacitors hold the resistor ratio, so it follows a supply ramp at once.
     - ``dr3_vref_error`` (VREF at the first SAE within 2 mV, checkerboard bench), ``dr3_settle_ramp`` and ``dr3_settle_refen`` (under 100 ns at slow, vref_settle bench), ``dr3_same_code`` (trim started 100 ns and 300 ns after the ramp, trim_start bench).
   * - DR4
     - The cell reads at 25 to 35 uA at slow, so a gate delay is worth about 90 mV of swing and a gate-delay trim step lands swing outside 150 to 450 mV.
     - serious
     - The trim switches binary-weighted MIM loads onto the replica bit line, so a step is a fixed share of the replica's delay and finer than a gate delay.
     - ``dr4_code0`` (code 0 at least 170 mV at slow and sf), ``dr4_step`` (no step above 50 mV, every corner), both from the codes bench, and ``dr4_swing_at_code`` (at most 400 mV at the procedure's code, checkerboard bench).
   * - DR5
     - The self-test and the benches launch inputs on the sampling edge, so address, data and WE can split between two operations.
     - major
     - The self-test controller and every bench change inputs on the falling edge of CLK and sample Q on the rising edge. The setup and hold of CE, WE, A and D are measured pin to pin on the input flops and the timing block, and the start window of the access latch opens two gates later than first built, so that a falling CEQ has crossed half supply before it opens.
     - The cosim check launches on the falling edge and gives the same results with 10 ps and 1 ns bridges. ``dr5_setup`` and ``dr5_hold`` (each at most 1 ns at slow and fast, setup_hold bench), whose figures are proven by a write and read on the whole macro with every edge at its limit, including idle cycles that a spurious access would corrupt. The timed model checks a setup and hold window, given as parameters, at its inputs and makes the access X on a violation (``bist_bench``).
   * - DR6
     - Power-up can wake the access latch in a read with precharge on, so the replica never trips and a word line stays open.
     - major
     - Every state that holds a word line ends at its own timeout in the delay line (T2 for a read and for write phase 1, T4 for phase 2), whatever SAE does.
     - ``dr6_idle`` and ``dr6_errors`` (powerup bench at slow and fast, from each state of the access latch and the WE flop).
   * - DR7
     - The periphery leaks about 1.8 uA at fast, more than its budget line.
     - major
     - Budgeted by block and measured from separate supply pins of the core. The periphery first measured 1.95 uA against its 1.5 uA line, so the drivers that rest low in standby went behind a header that REFEN low turns off (C2), and the flops' and predecoders' p devices that rest off moved from L 0.13u to 0.15u, which halves their leakage at fast.
     - ``retention`` and the rows ``retention_array``, ``retention_replica``, ``retention_periphery`` and ``retention_reference`` (retention bench at fast).
   * - DR8
     - The benches overrun CI's time and the default run limit.
     - major
     - One 10-cycle run of the whole array at typical was timed first, and every bench is budgeted in cycles from it. The trim procedure tries code 0 first, then bisects. Every bench runs ngspice's KLU solver, the self-test runs in parts (DR15) at a 1 ns step ceiling, and the checkerboard's sequence is cut to 51 cycles.
     - The simulation budget in the README, with the CPU time of each bench in one full sign-off run.
   * - DR9
     - With one full row and one full column as transistors, the other words read 1 whatever was written.
     - minor
     - While the array is schematic, errors and swing are counted over the 31 real cells, energy over the accesses to the full row and access over reads whose Q changes. Each figure says which cells it counts.
     - The checkerboard bench prints the number of real cells that it counts.
   * - DR10
     - A smallest passing code of 7 has no guard code, and an unknown read can pass a self-test that compares with !=.
     - minor
     - The procedure's guard saturates at 7 with a no-guard flag, and a procedure that finds no code fails its bench. The self-test compares with !==, and its self-checking bench runs in Icarus around the timed model, which reads X below the reference margin, in standby and in the 100 ns wake window.
     - Unit tests of the procedure (tests/test_measure.py). ``bist_bench``: the sweep returns code 5 with the model's smallest passing code at 4, code 7 with the no-guard flag at 7, and a failure with no_code when no code passes, and X reads fail the run. The planted logic fault (a compare with != in place of !==) must fail ``bist_bench``.

Review of the drawn core and the simulation budget
--------------------------------------------------

The plan's layout and simulation budget were read again after the first whole circuit had landed. The array and the replica column are now drawn, and every bench simulates their extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR11
     - A reduced array built from the extraction leaves the removed cells' Q and QB held only by capacitors, so the operating point fails, and the load devices keep the schematic's junctions.
     - serious
     - benches/reduced.py builds the reduced array at run time from the extracted array in the run's netlist. It finds each cell's storage nodes from its access devices (gate on WL or WL2 of a word, one end on a bit line), keeps the 31 cells of word 0 and bit 0, ties the other cells' Q to VSS and QB to VDD in every capacitor, and lumps their access devices into two off devices per bit line and one gate load per word line, each with the summed extracted junctions. It refuses a netlist whose lines do not parse, a device in two cells, a cell without its six devices or lumped devices that differ.
     - tests/test_reduced.py: a 3 x 3 corner of the extracted array with known loads, junctions and capacitances, a garbled copy that must fail, and edited copies. The recorded run, ``make reduced-check`` on 2026-12-26 on the circuits of commit 395d321: the checkerboard at typical on the whole extracted array and on the reduced one, both at code 1 with 0 errors, gave an access of 1.7379 and 1.7365 ns (-0.1 %), a read-0 swing of 214.5 to 218.6 mV and 209.3 to 217.4 mV (-2.4 % and -0.6 %, over the same reads of word 0 and bit 0) and 3.217 pJ for both. No log of either shows a singular matrix or a fallback to a transient operating point. The whole array's main run took 2,077 s of CPU, the reduced one's 1,171 s.
   * - DR12
     - An .ic on a name that the flat extraction renamed is ignored with a warning, so a bench starts from whatever the ramp leaves.
     - major
     - The log screen fails a run on "IC on non-existent node". The march, checkerboard and sense_trip benches read every cell's .ic and probe name from the netlists that the run includes, placing each cell by its word line and bit line (the flat extraction's access devices, or the schematic's bitcell instances), and fail on a missing or doubled cell. The march and checkerboard check every cell's level after the ramp, before the first access, and fail when one lost its background. The retention deck sets the flat names (xr<w>c<b>_q) and measures every cell's level 80 ns after the ramp, so a wrong name fails its measure.
     - The log screen's test case in tests/cases; the tests of the cell names in tests/test_march.py; ``march_held_start`` (every cell of the six parts held its background), ``retention_held_start`` and the checkerboard's ``background_held``.
   * - DR13
     - A pitch of 3.06 um along the word line breaks the poly end-cap and gate spacing rules between neighbouring cells.
     - minor
     - The drawn bitcell runs its gates along the bit line, so no poly end cap faces the next column, and its pitch is set from the kit's rules in layout/core.tcl: 2.95 um along the word line and 2.42 um along the bit line, where the schematic's estimate took 1.6 um. The 16 x 16 array is placed with every other row mirrored. spice/array.py carries the drawn pitch and its wiring estimate, with the Metal1 straps, in its header, and the schematics it types out carry no wire loads.
     - signoff/core.toml runs the kit's DRC, LVS and extraction on the bitcell, the tied cell, the array and the replica column in CI, with a planted layout fault that LVS must catch.
   * - DR14
     - The sample capacitor and the trip bench stay matched to the estimated bit line, while the Metal1 strap adds about 5 fF.
     - major
     - The trip bench (benches/sense_trip.py) floats bit 0 of the reduced extracted array on the amplifier and prints the line's capacitance (35.1 fF at slow, 34.0 fF at fast). CSAMPLE is 31.8 fF, so the sample node carries the same load as the extracted line with its column and input. The larger samples slowed VREF after a ramp, so the reference now runs at 40 uA and vref_settle loads it with all 17 amplifiers (design notes).
     - ``dr2_trip`` and ``dr2_read1`` on the extracted bit line at slow and fast; ``dr3_settle_ramp``, ``dr3_settle_refen`` and ``dr3_vref_error`` with the amplifiers' load.
   * - DR15
     - The budget for the drawn core did not add up, a three-part self-test leaves one part of 64 operations, and parts hidden inside one bench are not counted by signoff's -j.
     - serious
     - The self-test controller takes a first and a last element, and the march bench runs one part per March element (16 or 32 operations), each its own ngspice process from an .ic background to a check of every cell. CI runs half the cores' worth of parts at once and sets signoff's -j so that the parts and the other benches together never exceed the cores. The checkerboard's sequence is 51 cycles in place of 64.
     - The CPU time of every bench and the wall time of the CI run in the README's simulation budget (the CI run of 8642a50: 72.7 minutes of wall time on 8 cores, 479 core-minutes with the planted faults, over the 380 of the plan on a machine that runs every deck about 1.5 times slower than the one the plan was set on, and no ngspice process over 25.2 minutes); ``march_parts`` (all six parts ran to their end).
   * - DR18
     - A plain larger divider for the reference's energy: at 16.7 uA the time constant with the bypass and the 17 samples grows from 14 to about 33 ns and dr3_settle_refen to about 120 ns, and halving the bypass doubles the kickback past its 5 mV bound.
     - major
     - The reference divider is unchanged (40 uA while REFEN is high), and the energy work took the word-line and write-phase levers instead. The reference's share is printed as a block of its own by the checkerboard (0.63 pJ a cycle at fast), so a later change of the divider is judged against both bounds and its energy at once.
     - ``dr3_settle_refen`` and ``dr3_vref_error`` (unchanged rows, every CI run); the checkerboard's energy of the reference at every corner (the README's energy by block).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - C1
     - With solid data every bit line falls together, so neighbour coupling costs no swing, and a self-test on solid data can accept a code that fails on mixed data.
     - major
     - The self-test controller has a row-checkerboard background beside solid data, and its sweep accepts a code only when both pass. The benches' trim procedure reads a checkerboard and its inverse on the full row, and the array netlists carry the coupling between neighbouring bit lines.
     - The cosim check (phases 3 and 4: a code that passes solid data and fails mixed data against the stand-in); the march bench runs the checkerboard background.
   * - C2
     - With a standby header, gated outputs that drive powered gates float at mid-level, and a retention figure taken 200 ns after the ramp misses it.
     - major
     - PMOS headers of 0.25 um length, off while REFEN is low, feed only drivers whose outputs rest low in standby: 40 um for the 32 word-line drivers and 60 um for RWL, PREB, SAE and the access and enable lines, each on its block's own supply. Each takes its input from a gate on VDD that rests high, so its own NMOS holds the output low while the rail sags. Drivers whose outputs rest high, and the predecoders, whose selected line rests high, stay on VDD. The retention bench ends with a write, reads current from 3.35 us after REFEN falls, once the rail has settled, and then wakes the macro and reads a word.
     - ``retention_periphery`` (at most 1.5 uA at fast), ``retention_settled`` (the periphery current moves by at most 10 nA across its window), ``retention_gated_low`` (every gated output below 10 mV in standby) and ``retention_wake_read`` (word 0 read 100 ns after REFEN rises, every bit flipping), all from the retention bench at fast. Every bench that reads or writes runs through the header.
   * - C3
     - The model accepts a read 10 ns after REFEN rises, while VREF is still near VDD, and a write in standby that the macro would lose.
     - major
     - The timed model reports any access while REFEN is low or within T_WAKE (100 ns) of its rise, returns X for such reads and marks such a write's word unknown. The README and the datasheet state that CE must be low while REFEN is low and for 100 ns after it rises.
     - ``bist_bench``: reads with REFEN low and within the wake window return X, writes there leave their word X, a read just past the wake window returns its word, and March C- with REFEN low fails at word 0.

Review of the drawn core
------------------------

A review of the drawn array and replica column asked for five repairs before the periphery was drawn; R6 came from reading the documents after it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Finding
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - The README and the datasheet quoted the write margin as 262.7 mV, the mean plus three sigma, where the row judges the mean minus three sigma (167.6 mV).
     - major
     - Every results table of the README and the datasheet is written from a run's spec/values.csv by doc/results_tables.py (``make results-tables``), which quotes the figure that the row judges and names the run.
     - tests/test_results_tables.py (a 3-sigma row takes its first value; every row of both configurations has a line); the tables of the final CI run.
   * - R2
     - The datasheet said the extracted bit lines carry about three times the schematic's estimate, where the README gave 21 fF against 18 fF.
     - minor
     - Both documents give the extracted wiring (about 21 fF a bit line), the schematic's first estimate (2 to 3 fF) and the hand estimate at the drawn pitch in spice/array.py (18 fF), each named.
     - Read in the README's layout section and the datasheet's power section.
   * - R3
     - The extraction's wiring capacitance is the same at every corner, while the slow and fast corners take the kit's wcs and bcs capacitors.
     - major
     - Magic writes the wiring as plain capacitors, which no corner scales; the kit's own device for extracted wiring, cparasitic, scales by 1.1 at wcs and 0.9 at bcs. ``make wiring-spread`` (benches/wiring_spread.py) reruns the codes bench at slow and fast with the wiring scaled so, beside the bench as signed off. The finding stands in signoff/pending as a tool item.
     - ``make wiring-spread``, recorded in the design notes; the pending row ``extraction:wiring_corners``.
   * - R4
     - benches/sram.py and benches/reduced.py imported each other.
     - minor
     - BenchError lives in benches/bench_error.py, which both import, and sram imports reduced at its top.
     - The unit tests import every bench module.
   * - R5
     - The amplifier's schematic PNG was too small to read, and doc/layout.png showed no device.
     - minor
     - doc/schematic_png.py draws every schematic at a fixed 0.8 pixel a unit, so the amplifier's comes out 2,816 pixels wide, and doc/layout_png.py adds doc/bitcell_layout.png, one bitcell at about 200 pixels a micrometre with its port labels.
     - ``make schematic-png`` and ``make layout-png``, whose PNGs are committed.
   * - R6
     - The datasheet and the README's opening described the macro as before its periphery was drawn.
     - minor
     - Both name the drawn blocks; the datasheet's summary, area, process and comparison take the run of 01d856b.
     - Read in both documents.
