# Design notes

Each entry is a design failure met while building wispram: what failed, why, and what fixed it.

## Bitcell write margin too small with a minimum-length pull-up

With the pull-up at 0.15u/0.13u the slow-corner write margin came out at 120 mV, short of the 200 mV mean we want. The pull-up was already at the kit's minimum width, so it could only be weakened by length. We raised its length to 0.35u. In this kit the PMOS leaks less as L grows (at fast, 1.45 nA at 0.13u against 0.61 nA at 0.25u for the same width), so standby current improved as well. The NMOS devices stay at 0.13u because their leakage rises with length (reverse short-channel effect). The write_margin bench at slow over 40 samples then gave a mean of 215 mV and a sigma of 16 mV.

## Read stability lost with the weaker pull-up

The longer pull-up lowered the read static noise margin. The pull-down was widened from 0.3u to 0.4u, which gave a read SNM of 147 mV at fast and 154 mV at fs, and mean less three sigma of about 100 mV over 40 samples at fast.

## Write stacks too weak against the cell

With 0.6u devices in both series positions of the column's pull-down stacks, a bit line being written stalled near 140 mV at typical against the cell's access and pull-up path, and at slow a stand-in cell failed to take a 0 within the phase. The enables (next to the bit line) went to 1.2u and the data devices to 2.0u. The data devices load only their own flop, so the shared W0EN and W1EN lines stay at 16 times 1.2u. The line then reaches 10 % of VDD in 203 ps at slow and holds near 40 mV against the cell.

## Slow clock-to-Q in the input flop

The first flop gave Q after 257 ps and QB after 365 ps at typical. The predecoders' gate load was larger than assumed, and the bench's CLKB lagged CLK by 100 ps, which left the slave gate conducting through its NMOS alone on a rising node. Larger slave-path and output devices and a balanced clock brought Q to 102 to 117 ps and QB under 203 ps.

## Clock race at the falling edge

With CLKB a whole buffer stage (189 ps at slow) behind CLK, new data leaked through both PMOS transmission gates while CLK fell and CLKB had not yet risen, and Q glitched to 179 mV before recovering. The timing block's clock buffer must keep CLKB within about 100 ps of CLK at slow.

## Sense amplifier offset too large in a single-stage latch

The first sense amplifier was a single latch with the NMOS input pair in its tail path. With both inputs near VDD the input pair runs in triode, so the latch's own NMOS mismatch counts one for one against the input, and mismatch gave a sigma of 24 mV (about 70 mV at three sigma, against 35 mV). Resetting the drains to VDD or weakening the tail brought the latch's weight only to between 0.55 and 1.1 of the input's. We replaced it with an integrating first stage (input pair into PMOS reset devices) followed by a NOR latch, which measured 9.8 mV sigma over 20 samples at typical. The price is speed: it resolves in about 520 ps at slow, where the latch devices regenerate in weak inversion.

## Sense amplifier decisions biased by the stored Q

A NAND output latch driven straight from the comparator loaded its two outputs unequally, because its NMOS channel state followed the stored Q, and the trip moved with the previous read. Equal inverters now buffer the comparator outputs (SO and its complement), and the NAND latch hangs on them. The same change removed 2.3 mV of hysteresis. An earlier single-stage version also left its internal drains 37 mV apart after a read, shifting the next trip by 12.6 mV, which an equalizing device cured before the two-stage design removed those nodes.

## Q driver too weak

The first Q driver took 250 ps to pull 20 fF down at slow. It was widened, with its PMOS at L 0.2u, which leaks a quarter of an L 0.13u device at fast.

## A plain RC reference could not both settle and hold still

With 1.8 pF on the 6.3 kOhm tap, VREF settled in 67 ns but moved 10 mV under 17 amplifiers' sampling, and more capacitance would break the 100 ns settling. The reference is now a compensated divider: a capacitor from VREF to VDD and one from VREF to the footer, in the inverse ratio of the resistors, so VREF follows a supply ramp and REFEN at once and its 3.8 pF only has to hold it still.

## Local reference sample matched to the wrong bit line

The amplifier's local VREF capacitor was first sized for the 20 fF bit line of the plan. The array's netlist gives 8.6 fF for the array's part of the line, and with the column and the amplifier's input the line is near 14 fF, so the PREB feedthrough on the two inputs no longer matched. The sample capacitor went from 20 fF to 9.8 fF, and the trip bench's floating line now holds the array's 8.6 fF and a real column. The trip point then measured -7.6 to -7.7 mV at slow, typical and fast.

