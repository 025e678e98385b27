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

The run was `make crossings` on 2026-12-26 (03:08 to 03:27 UTC), on the circuits and benches of commit 395d321: the extracted array and replica column, the rest schematic. The run of 2026-12-25 on the schematic with estimated wire loads (commit 13c05ee) held the same rows. Commit 6e2805e then moved the replica word line to the rows' gate depth and shrank the replica's base load, so the codes bench alone was run again at the four crossings on its circuits (`signoff sim benches/crossings.toml codes`, 2026-12-26, 12:00 to 12:26 UTC, beside a CI run). The dr1_release_code0 and dr4 rows and the swing table come from that run, and every other figure, the CPU times too, from the first. Of the other benches only retention holds the replica path, and it was not run again, though the change adds two unit inverters to it.

| Row | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|
| write_margin: mean - 3 sigma of 40 samples, mV | at least 60 | 294.5 | 307.9 | 167.6 | 387.0 | met |
| dr2_trip, mV | -10 to 10 | -2.21 | -2.37 | -2.35 | 2.71 | met |
| dr2_read1 | at least 1 | 1 | 1 | 1 | 1 | met |
| dr3_settle_ramp, ns | at most 100 | 14.7 | 3.9 | 3.5 | 15.4 | met |
| dr3_settle_refen, ns | at most 100 | 52.9 | 34.7 | 34.2 | 54.1 | met |
| dr4_code0, mV | at least 170 | 254.2 | 207.5 | 222.7 | 254.8 | met |
| dr4_step, mV | at most 50 | 17.7 | 12.4 | 14.1 | 16.6 | met |
| dr4_monotonic, smallest step, mV | at least 0 | 13.9 | 9.1 | 10.7 | 12.5 | met |
| dr1_release_code0, ps | at least 50 | 341 | 528 | 489 | 385 | met |
| retention: standby current, uA | at most 5 | 0.011 | 2.109 | 0.009 | 2.469 | met |
| retention_stretch, uA | at most 1.5 (stretch) | 0.011 | 2.109 | 0.009 | 2.469 | missed at ff_hot_lv and ff_wcs |
| retention_array, uA | at most 2 | 0.001 | 0.415 | 0.0003 | 0.477 | met |
| retention_replica, uA | at most 0.2 | 0.0001 | 0.026 | 0.00002 | 0.030 | met |
| retention_periphery, uA | at most 1.5 | 0.009 | 1.657 | 0.008 | 1.945 | missed at ff_hot_lv and ff_wcs |
| retention_reference, uA | at most 0.05 | 0.001 | 0.012 | 0.000 | 0.017 | met |
| retention_held_start, cells | at least 256 | 256 | 256 | 256 | 256 | met |

The write margin's mean and sigma over the 40 samples were 339.5 and 15.0 mV at ss_cold_hv, 335.7 and 9.2 mV at ff_hot_lv, 215.2 and 15.8 mV at ss_bcs, and 409.5 and 7.5 mV at ff_wcs. The bitcell is simulated alone and from its schematic, so these equal the earlier run's. The trip bench's extracted bit line measured 34.7, 34.5, 35.1 and 34.0 fF.

The codes bench also prints the swing at every code and the read errors over its eight reads. No row judges these.

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| swing at code 0, mV | 254.2 | 207.5 | 222.7 | 254.8 |
| swing at code 1, mV | 270.6 | 217.4 | 233.9 | 269.3 |
| swing at code 2, mV | 287.2 | 229.5 | 246.9 | 284.8 |
| swing at code 3, mV | 304.6 | 241.6 | 260.5 | 301.4 |
| swing at code 4, mV | 318.5 | 250.7 | 271.2 | 313.9 |
| swing at code 5, mV | 336.2 | 263.1 | 285.0 | 330.3 |
| swing at code 6, mV | 353.7 | 274.9 | 299.1 | 346.2 |
| swing at code 7, mV | 370.7 | 286.9 | 312.7 | 362.8 |
| read errors, codes 0 to 7 | 0 | 0 | 0 | 0 |

## Misses

Two rows miss, both at the two fast crossings and both in standby:

- retention_periphery is 1.945 uA at ff_wcs and 1.657 uA at ff_hot_lv, against 1.5 uA. This is the miss already listed at the fast corner. The periphery's standby current does not depend on its passives, so ff_wcs repeats the fast figure, and the lower supply of ff_hot_lv takes only 15 % off. We read it as subthreshold leakage of the wide output PMOS of the flops and drivers at 105 C, which falls only a little with the supply. The fix is the one already listed for fast (longer-channel PMOS where Vt rises with L, or the REFEN header), and it would cover both crossings.
- retention_stretch is 2.469 uA at ff_wcs and 2.109 uA at ff_hot_lv, against the 1.5 uA stretch goal, for the same reason. The total meets the 5 uA limit at every crossing.

No block stopped working. Every run converged, and the codes bench read every code without error at every crossing.

## Margins to watch

Code 0 gives 207.5 mV at ff_hot_lv, the lowest of the crossings and 37 mV above the 170 mV floor. Before the replica word line moved to the rows' gate depth it gave 179.3 mV there, close to fs in the sign-off. We read the low figure as the cell current gaining less than the gates' speed from fast transistors at low supply and high temperature, so the replica fires relatively sooner, and the two gates now in front of RWL give back more swing at exactly those corners.

On the extracted lines the trim steps are 9 to 18 mV, far below the 50 mV limit, and the whole range from code 0 to code 7 stays between 207 and 371 mV, inside swing_low and swing_high at every code and crossing. The checkerboard bench, which runs the procedure, was not run at the crossings.

## CPU time

Every ngspice run is single-threaded. The figures are ngspice's own elapsed times where the log holds them. The vref_settle deck prints no rusage, so its figures are wall times taken from each run's deck and log files, with six runs at a time on the machine.

| Bench | Runs | CPU, s | Longest run, s |
|---|---|---|---|
| codes | 4 | 958 | 261 (ss_cold_hv) |
| retention | 4 | 326 | 88 (ss_cold_hv) |
| write_margin | 160 | 184 | 1.8 |
| sense_trip | 32 | 380 | 17 |
| vref_settle | 4 | about 187 (wall) | 50 |
| all benches | 204 | about 2,035 (34 core-minutes) | |

The run took 19 minutes of wall time with `-j 2`, beside four other ngspice runs.
