#!/usr/bin/env python3
"""model: the timed model's read access against a short read of the transistors at three trim codes."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import BenchError, Op  # noqa: E402

CODES = (0, 3, 7)
WORD = 0
BITS = sram.BITS

# Word 0 of the checkerboard holds 0 in bit 0, so a read of it discharges bl0.
BACKGROUND = {address: sram.checkerboard(address) for address in range(sram.WORDS)}


# word-line bench: ramp, one idle cycle that loads the flops, one read
WORDLINE_START = 10e-9
WORDLINE_TAIL = 4e-9

# step ceiling of the block benches
STEP = 100e-12

# Replica and amplifier benches take one slot per event: precharge, release, then the edge under test. RBL falls to
# 0 V in every read and needs nanoseconds of precharge at slow, so each slot gives it most of an idle cycle. The
# replica's slot leaves SAE a whole cycle after T1, so that a replica slower than the read timeout is still timed.
SETTLE = 5e-9
VREF_SETTLE = 20e-9
REPLICA_SLOT = 15.8e-9
REPLICA_RELEASE = 5e-9
AMPLIFIER_SLOT = 7e-9
AMPLIFIER_RELEASE = 3e-9
TRIM_CHANGE = 0.2e-9
T1_AFTER_RELEASE = 0.3e-9
CELL_AFTER_RELEASE = 0.2e-9
FIRE_AFTER_RELEASE = 1.4e-9
FLOAT_BEFORE_FIRE = 0.1e-9
END_LEAD = 0.5e-9

# The cell's stand-in in the amplifier bench draws CELL_CURRENT until the line reaches its target, then lets it
# float, so the kickback of SAE acts on a floating line as in a read. It shuts off over a few mV above the target.
CELL_CURRENT = 60e-6
CELL_KNEE = 1e-3
CELL_SHIFT = 4e-3

# trip search levels, BL against VREF, in V
TRIP_OFFSETS = (-10e-3, 0.0, 10e-3, 20e-3, 30e-3)

MODEL = "rtl/wispram_model.sv"
WRAPPER = "benches/model_tb.sv"
PARAMETERS = ("T_CLK", "T_DECODE", "T_WL", "T_REPLICA", "T_TRIM_STEP", "T_RESOLVE", "T_OUT",
              "SWING0_MV", "SWING_STEP_MV", "MARGIN_MV", "T_SETUP", "T_HOLD")


# shared deck pieces


def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set (run under signoff)") from None


def block_deck(title, paths, vdd, temp, body, names, stop, step):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BenchError("SIGNOFF_HEADER must be set (run under signoff)")
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        *(f'.include "{path}"' for path in paths),
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f"vdd vdd 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:.4g})",
        f"vrefen refen_src 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:.4g})",
        f"rrefen refen_src refen {sram.DRIVE_OHMS}",
        *body,
        ".save " + " ".join(names),
        f".tran {sram.ps(step)} {sram.ps(stop)} uic",
        *sram.control(names), ".end",
    ]) + "\n"


def levels_pwl(name, node, steps, end):
    """A PWL voltage of piecewise-constant levels, each from its time on, with 20 ps steps between them."""
    points, level = [(0.0, steps[0][1])], steps[0][1]
    for time, new in steps[1:]:
        points += [(time, level), (time + 20e-12, new)]
        level = new
    points.append((end, level))
    return f"v{name} {node} 0 pwl(" + " ".join(f"{sram.ps(t)} {v:.6g}" for t, v in points) + ")"


def array_cells(path, prefix):
    """Storage nodes of the reduced array's real cells, under the instance name the bench gives it."""
    netlist = sram.subcircuits([path])
    if sram.ARRAY not in netlist:
        raise BenchError(f"no subcircuit {sram.ARRAY} in {path}")
    found = sram.flat_cells(netlist)
    if set(found) != sram.REAL_CELLS["bench"]:
        raise BenchError(f"the reduced array in {path} does not hold exactly word 0 and bit 0 as real cells")
    return {place: tuple(f"{prefix}.{node}" for node in nodes) for place, nodes in found.items()}


