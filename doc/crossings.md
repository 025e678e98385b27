# Corner crossings

The five sign-off corners pair each process corner with one supply and one temperature: slow transistors with 1.08 V, -40 C and wcs passives, and fast transistors with 1.32 V, 105 C and bcs passives. The specification's ranges (1.08 to 1.32 V, -40 to 105 C) allow other pairings, and a block can depend on them in its own way. The replica timing, for example, balances MIM loads against cell current, and the reference is an rppd divider. We therefore run each block's shortest bench once, outside CI, at the four crossings that the corners leave out.

| Crossing | Process | VDD, V | Temperature, C | Resistors, MIM, HBT | What it tries |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -40 | wcs | slow and cold at the top of the supply |
| ff_hot_lv | ff | 1.08 | 105 | bcs | fast and hot at low supply |
| ss_bcs | ss | 1.08 | -40 | bcs | slow transistors with fast passives |
| ff_wcs | ff | 1.32 | 105 | wcs | fast transistors with slow passives |

Slow and cold at 1.08 V with wcs passives is the slow corner itself, which CI already runs.

## Benches

| Block | Bench | What it runs |
|---|---|---|
| bitcell | write_margin | the cell alone, DC, both sides, 40 mismatch samples |
| senseamp | sense_trip | the amplifier with the real reference on bit 0 of the reduced extracted array, floating |
| vref | vref_settle | the reference with all 17 amplifiers sampling it, after a supply ramp and after REFEN rises |
| replica column, timing, decoder, columns and amplifiers | codes | the whole macro, read-0 swing at all eight codes and the release margin at code 0 |
| whole macro in standby | retention | standby current by block, from separate supplies |

## Running them

    make crossings

This runs `signoff sim` on benches/crossings.toml at the four crossings with `-j 2`, into build/crossings. That configuration includes the sign-off configuration and adds only the four corners, so the benches, cells and [spice] options are those of the sign-off. It is kept outside signoff/ so that CI does not run it. The target needs the netlists in build/netlist (`make netlist`) and builds nothing itself.

`--corner` replaces each row's own corners, so every row of these benches is judged at every crossing, including rows that the sign-off judges at named corners only (for example dr4_code0 at slow and sf, and the retention rows at fast). The target exits non-zero while any row other than a stretch row misses. The tables are written either way, to build/crossings/spec/table.md and build/crossings/spec/values.csv, with each run's deck and log beside them.

## Results

The run was `make crossings` on 2026-12-27 (02:47 to 03:15 UTC, with -j 2 beside four other ngspice runs), on the circuits and benches of commit 9258788: every drawn cell (array, replica column, column slice, sense amplifier and word-line row) as extracted, the rest schematic. Every row held at every crossing but the stretch row of retention, which misses at the two fast crossings as it does at fast. The table is signoff's own table of that run (build/crossings/spec/table.md), where each row's worst, least and greatest figures are taken over the four crossings.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest bit-line level that still flips the cell from either side, mean minus three sigma, slow 1.08 V -40 C, schematic | at least 60 | 167.63 | mV | ss_bcs, 3sigma of 40 samples | 167.63 | 432 | met on the schematic |
| supply current with the clock stopped and the reference off, fast 1.32 V 105 C, extracted | at most 5 | 1.9917 | uA | ff_wcs | 0.00021078 | 1.9917 | met on the schematic |
| stretch goal for retention | at most 1.5 | 1.9917 | uA | ff_wcs | 0.00021078 | 1.9917 | missed on the schematic (stretch) |
| cells of the extracted array holding the .ic checkerboard 80 ns after the ramp | at least 256 | 256 | cells | ss_cold_hv | 256 | 256 | met on the schematic |
| last amplifier output at VDD/2 to PREB falling, at code 0 | at least 50 | 363.66 | ps | ss_cold_hv | 363.66 | 554.69 | met on the schematic |
| amplifier trip point on a floating bit line with the real reference, counted from the released line | at least -10, at most 10 | -7.3389 | mV | ss_bcs | -7.3389 | -2.3067 | met on the schematic |
| a read 1 passes with a +3 sigma threshold shift on the bit-line input | at least 1 | 1 |  | ss_cold_hv | 1 | 1 | met on the schematic |
| VREF within 1 mV after a supply ramp | at most 100 | 17.155 | ns | ff_wcs | 4.719 | 17.155 | met on the schematic |
| VREF within 1 mV after REFEN rises | at most 100 | 56.035 | ns | ff_wcs | 35.686 | 56.035 | met on the schematic |
| read-0 swing at SAE at code 0 | at least 170 | 216.86 | mV | ff_hot_lv | 216.86 | 270.12 | met on the schematic |
| largest swing step between adjacent trim codes | at most 50 | 14.265 | mV | ff_wcs | 9.4727 | 14.265 | met on the schematic |
| every trim code adds swing | at least 0 | 6.5377 | mV | ff_hot_lv | 6.5377 | 9.3981 | met on the schematic |
| standby current of the 256 cells | at most 2 | 0.47731 | uA | ff_wcs | 0.00028317 | 0.47731 | met on the schematic |
| standby current of the replica column | at most 0.2 | 0.029828 | uA | ff_wcs | 1.771e-05 | 0.029828 | met on the schematic |
| standby current of flops, decoder, drivers, amplifiers and timing | at most 1.5 | 1.4752 | uA | ff_wcs | 0.00024845 | 1.4752 | met on the schematic |
| standby current of the reference with REFEN low | at most 0.05 | 0.0092959 | uA | ff_wcs | -0.00059268 | 0.0092959 | met on the schematic |
| change of the periphery's standby current between the two halves of the window in which it is read, as the header's rail settles | at most 10 | 7.7318 | nA | ff_wcs | 3.0044 | 7.7318 | met on the schematic |
| highest level of any output on the header's rail (word lines, RWL, PREB, SAE, the access and enable lines) in standby | at most 10 | 0.043814 | mV | ss_bcs | 0.033704 | 0.043814 | met on the schematic |
| bits of word 0 read correctly 100 ns after REFEN rises from standby, each flipping its output latch | at least 16 | 16 | bits | ss_cold_hv | 16 | 16 | met on the schematic |

The earlier runs of 2026-12-25 and 2026-12-26 (commits 13c05ee, 6e2805e and 6ae8870), on the schematic periphery, held the same rows.

## Misses

Only the stretch row misses, at the two fast crossings, where the total standby is 1.99 uA at ff_wcs against the 1.5 uA stretch goal. The total meets the 5 uA limit at every crossing, and the periphery reads 1.475 uA at ff_wcs against its 1.5 uA line. No block stopped working: every run converged, and the codes bench read every code without error at every crossing.

## Margins to watch

Code 0 gives 216.9 mV at ff_hot_lv, the lowest of the crossings and 47 mV above the 170 mV floor, and code 7 at most 370 mV, inside swing_low and swing_high at every code. The trim steps are 6.5 to 14.3 mV. The periphery's standby at ff_wcs is 25 nA under its line, since the word-line rows' wider drivers leak more behind their header. The amplifier's trip point reaches -7.3 mV at ss_bcs, within the 10 mV window. The checkerboard bench, which runs the procedure, was not run at the crossings.