## Sense enable far too late: 830 mV of swing at SAE

The first timing block drove SAE, PREB and the enables from unit gates into inverters of sixteen times unit size, so each stage had a fanout near 16. At typical SAE came 264 ps after the replica bit line crossed half supply, and the read-0 bit line had fallen 830 mV by then. The bit line is only about 14 fF with the column and amplifier (the plan assumed 20 fF), so the cell moves it at 4 to 7 mV/ps and a gate delay is worth well over 100 mV. We buffered the access latch (ACT through an inverter and an inverter of four times unit), put three NAND3 gates in parallel ahead of the SAE driver and three NAND2 gates ahead of the PREB driver, and launched the replica word line from T1, two gate delays ahead of WLEN, so that the replica's discharge and the SAE path together land SAE a fixed time after WL.

## Replica word line rose while precharge was still on

With T1 taken from the unbuffered latch, the replica word line rose 87 ps before PREB released precharge, so the replica cells fought the replica precharge. T1 and the PREB driver now both hang on the buffered ACT, and PREB rises about two gate delays before the replica word line.

## Trim steps not monotonic with PMOS switches

The trim loads were first switched by PMOS devices alone. Near the trip level (about half supply) a PMOS with its gate at 0 barely conducts, so the four-unit load was partly cut off and code 4 gave 6 mV less swing than code 3. The switches are now transmission gates whose widths scale with their load. The codes bench then gave steps of 25 to 40 mV at all five corners.

## Swing at code 0 out of range

With k = 3 and no fixed load on the replica line, code 0 gave 55 mV at typical. With the transmission gates and a 10 fF fixed load it gave 324 mV, with steps near 58 mV. The sensitivity is about 82 mV per fF over k, so we went to k = 5 replica cells and a fixed MIM load of about 21 fF. The codes bench then gave a code-0 swing of 208 to 274 mV over the five corners and steps of 25 to 40 mV.

## VREF error read from the wrong reference point