def background_levels(cells):
    return {(word, bit): BACKGROUND[word] >> bit & 1 for word, bit in cells}


def hold_check(table, cells, vdd, when, bench):
    wrong = sram.wrong_cells(table, cells, background_levels(cells), vdd, when)
    if wrong:
        raise BenchError(f"{bench}: cells (word, bit) {wrong[:4]} lost their .ic background")


def rising(table, name, vdd, after, before):
    found = sram.crossing(table, name, vdd / 2, after, before, rising=True)
    if found is None:
        raise BenchError(f"{name} never rose through half supply between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return found


def falling(table, name, vdd, after, before):
    found = sram.crossing(table, name, vdd / 2, after, before, rising=False)
    if found is None:
        raise BenchError(f"{name} never fell through half supply between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return found


def line_fit(xs, ys):
    """Least-squares straight line: (value at x = 0, slope)."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise BenchError("a straight-line fit needs at least two distinct points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


# clock to word line


def wire_loads():
    """{net: capacitance} of the control lines' estimated wire loads, as the macro's top level places them."""
    loads = {}
    for line in (sram.ROOT / "spice/wispram.spice").read_text().splitlines():
        found = re.match(r"x\w+\s+(\w+)\s+VSS\s+cparasitic\s+c=(\S+)\s*$", line, re.IGNORECASE)
        if found:
            loads[found.group(1).lower()] = found.group(2)
    if not loads:
        raise BenchError("spice/wispram.spice holds no estimated wire loads")
    return loads


def wordline_bench(paths, reduced_path, vdd, temp, folder):
    """CLK pin through the clock buffer, the input flops, the timing block and the decoder to WL0, loaded by the
    extracted array. The replica column is left out, so RBL stays high, SAE never fires and the word line stays open
    until the timing block's read timeout, which shows the cell's discharge of bl0 past every code's SAE."""
    edges = [sram.edge_time(cycle, WORDLINE_START) for cycle in (0, 1)]
    stop = edges[1] + WORDLINE_TAIL
    clock = [change for edge in edges for change in ((edge, 1), (edge + sram.PERIOD / 2, 0)) if change[0] < stop]
    body = [sram._pwl("clk", "clk", clock, vdd, stop), sram._pwl("ce", "ce", [(edges[1] - sram.PERIOD / 2, 1)], vdd, stop)]

    body += ["xtim clk ceq weq weqb 0 0 0 vref rbl rwl clki clkb preb wlen wl2en w0en w1en sae vdd vddht vdd 0 timing",
             *sram.headers("vddht"), *sram.headers("vddhd"),
             "xfce ce clki clkb ceq ceqb vdd 0 dff",
             "xfwe 0 clki clkb weq weqb vdd 0 dff"]
    body += [f"xfa{n} 0 clki clkb aq{n} aqb{n} vdd 0 dff" for n in range(4)]
    body += [f"xfd{n} 0 clki clkb dq{n} dqb{n} vdd 0 dff" for n in range(BITS)]
    lines = " ".join(f"wl{n}" for n in range(sram.WORDS))
    lines2 = " ".join(f"wl2_{n}" for n in range(sram.WORDS))
    body += [f"xdec aq0 aqb0 aq1 aqb1 aq2 aqb2 aq3 aqb3 wlen wl2en {lines} {lines2} vddhd vdd 0 rowdec",
             f"xarr {' '.join(f'bl{n}' for n in range(BITS))} {lines} {lines2} vdd 0 array",
             "xref vref refen vdd 0 vref"]
    body += [f"xcol{n} bl{n} preb w0en w1en dq{n} dqb{n} vdd 0 column" for n in range(BITS)]
    body += [f"xsa{n} bl{n} vref preb sae q{n} so{n} vdd 0 senseamp" for n in range(BITS)]
    body += [f"cq{n} q{n} 0 {sram.Q_LOAD}" for n in range(BITS)]
    body += [f"xw{net} {net} 0 cparasitic c={load}" for net, load in wire_loads().items()]

    cells = array_cells(reduced_path, "xarr")
    body += sram.preset(cells, background_levels(cells), vdd)
    names = ["v(clk)", "v(xtim.act)", "v(xtim.t1)", "v(xdec.xrow0.wl_b)", "v(wl0)", "v(bl0)", "v(vref)",
             *sram.cell_saves(cells)]
    table = sram.run(block_deck("model: clock to word line", paths, vdd, temp, body, names, stop, STEP),
                     folder / "wordline", "wordline")
    hold_check(table, cells, vdd, edges[1] - 1e-9, "word-line bench")

    edge = rising(table, "v(clk)", vdd, edges[1] - sram.PERIOD / 4, edges[1] + sram.PERIOD / 4)
    latch = rising(table, "v(xtim.act)", vdd, edge, stop)
    start = rising(table, "v(xtim.t1)", vdd, latch, stop)
    row = falling(table, "v(xdec.xrow0.wl_b)", vdd, latch, stop)
    line = rising(table, "v(wl0)", vdd, row, stop)
    closed = falling(table, "v(wl0)", vdd, line, stop)
    return {"table": table, "edge": edge, "latch": latch, "start": start, "row": row, "line": line,
            "closed": closed, "log": folder / "wordline" / "wordline.log"}


# replica path


def replica_bench(paths, vdd, temp, folder):
    """T1 from its own inverter pair and loads, the replica word line's delay pair, gate and driver, the extracted
    replica column with its precharge and trim load, the trip inverter and the SAE gates and driver, with SAE loaded by
    16 amplifiers, the dummy one and its wire. One slot a code: precharge, release, T1 rises, SAE fires."""
    stop = sram.RAMP + SETTLE + len(CODES) * REPLICA_SLOT
    starts = [sram.RAMP + SETTLE + index * REPLICA_SLOT for index in range(len(CODES))]
    preb, go = [], []
    for start in starts:
        preb += [(start, 0), (start + REPLICA_RELEASE, 1)]
        go += [(start + REPLICA_RELEASE + T1_AFTER_RELEASE, 1), (start + REPLICA_SLOT - END_LEAD, 0)]
    body = [sram._pwl("preb", "preb", preb, vdd, stop), sram._pwl("go", "go", go, vdd, stop)]
    for bit in range(3):
        body.append(sram._pwl(f"trim{bit}", f"trim{bit}", [(start + TRIM_CHANGE, code >> bit & 1)
                                                          for start, code in zip(starts, CODES)], vdd, stop))

    body += [
        "* T1 and its loads in the timing block",
        "xt1a go t1n vdd 0 inv",
        "xt1b t1n t1 vddht 0 inv4",
        "xt2 t1 vdd t2 t2b vdd 0 dly",
        "xwle saeb t1 t2b wlenb vdd 0 nand3",
        "xwld wlenb wlen vddht 0 inv4",
        "xw0e t1 t2b 0 w0enb vdd 0 nand3",
        "* replica word line, column, trim and trip",
        "xrdl1 t1 rwl_delay_n vdd 0 inv",
        "xrdl2 rwl_delay_n rwl_delay vdd 0 inv",
        "xrwr rwl_delay 0 saeb vdd rwl rwl2_idle vddht vdd 0 wlrow",
        "xrep rbl rwl vdd 0 replica",
        "xrpc rbl preb 0 0 0 0 vdd 0 column",
        "xrtr rbl trim0 trim1 trim2 vdd 0 rbltrim",
        "xtrip rbl trip vdd 0 inv",
        "* sense enable, with ACTD and WEQB high as in a read",
        "xsae1 trip vdd vdd saeb vdd 0 nand3",
        "xsae2 trip vdd vdd saeb vdd 0 nand3",
        "xsae3 trip vdd vdd saeb vdd 0 nand3",
        "xsad saeb sae vddht 0 inv16",
        "xdsa rbl vref preb sae dq dso vdd 0 senseamp",
        "xdn1 dso dn1 vdd 0 inv",
        "xdn2 dn1 dn2 vdd 0 inv",
        "xdn3 dn2 dn3 vdd 0 inv",
        "xdn4 dn3 doneb vdd 0 inv",
        "xref vref refen vdd 0 vref",
        *sram.headers("vddht"),
    ]
    # the 16 amplifiers on SAE, their bit lines at VDD
    body += [f"xsa{n} vdd vref preb sae q{n} so{n} vdd 0 senseamp" for n in range(BITS)]
    body += [f"xw{net} {net} 0 cparasitic c={load}" for net, load in wire_loads().items()
             if net in ("preb", "sae", "vref", "wlen", "vddht")]

    names = ["v(t1)", "v(sae)", "v(rbl)", "v(rwl)"]
    table = sram.run(block_deck("model: replica path", paths, vdd, temp, body, names, stop, STEP),
                     folder / "replica", "replica")
    delays = {}
    for start, code in zip(starts, CODES):
        t1 = rising(table, "v(t1)", vdd, start, start + REPLICA_SLOT)
        delays[code] = rising(table, "v(sae)", vdd, t1, start + REPLICA_SLOT) - t1
    return {"delays": delays, "log": folder / "replica" / "replica.log"}


# amplifier


def amplifier_slots():
    """(kind, figure) per slot: an untimed read 1 first, so that Q falls in the first read 0, then a read 0 at each
    code's swing with a read 1 after each, then the trip search levels."""
    slots = [("prime", None)]
    for code in CODES:
        slots += [("read0", code), ("read1", None)]
    return slots + [("trip", offset) for offset in TRIP_OFFSETS]


def amplifier_bench(paths, reduced_path, vdd, temp, swings, folder):
    """One amplifier on the extracted bl0 with its column's precharge, the real reference, the SAE gates and driver
    with 16 more amplifiers on SAE (the other columns and the dummy), and 20 fF on Q. A current standing in for the
    cell takes the line to each code's read-0 swing and lets it float before SAE."""
    slots = amplifier_slots()
    first = sram.RAMP + VREF_SETTLE
    starts = [first + index * AMPLIFIER_SLOT for index in range(len(slots))]
    stop = starts[-1] + AMPLIFIER_SLOT
    preb, go, gate, absolute, relative = [], [], [], [(0.0, vdd)], [(0.0, 0.0)]
    for start, (kind, figure) in zip(starts, slots):
        release = start + AMPLIFIER_RELEASE
        preb += [(start, 0), (release, 1)]
        go += [(release + FIRE_AFTER_RELEASE, 1), (start + AMPLIFIER_SLOT - END_LEAD, 0)]
        if kind in ("prime", "read1"):
            continue
        gate += [(release + CELL_AFTER_RELEASE, 1), (release + FIRE_AFTER_RELEASE - FLOAT_BEFORE_FIRE, 0)]
        if kind == "read0":
            absolute.append((start, vdd - swings[figure] / 1000))
            relative.append((start, 0.0))
        else:
            absolute.append((start, figure))
            relative.append((start, 1.0))
    body = [sram._pwl("preb", "preb", preb, vdd, stop), sram._pwl("go", "go", go, vdd, stop),
            levels_pwl("gate", "gate", [(0.0, 0.0)] + [(time, float(level)) for time, level in gate], stop),
            levels_pwl("absolute", "absolute", absolute, stop), levels_pwl("relative", "relative", relative, stop),
            f"bcell bl0 0 i = {CELL_CURRENT:g} * v(gate) * 0.5 * (1 + tanh((v(bl0) - v(absolute) - v(relative) * v(vref)"
            f" - {CELL_SHIFT:g}) / {CELL_KNEE:g}))"]

    others = " ".join(["vdd"] * (BITS - 1))
    off = " ".join(["0"] * (2 * sram.WORDS))
    body += [
        f"xarr bl0 {others} {off} vdd 0 array",
        "xcol bl0 preb 0 0 0 0 vdd 0 column",
        "xsa bl0 vref preb sae q so vdd 0 senseamp",
        f"cq q 0 {sram.Q_LOAD}",
        "xref vref refen vdd 0 vref",
        "* the replica line's fall as an edge into the trip inverter, then the SAE gates and driver",
        "xrbl go rbl vdd 0 inv",
        "xtrip rbl trip vdd 0 inv",
        "xsae1 trip vdd vdd saeb vdd 0 nand3",
        "xsae2 trip vdd vdd saeb vdd 0 nand3",
        "xsae3 trip vdd vdd saeb vdd 0 nand3",
        "xsad saeb sae vddht 0 inv16",
        *sram.headers("vddht"),
    ]
    # SAE's other loads: 15 amplifiers and the dummy, their inputs at VDD
    body += [f"xload{n} vdd vref preb sae ql{n} sol{n} vdd 0 senseamp" for n in range(BITS)]
    body += [f"xw{net} {net} 0 cparasitic c={load}" for net, load in wire_loads().items()
             if net in ("preb", "sae", "vref", "vddht")]
    cells = array_cells(reduced_path, "xarr")
    body += sram.preset(cells, background_levels(cells), vdd)

    names = ["v(sae)", "v(bl0)", "v(vref)", "v(q)", "v(xsa.qlb)", "v(xsa.sample)", *sram.cell_saves(cells)]
    table = sram.run(block_deck("model: amplifier and output latch", paths, vdd, temp, body, names, stop, STEP),
                     folder / "amplifier", "amplifier")
    hold_check(table, cells, vdd, stop - 0.1e-9, "amplifier bench")
    found = amplifier_times(table, slots, starts, vdd)
    found["log"] = folder / "amplifier" / "amplifier.log"
    return found


def amplifier_times(table, slots, starts, vdd):
    """The amplifier's times for each code's read 0 and for the slowest read 1, each as (SAE to the latch node, latch
    node to Q within 10 % of its final level), with the swing that each read 0 reached at SAE and the trip margin."""
    reads0, reads1, trips, reached = {}, [], [], {}
    for start, (kind, figure) in zip(starts, slots):
        end = start + AMPLIFIER_SLOT
        fire = rising(table, "v(sae)", vdd, start, end)
        swing = 1000 * (vdd - sram.value_at(table, "v(bl0)", fire))
        before, final = sram.value_at(table, "v(q)", start + 0.5e-9), sram.value_at(table, "v(q)", end - 0.1e-9)
        one = final > vdd / 2
        if kind == "trip":
            trips.append((swing, one))
            continue
        if kind == "prime":
            if not one:
                raise BenchError("the amplifier read 0 with no discharge in its first slot")
            continue
        if one != (kind == "read1"):
            raise BenchError(f"the amplifier read {int(one)} in a {kind} slot at {start * 1e9:.1f} ns ({swing:.1f} mV)")
        if (before > vdd / 2) == one:
            raise BenchError(f"Q did not change in the {kind} slot at {start * 1e9:.1f} ns")
        latch = sram.crossing(table, "v(xsa.qlb)", vdd / 2, fire, end, rising=not one)
        if latch is None:
            raise BenchError(f"the output latch never moved in the {kind} slot at {start * 1e9:.1f} ns")
        settled = sram._settled(table, "v(q)", final, 0.1 * vdd, fire, end)
        times = (latch - fire, settled - latch)
        if kind == "read0":
            reads0[figure], reached[figure] = times, swing
        else:
            reads1.append(times)
    return {"read0": reads0, "read1": max(reads1, key=sum), "reached": reached, "margin": trip_margin(trips)}


def trip_margin(trips):
    """The read-0 swing at which the amplifier flips: midway between the largest swing read as 1 and the smallest
    read as 0. Each decision must lie on its side."""
    ones = [swing for swing, one in trips if one]
    zeros = [swing for swing, one in trips if not one]
    if not ones or not zeros:
        raise BenchError("the trip search levels did not bracket the amplifier's decision")
    if max(ones) > min(zeros):
        raise BenchError(f"a read 1 at {max(ones):.1f} mV lies above a read 0 at {min(zeros):.1f} mV")
    return (max(ones) + min(zeros)) / 2


# the short read on the reduced array


def read_ops():
    """Word 0 read at each code, written with the inverse between reads, so every read flips all 16 bits."""
    ops, data = [], BACKGROUND[WORD]
    for index, code in enumerate(CODES):
        if index:
            data ^= 0xFFFF
            ops.append(Op("w", WORD, data))
        ops.append(Op("r", WORD, trim=code))
    return ops


def latch_preset(word, vdd):
    """.ic lines that leave every output latch holding the inverse of a word, so the first read flips every bit."""
    lines = []
    for bit in range(BITS):
        level = 1 - (word >> bit & 1)
        lines.append(f".ic v({sram.PREFIX}xsa{bit}.ql)={vdd if level else 0:g} "
                     f"v({sram.PREFIX}xsa{bit}.qlb)={0 if level else vdd:g}")
    return lines


def read_access(table, ops, vdd, initial):
    """{code: CLK at 50 % to the last Q bit within 10 % of its final level} for each read. A read has no access
    (None) unless every Q bit moves from the other level to within 10 % of the stored word's level by the next edge."""
    found = {}
    for cycle, _, word in sram.expected_reads(ops, initial):
        begin, end = sram.edge_time(cycle), sram.edge_time(cycle + 1)
        edge = rising(table, "v(clk)", vdd, begin - sram.PERIOD / 4, begin + sram.PERIOD / 4)
        latest, complete = edge, True
        for bit in range(BITS):
            name = f"v(q{bit})"
            level = vdd if word >> bit & 1 else 0.0
            before, final = sram.value_at(table, name, edge), sram.value_at(table, name, end)
            if abs(before - level) < vdd / 2 or abs(final - level) > 0.1 * vdd:
                complete = False
                continue
            latest = max(latest, sram._settled(table, name, final, 0.1 * vdd, edge, end))
        found[ops[cycle].trim] = latest - edge if complete else None
    return found


def read_swings(table, ops, vdd, real, initial):
    """{code: the smallest real read-0 swing at SAE, in mV}, None for a read in which SAE never fires."""
    found = {}
    for cycle, address, word in sram.expected_reads(ops, initial):
        fire = sram.crossing(table, f"v({sram.PREFIX}sae)", vdd / 2, sram.edge_time(cycle), sram.edge_time(cycle + 1))
        found[ops[cycle].trim] = None if fire is None else min(
            1000 * (vdd - sram.value_at(table, f"v({sram.PREFIX}bl{bit})", fire))
            for bit in range(BITS) if (address, bit) in real and not word >> bit & 1)
    return found


def short_read_deck(paths, vdd, temp):
    """The short read's deck and the real cells it holds. It is written before any run starts, because sram.deck
    writes the reduced array again, which a running deck must not see half written."""
    cells = sram.array_cells(paths, sram.REAL_CELLS["bench"])
    extra = sram.preset(cells, background_levels(cells), vdd) + latch_preset(BACKGROUND[WORD], vdd)
    text = sram.deck(f"model: read of word 0 at codes {', '.join(map(str, CODES))}", read_ops(), vdd, temp, CODES[0],
                     "bench", extra_saves=sram.cell_saves(cells), extra=extra)
    return text, cells


def short_read(table, cells, vdd, folder):
    ops = read_ops()
    real = sram.REAL_CELLS["bench"]
    hold_check(table, cells, vdd, sram.RAMP + sram.IDLE / 2, "short read")
    first = sram.edge_time(0)
    for bit in range(BITS):
        level = sram.value_at(table, f"v(q{bit})", first - 1e-9) > vdd / 2
        if level == bool(BACKGROUND[WORD] >> bit & 1):
            raise BenchError(f"Q{bit} lost its .ic level before the first read")
    errors, _ = sram.count_errors(table, ops, vdd, real, initial=BACKGROUND)
    access = read_access(table, ops, vdd, BACKGROUND)
    swings = read_swings(table, ops, vdd, real, BACKGROUND)
    return {"access": access, "errors": errors, "swings": swings, "log": folder / "read" / "read.log"}


# the model in Icarus


ACCESS_LINE = re.compile(r"access code=(\d+) ns=(\d+\.\d+|none) q=([0-9a-fA-FxXzZ]{4}) expected=([0-9a-fA-F]{4})")
MODEL_NOTE = re.compile(r"wispram_model_tb\.dut: access at \d+\.\d+ ns: \S.*")


def parse_model(text, codes=CODES):
    """{code: access in ns} from the wrapper's output, None for a read that returns X or a wrong word, or whose Q
    never moves in time. Every code must appear once and the wrapper must finish. The model's own notes on an access
    (low swing, a violation) are passed over, since the read's line shows what they did to Q."""
    found, finished = {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line or re.search(r": \$finish called at \d+", line) or MODEL_NOTE.fullmatch(line):
            continue
        if line == "model done":
            finished = True
            continue
        match = ACCESS_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"the model's output has an unexpected line: {line}")
        code, got, expected = int(match[1]), match[3].lower(), match[4].lower()
        if match[2] == "none" and got == expected:
            raise BenchError(f"the model's Q held {got} at code {code} without moving, though every read flips it")
        value = float(match[2]) if match[2] != "none" and got == expected else None
        if code in found:
            raise BenchError(f"the model reported code {code} twice")
        found[code] = value
    if set(found) != set(codes):
        raise BenchError(f"the model reported codes {sorted(found)}, not {list(codes)}")
    if not finished:
        raise BenchError("the model's wrapper did not finish")
    return found


def agreement(transistors, model):
    """{code: |model - transistors| / transistors in %} from two {code: access in ns, or None for a read that does
    not complete}. A read that only one side completes scores 100 %, and a code that neither completes fails, since
    there is nothing to compare."""
    if set(transistors) != set(model):
        raise BenchError(f"the transistors read codes {sorted(transistors)} and the model {sorted(model)}")
    errors = {}
    for code in sorted(transistors):
        measured, modelled = transistors[code], model[code]
        if measured is None and modelled is None:
            raise BenchError(f"neither the transistors nor the model complete the read at code {code}")
        if measured is None or modelled is None:
            errors[code] = 100.0
        else:
            errors[code] = 100 * abs(modelled - measured) / measured
    return errors


def run_model(parameters, folder):
    binary = folder / "model.vvp"
    overrides = [f"-Pwispram_model_tb.{name}={parameters[name]:.6f}" for name in PARAMETERS]
    overrides += [f"-Pwispram_model_tb.CODE{index}={code}" for index, code in enumerate(CODES)]
    overrides += [f"-Pwispram_model_tb.WORD={WORD}", f"-Pwispram_model_tb.DATA={BACKGROUND[WORD]}"]
    try:
        built = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(binary), str(sram.ROOT / MODEL),
                                str(sram.ROOT / WRAPPER)], capture_output=True, text=True, timeout=120)
        if built.returncode:
            raise BenchError(f"iverilog failed: {(built.stderr or built.stdout).strip()[:400]}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"Icarus did not run: {error}") from None
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed with exit {done.returncode}, see {folder / 'model.log'}")
    return parse_model(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = corner()
    paths = sram.netlist_files("bench")
    reduced_path = paths[0]

    # The short read, the longest run, goes beside the block benches, which follow one another.
    read_text, read_cells = short_read_deck(paths, vdd, temp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        read_run = pool.submit(sram.run, read_text, folder / "read", "read")
        wordline = wordline_bench(paths, reduced_path, vdd, temp, folder)
        replica = replica_bench(paths, vdd, temp, folder)

        # Each code's swing is bl0's fall in the word-line bench at the time the replica bench puts SAE after T1. A
        # code whose SAE comes after the timeout closed WL0 takes the swing at the close, where the cell stops
        # pulling bl0.
        block_swings = {}
        for code in CODES:
            when = min(wordline["start"] + replica["delays"][code], wordline["closed"])
            block_swings[code] = 1000 * (vdd - sram.value_at(wordline["table"], "v(bl0)", when))

        amplifier = amplifier_bench(paths, reduced_path, vdd, temp, block_swings, folder)
        read = short_read(read_run.result(), read_cells, vdd, folder)

    # T_REPLICA runs from WL0 at 50 % to SAE: the replica bench's T1 to SAE, less T1 to WL0 of the word-line bench,
    # because the replica word line starts from T1 through its own delay pair, not from WL.
    replica_zero, trim_step = line_fit(list(CODES), [replica["delays"][code] for code in CODES])
    swing_zero, swing_step = line_fit(list(CODES), [block_swings[code] for code in CODES])

    # The last Q bit sets the access, so each code takes the slower of its read 0 and the read 1. The model has one
    # figure for all codes, so we average them.
    paths_by_code = {code: max(amplifier["read0"][code], amplifier["read1"], key=sum) for code in CODES}
    parameters = {
        "T_CLK": 1e9 * (wordline["latch"] - wordline["edge"]),
        "T_DECODE": 1e9 * (wordline["row"] - wordline["latch"]),
        "T_WL": 1e9 * (wordline["line"] - wordline["row"]),
        "T_REPLICA": 1e9 * (replica_zero - (wordline["line"] - wordline["start"])),
        "T_TRIM_STEP": 1e9 * trim_step,
        "T_RESOLVE": 1e9 * sum(paths_by_code[code][0] for code in CODES) / len(CODES),
        "T_OUT": 1e9 * sum(paths_by_code[code][1] for code in CODES) / len(CODES),
        # read-0 swing at SAE, from the replica bench's SAE time on the word-line bench's discharge of bl0
        "SWING0_MV": swing_zero,
        "SWING_STEP_MV": swing_step,
        # the read-0 swing at which the amplifier flips, with its own sample of the real reference
        "MARGIN_MV": amplifier["margin"],
        # The bench drives every input half a period from the edge and compares access alone, so the model gets a
        # window of zero width at the edge. The setup_hold bench measures the real window.
        "T_SETUP": 0.0,
        "T_HOLD": 0.0,
    }
    model = run_model(parameters, folder)

    access = {code: None if read["access"][code] is None else 1e9 * read["access"][code] for code in CODES}
    errors = agreement(access, model)
    logs = [wordline["log"], replica["log"], amplifier["log"], read["log"]]
    cpu = [sram.cpu_seconds(Path(log).read_text()) for log in logs]
    print(f"# ngspice CPU, s: word line {cpu[0]:.1f}, replica {cpu[1]:.1f}, amplifier {cpu[2]:.1f}, read {cpu[3]:.1f}")

    # a read that does not complete has no time or swing to print, and its code already scores 100 %
    figures = {f"{name.lower()}{'_ns' if name.startswith('T_') else ''}": value for name, value in parameters.items()}
    for code in CODES:
        figures[f"replica{code}_ns"] = 1e9 * replica["delays"][code]
        figures[f"block_swing{code}_mv"] = block_swings[code]
        figures[f"amp_swing{code}_mv"] = amplifier["reached"][code]
        reads = {f"read_swing{code}_mv": read["swings"][code], f"access{code}_ns": access[code],
                 f"model{code}_ns": model[code]}
        figures |= {name: value for name, value in reads.items() if value is not None}
        figures[f"error{code}_pct"] = errors[code]
    figures |= {
        "transistor_incomplete": sum(access[code] is None for code in CODES),
        "model_incomplete": sum(model[code] is None for code in CODES),
        "read_errors": read["errors"],
        "cpu_s": sum(cpu),
        "error_pct": max(errors.values()),
    }
    sram.report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model: {error}")
