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
| senseamp | sense_trip | the amplifier with the real reference and a floating bit line |
| vref | vref_settle | the reference after a supply ramp and after REFEN rises |
| replica column, timing, decoder, columns and amplifiers | codes | the whole macro, read-0 swing at all eight codes and the release margin at code 0 |
| whole macro in standby | retention | standby current by block, from separate supplies |

## Running them

    make crossings

This runs `signoff sim` on benches/crossings.toml at the four crossings with `-j 2`, into build/crossings. That configuration includes the sign-off configuration and adds only the four corners, so the benches, cells and [spice] options are those of the sign-off. It is kept outside signoff/ so that CI does not run it. The target needs the netlists in build/netlist (`make netlist`) and builds nothing itself.

`--corner` replaces each row's own corners, so every row of these benches is judged at every crossing, including rows that the sign-off judges at named corners only (for example dr4_code0 at slow and sf, and the retention rows at fast). The target exits non-zero while any row other than a stretch row misses. The tables are written either way, to build/crossings/spec/table.md and build/crossings/spec/values.csv, with each run's deck and log beside them.

## Results

The run was `make crossings` on 2026-12-25 (23:02 to 23:14 UTC), on the circuits and benches of commit 13c05ee, schematic netlists with estimated wire loads. Every figure below comes from that run.

| Row | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|
| write_margin: mean - 3 sigma of 40 samples, mV | at least 60 | 294.5 | 307.9 | 167.6 | 387.0 | met |
| dr2_trip, mV | -10 to 10 | -7.64 | -7.64 | -7.81 | -2.55 | met |
| dr2_read1 | at least 1 | 1 | 1 | 1 | 1 | met |
| dr3_settle_ramp, ns | at most 100 | 0 | 0 | 0 | 0 | met |
| dr3_settle_refen, ns | at most 100 | 23.3 | 12.3 | 15.7 | 18.7 | met |
| dr4_code0, mV | at least 170 | 258.7 | 227.7 | 266.3 | 268.5 | met |
| dr4_step, mV | at most 50 | 46.3 | 33.5 | 37.5 | 42.8 | met |
| dr4_monotonic, smallest step, mV | at least 0 | 34.5 | 25.1 | 27.7 | 32.3 | met |
| dr1_release_code0, ps | at least 50 | 460 | 534 | 732 | 385 | met |
| retention: standby current, uA | at most 5 | 0.017 | 2.106 | 0.009 | 2.472 | met |
| retention_stretch, uA | at most 1.5 (stretch) | 0.017 | 2.106 | 0.009 | 2.472 | missed at ff_hot_lv and ff_wcs |
| retention_array, uA | at most 2 | 0.001 | 0.416 | 0.0003 | 0.479 | met |
| retention_replica, uA | at most 0.2 | 0.0001 | 0.026 | 0.00002 | 0.030 | met |
| retention_periphery, uA | at most 1.5 | 0.009 | 1.656 | 0.008 | 1.943 | missed at ff_hot_lv and ff_wcs |
| retention_reference, uA | at most 0.05 | 0.007 | 0.009 | 0.001 | 0.019 | met |

The write margin's mean and sigma over the 40 samples were 339.5 and 15.0 mV at ss_cold_hv, 335.7 and 9.2 mV at ff_hot_lv, 215.2 and 15.8 mV at ss_bcs, and 409.5 and 7.5 mV at ff_wcs.

The codes bench also prints the swing at every code and the read errors over its eight reads. No row judges these.

| Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| swing at code 0, mV | 258.7 | 227.7 | 266.3 | 268.5 |
| swing at code 1, mV | 299.8 | 258.1 | 297.8 | 305.5 |
| swing at code 2, mV | 346.0 | 290.4 | 335.3 | 348.3 |
| swing at code 3, mV | 389.6 | 323.9 | 369.8 | 387.8 |
| swing at code 4, mV | 424.1 | 349.0 | 397.5 | 420.1 |
| swing at code 5, mV | 469.3 | 380.3 | 432.0 | 460.5 |
| swing at code 6, mV | 512.3 | 412.5 | 467.7 | 501.3 |
| swing at code 7, mV | 556.3 | 445.1 | 503.4 | 539.2 |
| read errors, codes 0 to 7 | 0 | 0 | 0 | 0 |

## Misses

Two rows miss, both at the two fast crossings and both in standby:

- retention_periphery is 1.943 uA at ff_wcs and 1.656 uA at ff_hot_lv, against 1.5 uA. This is the miss already listed at the fast corner (1.943 uA there). The periphery's standby current does not depend on its passives, so ff_wcs repeats the fast figure, and the lower supply of ff_hot_lv takes only 15 % off. We read it as subthreshold leakage of the wide output PMOS of the flops and drivers at 105 C, which falls only a little with the supply. The fix is the one already listed for fast (longer-channel PMOS where Vt rises with L, or the REFEN header), and it would cover both crossings.
- retention_stretch is 2.472 uA at ff_wcs and 2.106 uA at ff_hot_lv, against the 1.5 uA stretch goal, for the same reason. The total meets the 5 uA limit at every crossing.

No block stopped working. Every run converged, and the codes bench read every code without error at every crossing.

## Margins to watch

The trim step reaches 46.3 mV at ss_cold_hv, against 50 mV (37.9 mV at slow). Each code adds a fixed share of the replica line's swing to its trip point, and that swing scales with the supply, so the step grows by close to 1.32/1.08. wcs MIM adds to it, because the trim loads are MIM and the bit line is not (42.8 mV at ff_wcs against 42.4 mV at fast, and 37.5 mV at ss_bcs against 37.9 mV at slow). No crossing puts sf at 1.32 V with wcs passives. By these trends it would give about 44 mV, which has not been run.

The swing at the higher codes passes the 450 mV of swing_high at ss_cold_hv (code 5 and above), ff_wcs (code 5 and above) and ss_bcs (code 6 and above). No row judges that, because swing_high and dr4_swing_at_code are taken at the trim procedure's code. The procedure chose code 1 at every sign-off corner, and code 0 read without error at every crossing, so we expect code 1 here too. It gives 258 to 306 mV. The checkerboard bench, which runs the procedure, was not run at the crossings.

The bitcell holds no resistor, MIM or HBT, so its write margin at ss_bcs is exactly the slow corner's figure (167.6 mV). It is lowest there because the supply is lowest. The amplifier resolves slowest at ss_bcs (566 ps from SAE, and Q 844 ps after SAE), and dr1_release_code0 is still 732 ps there. The trip point at ff_wcs (-2.55 mV) lies closer to zero than at fast (-7.57 mV), and every crossing stays inside 10 mV.

## CPU time

Every ngspice run is single-threaded. The figures are ngspice's own elapsed times where the log holds them. The sense_trip and vref_settle decks print no rusage, so their figures are wall times taken from each run's deck and log files, with two runs at a time on the machine.

| Bench | Runs | CPU, s | Longest run, s |
|---|---|---|---|
| codes | 4 | 773 | 213 (ss_cold_hv) |
| retention | 4 | 276 | 77 (ss_cold_hv) |
| write_margin | 160 | 171 | 1.8 |
| sense_trip | 4 | about 176 (wall) | 47 |
| vref_settle | 4 | about 2 (wall) | 1 |
| all, including signoff itself | 176 | 1,405 (23.4 core-minutes) | |

The run took 12 minutes of wall time with `-j 2`.