The first VREF-error figure compared VREF at the first SAE with VREF at the end of the run, and gave 2.8 mV against a limit of 2 mV. The difference was the disturbance of an access (the amplifiers' sampling switches and PREB edges), not start-up settling. The figure now compares VREF at the first SAE with VREF at the SAE of the last read of the same run, which isolates settling, and reads about 0.1 mV.

## PWL edges lost in long runs

The march deck's PWL times were written with five significant digits. Past 1 us that is 100 ps of resolution, so the clock's 100 ps edges collapsed and ngspice warned of non-increasing time points. Times are now written to the picosecond.

## Power-up evidence taken from PREB

The power-up bench first judged whether the access latch woke high from a PREB crossing of half the final supply. An access woken in a write ran and ended during the supply ramp, with PREB following a supply still below 0.4 V, so the bench reported the state as not set. The evidence is now ACT itself rising above half the final supply during the first period.

## Self-test wrapper ports wider than 32 bits corrupted

A 40-bit d_cosim port came back with bits 33 and 39 showing up as bits 1 and 7, because ngspice 45's Verilator shim tests a bit with a 32-bit shift. The wrapper keeps each of its two vectors within 32 bits, and the controller's counts are read out a nibble at a time through a view select. Two further traps of this ngspice met on the way: vlnggen given a .sv name writes a hidden .so, so the build copies the wrapper under a .v name, and two d_cosim instances in one deck crash at setup unless the second has irreversible=2.

## The slow corner costs two to four times as much per iteration

At ss and -40 C the same trim deck took 2.4 to 3.4 times as long as at typical with equal iteration counts, and the slow checkerboard's main run took 77 minutes where the other corners took 32 (2608 s of it factoring). This was first put down to device evaluation; the acct figures of the CI run at commit 5e5a6d3 (2026-12-25) showed otherwise: device load took 211 s at slow and 205 s at sf, but matrix factoring took 310 s against 14 s. At that corner the default sparse solver reorders its pivots into a heavy fill. The same deck with ngspice's KLU solver took 142 s, with 4 s of factoring, the same 2181 accepted time points and the same outputs to within 3 nV, so every bench now runs KLU. The trim search still tries code 0 first, which settles it in one run per temperature on most dies.

## The self-test run past its time limit in CI

In the CI run at commit 5e5a6d3 (2026-12-25) the march bench had not finished after its 110 minutes, while every other bench finished. Its ngspice run spends about 32 s of CPU per cycle beside three other runs (22.8 ms per Newton iteration over 3041 transistors, about 380 time points of 3.5 iterations per cycle), so its 163 cycles need about 87 minutes alone; beside seven others every run slowed by half (the ten-cycle timing run: 702 s of CPU beside the full CI run, 465 s beside one other run), which put the march past its limit. Neither a larger truncation tolerance nor a higher iteration limit changed the time points, so the step is set by the circuit's edges. CI now runs signoff on half the cores, and the march deck's step ceiling is 1 ns in place of 200 ps, which cut the time points of the idle start by four fifths and those of a cycle by about a twentieth.

## The power-up bench stopped on a singular matrix under KLU

In the CI run at commit 1ae09ea, the first with KLU, the power-up bench at slow stopped: the operating point that its .ic lines force while the supply is still at 0 V was singular to KLU (the noise node of a word-line driver's NMOS), and the bench treats any singular-matrix warning as a failure. Under the default sparse solver, as in the CI run before, it was not. The power-up decks now take the sparse solver back; the bench then met its three rows at slow and fast (`signoff sim`, 2026-12-25), 16.6 minutes at slow.

## Word line open long after SAE

The slow checkerboard's waveforms showed the selected word line above half supply well after SAE, with each read-0 bit line falling to about 50 mV where sensing needed about 300 mV. The checkerboard now prints both: at slow the word line crosses half supply 530 ps after SAE (wl_close_ps) and the lowest read-0 line reaches 25 mV (bl_low_mv), against 274 to 299 mV of swing at SAE (`signoff sim` of the checkerboard at slow, 2026-12-25). Reads are correct, so this costs energy, not function. SAE ends the word line through WLEN, the decoder's NAND3 and the word-line driver, so four gates and the line itself lie between SAE and the close, and precharge restarts at least 570 ps after the close, so the two never overlap.

We keep it. Restoring the deeper lines costs about 0.1 pJ a read, against 1.94 pJ per access at slow and 2.48 pJ at typical, well inside the 4 pJ limit. The read-0 cell is disturbed most while its line is still high, so the deeper discharge adds no read stress. Ending the word line sooner means taking its end from the replica trip ahead of the SAE driver, which saves only two of the four gates, or closing it before SAE, which stops the line's fall while the integrating amplifier is still resolving (about 520 ps at slow). That slows the slowest real amplifier against the dummy that restarts precharge and eats into the release margin of DR1 (679 ps at slow), and a close that races SAE at the fast corner would cut the swing that the trim procedure set.

On the extracted array the bit lines carry about three times the schematic's load, and the lowest read-0 level of a read is 400 to 529 mV at the five corners, with the word line falling 250 to 496 ps after SAE (CI run of 425f7f2, 2026-12-26), so the open word line now costs far less than on the schematic.

## Start window opened before a falling CEQ had settled

The setup and hold bench's search deck showed that at slow the access latch's start window (the NAND3 of two taps of an inverter chain and CEQ) opened four gates after CLKI, 0.38 ns after CLK, while a CEQ falling from an access into an idle cycle crossed half supply only at 0.40 ns. The latch rose by 5 mV at most, so no spurious access ran, but a window that opens before its enable has settled has no margin at all, and a spurious access in an idle cycle with WE high would write D into the array. The window now opens six gates after CLKI and closes at eleven, which adds about 80 ps to every access at slow (2.08 ns in place of 2.00 ns at sf, `signoff sim` of the checkerboard, 2026-12-25). The setup and hold bench's whole-macro proof holds idle cycles with WE high and the inverse data on the pins, so a spurious access there fails it at slow and fast.

## Extracted lines narrowed the trim range

The first benches on the extracted array (`signoff sim` of codes at slow and sf, 2026-12-26) gave a read-0 swing at code 0 of 181.7 mV at slow and 175.7 mV at sf, where the schematic with estimated wire loads gave 256.8 and 272.8 mV, and steps of 10 to 15 mV in place of 25 to 42. Extraction put about 21 fF of wiring and larger shared junctions on every bit line, nearly three times the schematic's line, while the replica bit line, which also carries rbltrim's 21 fF base load, grew by a smaller share. The replica therefore fires relatively sooner, and each trim unit is a smaller part of the larger line. Code 0 still met the 170 mV floor at both corners, but at fs it gave 147.8 mV and code 1 only 159.3 mV, which the procedure would choose there, 9 mV above swing_low. rbltrim's base MIM went from 21 fF to 28 fF (3.7 um to 4.35 um square). Code 0 now reads 223 mV at slow, 212 mV at sf and 183 mV at fs, code 1 214 mV at typical and 225 mV at fast, with steps of 10 to 15 mV (`signoff sim` of codes at the five corners, 2026-12-26). The replica now falls to half supply 250 ps after RWL at slow, so the drawn core's replica_fall row misses the timing budget's 200 ps from WL to SAE; the cell itself needs 172 ps for 150 mV there, so that budget line and DR4's floor cannot both hold on the extracted lines.

They can hold together once part of the replica's delay moves into gates. The base MIM went down to 14 fF (3.0 um square), and two unit inverters now sit between T1 and the replica word-line gate, which puts RWL at the same gate depth as the row word lines. The smaller load took 96 ps off T1 to SAE at slow and the inverter pair puts back 105 ps, so the replica falls to half supply in 192 ps at slow (119 ps at typical, 90 ps at fast), and SAE follows WL by 9 ps more than before at slow and by at most 24 ps more at the other corners (a code-0 read of the codes deck with WL and SAE saved). Code 0 now reads 231 mV at slow, 225 mV at sf, 209 mV at fs, 225 mV at typical and 246 mV at fast, with steps of 11 to 16 mV and at least 385 ps of release margin (`signoff sim` of codes at the five corners and of the core's replica bench, 2026-12-26). Every corner gained swing, from 7 mV at slow to 33 mV at fast, and fs, which had the least, gained 27 mV, because a gate delay is worth more swing where the cell's NMOS is fast, while the replica's share of the delay scales with the cell current at every corner. WL to SAE itself stays longer than the timing budget's 200 ps at slow (422 ps at code 0 in the same read), so the row replica_fall now holds the replica column's own share of that path, and the budget line for the whole path is left for revision.

## Sample capacitor matched to the estimate, not the extracted line

With the extracted array in the trip bench, the floating bit line is 34.6 fF at typical (20.8 fF of extracted wiring, about 9 fF of access-device junctions, the column and the amplifier's input), while the sample node, matched to the schematic's estimate, was 12.6 fF. The PREB feedthrough then landed unevenly, and the trip point moved from -7.7 mV to -32 mV at slow and -52 mV at fast, far outside the 10 mV window of DR2. CSAMPLE is now 31.8 fF (a 4.55 um square MIM), so the sample node carries the line's load, and the trip point is -2.3 mV at slow and fast (`signoff sim` of sense_trip, 2026-12-26). Near the match the trip moves about 0.4 mV per fF, so the 10 % swing of the MIM against the extracted wiring at the capacitor corners costs about 1.3 mV.

## Larger samples left VREF short after a ramp

The 17 larger sample capacitors put 0.55 pF on VREF beside CBOTTOM, where the compensated divider had assumed 0.2 pF or less, so after a supply ramp VREF stepped to 0.77 VDD and settled through the 6.3 kOhm tap with a 27 ns time constant. 100 ns after a 20 ns ramp at slow it still sat 4.4 mV low, and the vref_settle bench held the reference alone, so it could not see this. Matching the capacitors again would take a 7.3 pF CTOP, larger than the array, so the divider now runs at 40 uA from resistors of twice the width, with the same ratio, which halves the time constant to 14 ns. It costs 0.24 pJ a cycle. vref_settle now loads VREF with all 17 amplifiers sampling.

## The power-up bench's operating point failed on the extracted array

In the CI run at commit 123b561 (2026-12-26) the power-up bench at slow stopped in its first state: the operating point that its .ic lines force while the supply is still at 0 V failed gmin and source stepping under the sparse solver on the extracted array, fell back to a transient operating point, and the log screen fails any run that does. A run whose supply starts at 0 V has no operating point to find: every node but the forced latch levels sits at 0 V. The power-up decks now start the transient from the .ic levels with every other node at 0 V (uic) and no operating point, under KLU like the other benches. The bench met its three rows at slow with each of the four states set (`signoff sim` of powerup at slow, 2026-12-26), in 4.6 minutes of CPU where the failed first state alone had taken 6.9, and at slow and fast in the CI run of 425f7f2.

## The model bench's replica slots were too short at slow

The first cut of the model bench gave, at slow, a trim step of 2.5 ps and 2.2 mV a code from its replica bench, where the short read showed about 17 ps and 14.7 mV, although the model still agreed with the read within 4.2 %. RBL falls all the way to 0 V in every read, because the replica word line stays open through the trip and the SAE gates (0.48 ns at slow), and the bench's 1.2 ns of precharge between codes left RBL at 0.99 V and 0.90 V before codes 3 and 7. Each code now gets 5 ns of precharge, close to the idle half of a real cycle, and the bench's step matches the read (`signoff sim` of the model bench at typ, slow and fast, 2026-12-26). At 100 MHz the real precharge has time enough, but this recovery would limit a faster clock at slow.

## The controller's first flow run had a fanout violation

The first run of the self-test controller through the OpenROAD flow ended with one fanout violation: the clock tree's root drove 16 buffers, where the kit's Liberty caps every net at a fanout of 8. Lowering CTS_BUF_DISTANCE from 100 um to 50 um made the tree build more levels, and the flow now closes with no violation (`make flow`, 2026-12-26).


## Periphery standby over its budget line

The retention bench gives 1.94 uA for the periphery at fast, against the design's budget line of 1.5 uA. A copy of the deck with a 0 V source in front of every instance of wispram_core, the timing block and the decoder split it (`signoff sim` of retention at fast, 2026-12-26, on the circuits of commit 079909a): 390 nA in the 22 flops, 336 nA in the amplifiers, 305 nA in the columns, where the bit lines leak into the cells through the open precharge, 566 nA in the drivers whose output rests low in standby, and about 346 nA elsewhere. The low-resting drivers are the 32 word-line drivers (218 nA), the inv16 drivers of CLKI, PREB and SAE (76 nA each), six inv4 enable drivers (19 nA each) and the RWL driver.

A first cut of the REFEN header, built and run in a working copy and not yet in the macro, puts every low-resting driver but CLKI's on a rail behind a 50u/0.25u PMOS. Each of them is driven by a stage on VDD that rests high, so its own NMOS holds its output at ground with the rail off and no clamp is needed. The rail does not collapse: it settles near 1.20 V at fast, where the header's leakage matches the drivers'. The periphery then draws 1.53 uA (2.05 uA in all), 29 nA over the line, the rail is back 0.6 ns after REFEN rises, and the header costs 54 ps of access at slow. With CLKI's driver gated as well the periphery drew 1.45 uA, but the setup and hold proof at slow then wrote inverse data into word 0: the drooping CLKI edge moved the flops' falling-input limits 40 ps later, a CE falling 140 ps after CLK left the CE flop's master half closed for about 350 ps, and the start window opened on a CEQ still high. CLKI stays on VDD. The next cut needs a narrower or longer header and the done chain's low-resting inverters behind it, and every bench again.

The first cut's figures predate the 14 fF replica, so the header was built again on today's circuits, and each step was measured with `signoff sim` of retention at fast and of the model bench at slow (2026-12-26):

| Cut | Periphery at fast | What it cost or why it was dropped |
|---|---|---|
| 20u/0.25u header on the low-resting drivers but CLKI's | 1.50 uA | at the line, with nothing to spare; the rail sagged 105 mV while PREB rose at slow and put WL0 90 ps later |
| the amplifiers' NOR pull-ups on the same rail, or on a 20u rail of their own | 1.35 uA, 1.41 uA | the amplifiers resolved 270 to 300 ps slower at slow and the release margin at code 0 fell from 470 to 94 ps. The 17 amplifiers regenerating at once pulled their own rail down 210 mV, and at slow they regenerate in weak inversion |
| the amplifiers on a rail of their own behind an 80u header | 1.45 uA | the wider header leaks back most of what it saves, for up to 70 ps of resolve time |
| turning precharge off in standby, so the bit lines float | 15.5 uA | the replica line floated to 0.55 V into the trip inverter on VDD |
| 60u/0.25u header on the drivers, the flops' and predecoders' p devices that rest off at L 0.15u | 1.40 uA | built |

The header is now 60u/0.25u, which holds the rail within 46 mV of VDD while PREB rises at slow, where 20u let it sag 105 mV. At L 0.15u a p device leaks about half of what it leaks at 0.13u at fast (4.3 against 7.9 nA/um) for about a tenth less drive. The flops' master inverter and both output inverters, and the predecoders' drivers, took it, since each rests with its p device off in one state or the other. The amplifiers stay on VDD. The built macro draws 1.398 uA in the periphery and 1.915 uA in all at fast, with the rail at 1.21 V and every gated output below 0.02 mV, and reads word 0 correctly 100 ns after REFEN rises. At slow a read at code 0 takes 2.836 ns in the model bench's short read (2.790 ns before), and the release margin at code 0 is 447 ps (470 ps).

## The header's rail broke the zero-supply operating point

With the header in the macro, the model bench's word-line deck at slow failed gmin and source stepping and fell back to a transient operating point, which the log screen fails. Its supply starts at 0 V with the array's .ic levels forced, and VDDH, reached from VDD only through a device at zero bias, left that point ill-conditioned. A 1 ohm resistor in place of the header converged, and so did the same deck without its .ic lines. A circuit whose supply is still at 0 V has no operating point worth finding, as the power-up bench already showed, so every deck that starts from a 0 V supply (sram.deck, the model's block decks, the march parts and retention) now starts its transient from the .ic levels with every other node at 0 V (uic). The word-line deck at slow then ran in 49 s where the converged deck without the header took 143 s.

## Standby current read before the header's rail settled

With a 20u header on the drivers, the retention bench's window of 270 to 400 ns gave 1.48 uA for the periphery while the rail was still falling at 0.25 mV/ns. The drivers were then drawing on the rail's own charge, so the figure read low, and from 3.5 to 4 us the same circuit drew 1.50 uA. The window now runs from 3.5 to 4 us, 3.35 us after REFEN falls, and the row retention_settled requires the periphery current of its two halves to agree within 10 nA (1.7 nA in the built macro).

## CI over its 80 minutes on this machine

The CI run of 6ae8870 (2026-12-26) passed but took 99.9 minutes, against the plan's 80 on 8 cores, and 479 core-minutes of ngspice against the 309 of the CI run of 352f2fe. Three causes showed in its logs. The same decks cost about 1.5 times as much on this machine: the model bench's short read at slow took 192 s of CPU on the old circuits here (a `signoff sim` of 2026-12-26), where the whole model bench's longest run took 126 s in the run of 352f2fe. The replica-load fault, now scored at every corner, ran the model bench to its end five times one after another, 23.8 minutes while every other fault took under 3. And signoff's `-j 5` left room for all four march parts, so three of the eight cores stood idle from the march's end at 43 minutes to the end of the rows at 75.

The model bench now runs its short read, its longest run, beside the block benches, which cuts a corner from about 6 to 3.5 minutes (model bench at typical, 2026-12-26). CI gives signoff one job more than the cores that the march parts leave, and the own rows whose benches run longest (trim_start, setup_hold, powerup) come first among the own rows, so that they start while the locked rows' benches still run.

The CI run of 8642a50, with these changes and the same circuits, took 72.7 minutes: the rows ended at 59 minutes and the faults 12.5 minutes later, the replica-load fault again the longest. It ran 479 core-minutes of ngspice, over the plan's cap of 380, since the machine's cost per deck did not change.
## Energy by block at fast

With each block on its own supply inside wispram_core, the checkerboard at fast (`signoff sim`, 2026-12-27, the circuits of 7282a8e) drew 4.16 pJ an access: for a read and a write, the amplifiers 1.83 and 0.02 pJ, the timing block 0.97 and 1.14, the reference 0.64 and 0.63, the flops and clock 0.47 and 0.53, the columns 0.28 and 1.48, the decoder 0.06 and 0.13, the array 0.00 and 0.15. The plan's lines at typical are 0.40, 0.35, 0.24, 0.35, 0.15 and 0.70, 0.10 and 0.15. The amplifiers are four times their line. A bench of one amplifier at fast gave 125 fJ a read: its two first-stage nodes discharge fully under SAE and are recharged when SAE falls (34 fJ), the NOR latch races while both fall (about 60 fJ with its output), and Q's 20 fF load takes the rest. The write's 1.48 pJ of the columns is 24 line swings: the 8 lines pulled in phase 1, the 8 pulled in phase 2, and the 8 lines whose cells store 0 and discharge them for the whole of phase 1.

## Meters of the block supplies read negative

The first checkerboard with the block meters stopped with "the blocks draw -4.1636 pJ a cycle, the VDD pin 4.1636 pJ". A meter is a 0 V source from VDD to the block's supply, so its current is positive where the VDD pin's is negative. energy_pj takes a meter flag that turns the sign, and the sum of the blocks now matches the pin within 1 %, which the bench checks on every run.

## Word-line row short of its rise and fall rows

The first drawn word-line row kept the schematic's driver (0.8u p, 0.4u n), sized when the word line was a 10 fF estimate. On the extracted 22 fF line its rows missed at every corner: at slow WLEN to WL0 at 90 % took 427 ps against 250, and the fall to 10 % 462 ps against 200. With the driver at 2.2u/1.6u, the enable's NAND3 p device at 1.6u and its n stack at 1.6u, the row takes 247 and 184 ps at slow, 170 and 127 at typ, 130 and 100 at fast (`signoff sim` of signoff/core.toml, 2026-12-27). The cell grew from 19.7 to 28.3 um along the word line and stays one row pitch tall.

## Replica word line no longer tracked the rows

With the rows' drivers widened and the amplifiers and column slices extracted, the model bench's short read at fast gave 465 mV of read-0 swing at code 0, where the replica had been tuned for about 230 mV (`signoff sim` of the model bench at slow and fast, 2026-12-27). Two things moved. The word lines rose about 90 ps sooner after T1 at slow, and the path from RBL to SAE took 513 ps in place of 444, since SAE now carries the drawn amplifiers' bus and RBL the drawn column slice and dummy amplifier, where the schematic carried a 6 fF estimate. RWL now comes from a word-line row of its own behind the same two-inverter delay, so its gate and driver are the rows' own, seven tied cells sit on RWL in place of five, and the fixed load in rbltrim went from 14 to 7.6 fF. The short read then gives 215, 203 and 234 mV at code 0 at slow, sf and fast, and the trim step is about 10 mV.

The planted replica-load fault had drawn the fixed load at ten times its area. With the faster replica that left every read complete (model_agreement 1.9 % at slow), and at a hundred times the replica bench's slot ended before SAE rose, so the bench stopped and signoff counted no catch. The replica bench's slot now gives SAE a whole cycle after T1, and the fault draws the load at a hundred times its area: the transistors' reads never complete at slow while the model's still do, and model_agreement reads 100 %.

## Bank assembled twice over

After the word-line row grew, Magic's check of the bank reported 24 rules broken across the driver column and the array's left columns. The bank's .mag from the earlier run was loaded and erased, but erase leaves subcell instances, so the old rows stayed beside the new, wider ones. layout/bank.tcl now deletes its .mag before it starts, and takes the row's width and vertical lines from a file that layout/wlrow.tcl writes.

## Bank read at a fixed SAE time failed at slow

The bank's read row first fired SAE at a fixed time, 250 ps after WL0 at half supply at typical. At slow that came 168 ps after WL0, BL0 had fallen 38 mV, and all 16 reads of 0 came out 1. In the macro the replica places SAE after the word line at every corner, so the bench now finds WL0 at half supply in a first run and fires SAE 250 ps after it.

## Energy at every corner: three attempts

The energy row of our own (at most 4 pJ at every corner, aiming at 3.2) missed at fast, where the drawn periphery adds to the 4.16 pJ of the schematic one. Each attempt was measured on the model bench's short read (writes and reads of word 0) at slow and at fast, run by hand from the bench's own deck with the corner's netlist, 2026-12-27; the figures below are per cycle of that deck, not the checkerboard's.

1. The word line closed 340 to 490 ps after SAE, and the plan's first lever is to close it within 150 ps. WLEN's gate went to three NAND3 in parallel driving an inv16, and the rows' drivers grew (the row itself needed that for its own rows). The close came to 330 ps at slow and 133 ps at fast, but a read cost 0.08 pJ more at slow and a write 0.17 pJ more: the wider enables and drivers switch every access, and the charge that a read-0 line loses after SAE is small next to them. The close cannot reach 150 ps at slow through WLEN, whose path from SAE is four gates deep to the word line.
2. Write phase 1 ended by a chain of inverters after T1, in place of the dly cell, so that a half-selected cell discharges its line for a shorter time. With 10 inverters for both phases, phase 2 at slow was too short for a cell to take a 1 from the WL2 side (680 ps after its line fell), and the write failed. With 14 inverters for phase 1 only, a write cost 0.12 pJ more at slow and 0.03 pJ more at fast, and a read 0.07 and 0.12 pJ more: the chain's own switching outweighs the half-select charge it saves, which at slow is a small part of the line. The dly cell stays.
3. WLEN and WL2EN back on inv4 with one NAND3, keeping the rows as drawn: against attempt 1, 0.11 pJ less a read and 0.21 pJ less a write at fast, with the word line closing 187 ps after SAE there. RWL keeps the two-inverter delay in front of its row, which holds the replica's swing at code 0 at 215 mV at slow. This is built.

The row stays in signoff/pending with the figure of the final CI run. The largest shares at fast are the amplifiers (about 1.8 pJ a read, four times their plan line), the columns' restore in a write and the timing block. The next lever is the amplifier: its first-stage nodes discharge fully under every SAE and its NOR latch races while both fall, so a smaller first stage or a latch that stops its own tail would cut most of it; it is drawn, so it needs a new layout.

## First draws of the periphery against Magic's and the kit's checks

The column slice's first draw broke six of Magic's rules: minimum area on the via-stack pads, a Metal1 overlap of Via1 short of the rule, and diffusion 0.07 um past the data gates where Act.c asks 0.23 um. The pads were lengthened, the strip's step moved to 0.23 um past the gate and the overlap widened, which left one Metal2 spacing (M2.b), cleared by trimming the PREB drop.

The sense amplifier's 4.55 um square MIM needs a 5.75 um Metal5 plate, which comes 0.15 um from the next amplifier's plate against M5's 0.21 um. It is drawn 4.40 x 4.705 um, the same area and nearly the same perimeter, and the schematic keeps the square's figures, which LVS accepts. Dummy gates drawn over the input pair's diffusion and tied to the pair's drains became two extra devices in LVS, so they stand just off both ends of the diffusion as poly alone. The amplifier's trip bench first drove BL from an ideal source and read +18 mV, because only the sample node took the step when PREB rose; BL now floats on 31.8 fF behind a device of the column's precharge size, as in the macro, and the trip point is within 2.5 mV at every corner.

## Extracted wiring at one value at every corner

Magic writes the extracted wiring as plain capacitors, so the slow and fast corners, which take the kit's wcs and bcs capacitors, keep the wiring at its typical value. The kit's own device for extracted wiring, cparasitic, scales by cap_cpara: 1.1 at wcs and 0.9 at bcs. `make wiring-spread` (benches/wiring_spread.py) runs the codes bench at slow and fast as signed off, then again on the same netlist with its 6,699 wiring capacitors scaled by those factors (2026-12-27, the circuits of 9258788):

| Figure | slow | slow, wiring x1.1 | fast | fast, wiring x0.9 |
|---|---|---|---|---|
| swing at code 0, mV | 236.2 | 225.4 | 256.6 | 269.0 |
| swing at code 7, mV | 309.0 | 294.1 | 331.4 | 349.3 |
| largest step, mV | 11.05 | 10.52 | 11.89 | 13.10 |
| release margin at code 0, ps | 525.9 | 496.9 | 410.0 | 408.1 |

The spread is worth about 11 mV of swing at code 0 at slow and 12 mV at fast, and 29 ps of release margin at slow. The replica bit line scales with the array's lines, so most of it cancels. Every row holds either way: code 0 stays 55 mV above its 170 mV floor at slow. Since signoff should scale the wiring with the corner's capacitors, the finding stands in signoff/pending as a tool item.

## One header could not be read by block

The energy by block needs the decoder and the timing block on supplies of their own, and one header fed the drivers of both. A 0 V source inside the macro for each rail would have put a meter into the product's netlist, and ngspice's .probe reaches only instances at the top level. The header became a 20u/0.25u unit with its own REFEN inverter, repeated three times on the timing block's supply (60 um, as before) and twice on the decoder's. The periphery then drew 1.431 uA at fast where it drew 1.398, and the wider word-line drivers of the drawn rows later took it to 1.479 uA against the 1.5 uA line (retention at fast, `signoff sim`, 2026-12-27). Access at slow did not move (2.833 ns at code 0 in the model bench's short read).

## Power-up bench stopped at slow on the drawn periphery

In the CI run of 01d856b (2026-12-27) the power-up bench's state with the access latch and the WE flop set stopped at slow with "timestep too small" on the CE flop's master node at 18.3 ns, during the supply ramp, and the three dr6 rows had no value at slow. The same deck, run by hand with a 1 TOhm shunt from every node to ground (`.option rshunt=1e12`), ran to its end. The shunt draws 1 pA a volt, far below the nA of leakage in any state, and the bench reads states, not currents, so benches/powerup.py adds it to its decks.

## The simulation budget counted wall-clock time as CPU time

The budget table and the benches' CPU figures read ngspice's "Total elapsed time" line, which a comment in benches/sram.py took for getrusage's user time. It is the wall-clock time since ngspice started: a deck run on a core shared with a busy loop printed 112.8 s where /usr/bin/time gave 45.9 s of user time (2026-12-27, on this machine). The table of the CI run of 5e64b6b summed 594.5 such minutes, against 558.6 minutes of user and system time for the whole of .ci/run by `time`, builds and flow included. Every ngspice run that a bench starts now goes through sram.ngspice(), which reads the process's CPU time from the operating system (os.wait4) and adds it as the last line of the log; the budget takes that line, and counts the plain decks that signoff runs itself, which have only ngspice's line, by their wall-clock time and says so. The CPU figures that earlier runs printed from that line (the march parts, the model's block benches, the trip bench and the flip-flop store) are wall-clock times of those processes, as is any figure read from that line by hand.
