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

Commit 6ae8870 then put the drivers that rest low in standby behind a REFEN header and lengthened the flops' and predecoders' p devices, and every deck that starts from a 0 V supply now starts uic. Both benches that hold those circuits, codes and retention, were run again at the four crossings (`signoff sim benches/crossings.toml retention codes` with `-j 7`, 2026-12-26, 20:59 to 21:07 UTC). The dr1_release_code0, dr4 and retention rows, the swing table and the CPU times of those two benches come from that run. The write_margin, sense_trip and vref_settle figures are the first run's, since those benches hold none of the changed circuits.

| Row | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|
| write_margin: mean - 3 sigma of 40 samples, mV | at least 60 | 294.5 | 307.9 | 167.6 | 387.0 | met |
| dr2_trip, mV | -10 to 10 | -2.21 | -2.37 | -2.35 | 2.71 | met |
| dr2_read1 | at least 1 | 1 | 1 | 1 | 1 | met |
| dr3_settle_ramp, ns | at most 100 | 14.7 | 3.9 | 3.5 | 15.4 | met |
| dr3_settle_refen, ns | at most 100 | 52.9 | 34.7 | 34.2 | 54.1 | met |
| dr4_code0, mV | at least 170 | 253.9 | 205.9 | 223.1 | 252.3 | met |
| dr4_step, mV | at most 50 | 17.6 | 12.2 | 14.5 | 16.8 | met |
| dr4_monotonic, smallest step, mV | at least 0 | 14.9 | 9.7 | 10.5 | 12.3 | met |
| dr1_release_code0, ps | at least 50 | 327 | 524 | 467 | 386 | met |
| retention: standby current, uA | at most 5 | 0.002 | 1.666 | 0.0005 | 1.915 | met |
| retention_stretch, uA | at most 1.5 (stretch) | 0.002 | 1.666 | 0.0005 | 1.915 | missed at ff_hot_lv and ff_wcs |
| retention_array, uA | at most 2 | 0.001 | 0.415 | 0.0003 | 0.477 | met |
| retention_replica, uA | at most 0.2 | 0.0001 | 0.026 | 0.00002 | 0.030 | met |
| retention_periphery, uA | at most 1.5 | 0.002 | 1.217 | 0.0008 | 1.398 | met |
| retention_reference, uA | at most 0.05 | -0.001 | 0.008 | -0.001 | 0.010 | met |
| retention_settled, nA | at most 10 | 2.1 | 1.7 | 1.4 | 1.7 | met |
| retention_gated_low, mV | at most 10 | 0.013 | 0.017 | 0.018 | 0.014 | met |
| retention_wake_read, bits | at least 16 | 16 | 16 | 16 | 16 | met |
| retention_held_start, cells | at least 256 | 256 | 256 | 256 | 256 | met |

The write margin's mean and sigma over the 40 samples were 339.5 and 15.0 mV at ss_cold_hv, 335.7 and 9.2 mV at ff_hot_lv, 215.2 and 15.8 mV at ss_bcs, and 409.5 and 7.5 mV at ff_wcs. The bitcell is simulated alone and from its schematic, so these equal the earlier run's. The trip bench's extracted bit line measured 34.7, 34.5, 35.1 and 34.0 fF.

The codes bench also prints the swing at every code and the read errors over its eight reads. No row judges these.

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| swing at code 0, mV | 253.9 | 205.9 | 223.1 | 252.3 |
| swing at code 1, mV | 271.3 | 216.8 | 235.1 | 267.4 |
| swing at code 2, mV | 288.2 | 228.5 | 248.3 | 284.2 |
| swing at code 3, mV | 304.8 | 240.8 | 262.2 | 300.1 |
| swing at code 4, mV | 319.7 | 250.5 | 272.7 | 312.4 |
| swing at code 5, mV | 336.4 | 262.3 | 287.2 | 329.2 |
| swing at code 6, mV | 354.0 | 273.9 | 300.8 | 345.1 |
| swing at code 7, mV | 370.8 | 285.9 | 313.9 | 361.6 |
| read errors, codes 0 to 7 | 0 | 0 | 0 | 0 |

## Misses

Only the stretch row misses, at the two fast crossings: retention_stretch is 1.915 uA at ff_wcs and 1.666 uA at ff_hot_lv, against the 1.5 uA stretch goal. The total meets the 5 uA limit at every crossing.

Before the header, retention_periphery also missed at both fast crossings (1.945 uA at ff_wcs and 1.657 uA at ff_hot_lv), as at the fast corner. It now reads 1.398 and 1.217 uA. The reference reads a fraction of a nA below zero at the two cold crossings, where its current is below the bench's resolution.

No block stopped working. Every run converged, and the codes bench read every code without error at every crossing.

## Margins to watch

Code 0 gives 205.9 mV at ff_hot_lv, the lowest of the crossings and 36 mV above the 170 mV floor. Before the replica word line moved to the rows' gate depth it gave 179.3 mV there, close to fs in the sign-off. We read the low figure as the cell current gaining less than the gates' speed from fast transistors at low supply and high temperature, so the replica fires relatively sooner, and the two gates now in front of RWL give back more swing at exactly those corners.

On the extracted lines the trim steps are 9 to 18 mV, far below the 50 mV limit, and the whole range from code 0 to code 7 stays between 206 and 371 mV, inside swing_low and swing_high at every code and crossing. The checkerboard bench, which runs the procedure, was not run at the crossings.

## CPU time

Every ngspice run is single-threaded. The figures are ngspice's own elapsed times where the log holds them. The vref_settle deck prints no rusage, so its figures are wall times taken from each run's deck and log files, with six runs at a time on the machine. The codes and retention lines are from the second run, with up to eight runs at a time, and the others from the first.

| Bench | Runs | CPU, s | Longest run, s |
|---|---|---|---|
| codes | 4 | 1,223 | 345 (ss_cold_hv) |
| retention | 4 | 868 | 231 (ss_cold_hv) |
| write_margin | 160 | 184 | 1.8 |
| sense_trip | 32 | 380 | 17 |
| vref_settle | 4 | about 187 (wall) | 50 |
| all benches | 204 | about 2,842 (47 core-minutes) | |

The first run took 19 minutes of wall time with `-j 2`, beside four other ngspice runs, and the second 8 minutes with `-j 7` on an otherwise idle machine.
