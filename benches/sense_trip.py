#!/usr/bin/env python3
"""sense_trip: the amplifier's trip point on bit 0 of the extracted array, floating, with the resistor reference."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reduced  # noqa: E402
import sram  # noqa: E402
from sram import BenchError  # noqa: E402

# Bit 0's 16 cells stay real and hold a checkerboard; every other cell is a load on its rails.
REAL = {(word, 0) for word in range(sram.WORDS)}
NETLIST = "cells_bit0.spice"
LINE = "bl0"

# Four 5 ns cycles: read 0, test a, read 1, test b. Each releases precharge at 1.1 ns, and a current pulse standing
# in for the cell sets the line's level from 1.2 ns; the line then floats until SAE fires at 2.1 ns, so the
# amplifier's kickback acts on it in full. Q must change in one of the two tests, and a decision that leans on the
# old Q shows up as two trip points.
CYCLE = 5e-9
STOP = 4 * CYCLE
PULSE = (1.2e-9, 1.22e-9, 1.52e-9, 1.54e-9)
PULSE_CHARGE_TIME = 0.32e-9
LEVEL_AT = 2e-9
Q_AT = 4.9e-9
CALIBRATION = 10e-6

# A level is BL less its own release step less VREF, searched in 5 mV steps from -100 to 100 mV. The step is taken
# out because the amplifier's sample of VREF takes the same step from its own PMOS.
STEP = 5e-3
REACH = 20
BRACKET = 4
READ0_DEPTH = 150e-3
TESTS = ("a", "b")

# A +3 sigma threshold shift of the BL-side input device (W 1.8 um, L 0.2 um, 3.9 mV um) acts as the same
# lowering of the line, so it is added to the droop of a line whose cell stores 1.
SIGMA = 3.9e-3 / math.sqrt(1.8 * 0.2)
DROOP = 10e-3

SAVES = ["v(vdd)", f"v({LINE})", "v(vref)", "v(q)", "v(so)", "v(xsense.sob)", "v(xsense.sample)", "v(sae)"]


def pwl(points):
    return "pwl(" + " ".join(f"{sram.ps(time)} {value:.6g}" for time, value in points) + ")"


def controls(vdd):
    """PREB high from 1.1 ns to 3 ns and SAE high from 2.1 ns to 3 ns of every cycle, 100 ps edges."""
    preb, sae = [(0, 0)], [(0, 0)]
    for cycle in range(4):
        start = cycle * CYCLE
        preb += [(start + 1e-9, 0), (start + 1.1e-9, vdd), (start + 3e-9, vdd), (start + 3.1e-9, 0)]
        sae += [(start + 2e-9, 0), (start + 2.1e-9, vdd), (start + 3e-9, vdd), (start + 3.1e-9, 0)]
    return preb, sae


def line_current(currents):
    """The cell's stand-in: a pulse drawn from the line in cycles 0, 1 and 3 (read 0, test a, test b)."""
    points = [(0, 0)]
    for cycle, current in zip((0, 1, 3), currents):
        start = cycle * CYCLE
        rise, top, end, fall = (start + time for time in PULSE)
        points += [(rise, 0), (top, current), (end, current), (fall, 0)]
    return points


def array_instance(ports):
    """The reduced array with bit 0 on the line under test, the other bit lines at VDD and every word line off."""
    nodes = []
    for port in ports:
        name = port.lower()
        if name == LINE:
            nodes.append(LINE)
        elif name == "vdd" or name.startswith("bl"):
            nodes.append("vdd")
        elif name == "vss" or name.startswith("wl"):
            nodes.append("0")
        else:
            raise BenchError(f"the array has a port {port} that the bench does not drive")
    return "xarray " + " ".join(nodes) + " array"


def deck(header, netlist, ports, cells, levels, vdd, currents):
    preb, sae = controls(vdd)
    return "\n".join([
        "* sense amplifier trip point on the extracted bit 0",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdd vdd 0 {vdd:g}",
        "xreference vref refen vdd 0 vref",
        f"xsense {LINE} vref preb sae q so vdd 0 senseamp",
        f"cq q 0 {sram.Q_LOAD}",
        array_instance(ports),
        f"xcolumn {LINE} preb 0 0 0 0 vdd 0 column",
        f"ibl {LINE} 0 {pwl(line_current(currents))}",
        f"vrefen refen_source 0 {vdd:g}",
        f"rrefen refen_source refen {sram.DRIVE_OHMS}",
        f"vpreb preb_source 0 {pwl(preb)}",
        f"rpreb preb_source preb {sram.DRIVE_OHMS}",
        f"vsae sae_source 0 {pwl(sae)}",
        f"rsae sae_source sae {sram.DRIVE_OHMS}",
        *sram.preset(cells, levels, vdd),
        ".save " + " ".join(SAVES + sram.cell_saves(cells)),
        f".tran 5p {sram.ps(STOP)}",
        *sram.control(SAVES + sram.cell_saves(cells)), ".end",
    ]) + "\n"


def bit_cells(path, real=REAL):
    """The ports of the reduced array and the storage nodes of its real cells, as the instance xarray names them."""
    netlist = sram.subcircuits([path])
    if sram.ARRAY not in netlist:
        raise BenchError(f"no subcircuit {sram.ARRAY} in {path}")
    found = sram.flat_cells(netlist)
    differ = sorted(set(found) ^ set(real))
    if differ:
        raise BenchError(f"the reduced array holds real cells at {differ[:4]}, not bit 0's alone")
    cells = {place: tuple(f"xarray.{node}" for node in nodes) for place, nodes in found.items()}
    return netlist[sram.ARRAY][0], cells


def at(table, name, time):
    return sram.value_at(table, name, time)


class Search:
    """Per test (a after a read 0, b after a read 1): every level tried, {step: (level, reads one)}."""

    def __init__(self):
        self.tried = {test: {} for test in TESTS}

    def add(self, test, step, level, one):
        self.tried[test][step] = (level, one)

    def next_step(self, test):
        """The next step to try, or None once a zero and a one lie one step apart or the search ran out."""
        tried = self.tried[test]
        zeros = [step for step, (_, one) in tried.items() if not one]
        ones = [step for step, (_, one) in tried.items() if one]
        if not zeros:
            return -REACH if -REACH not in tried else None
        if not ones:
            return REACH if REACH not in tried else None
        low, high = max(zeros), min(ones)
        if high - low <= 1:
            return None
        return (low + high) // 2

    def run(self, decide):
        """Both sides of the window first, then each test's bracket halved, the two side by side. decide(name,
        step_a, step_b) simulates one run and returns {test: (level, reads one)}."""
        for name, steps in (("bracket_low", (-BRACKET, BRACKET)), ("bracket_high", (BRACKET, -BRACKET))):
            self._record(steps, decide(name, *steps))
        number = 0
        while True:
            wanted = [self.next_step(test) for test in TESTS]
            if all(step is None for step in wanted):
                return
            # a test already bracketed repeats its highest level read as 0
            steps = tuple(self._highest_zero(test) if step is None else step for test, step in zip(TESTS, wanted))
            self._record(steps, decide(f"search{number}", *steps))
            number += 1

    def _record(self, steps, found):
        for test, step in zip(TESTS, steps):
            self.add(test, step, *found[test])

    def _highest_zero(self, test):
        return max((step for step, (_, one) in self.tried[test].items() if not one), default=-REACH)

    def trip(self, test):
        """The trip level midway between the highest level read as 0 and the lowest read as 1, and whether no 0
        lies above a 1."""
        tried = self.tried[test].values()
        zeros = [level for level, one in tried if not one]
        ones = [level for level, one in tried if one]
        if not zeros:
            raise BenchError(f"test {test} read 1 at every level down to {-REACH * STEP * 1000:g} mV")
        if not ones:
            raise BenchError(f"test {test} read 0 at every level up to {REACH * STEP * 1000:g} mV")
        return (max(zeros) + min(ones)) / 2, max(zeros) < min(ones)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sense_trip"))
    header, source = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not source:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    netlist = reduced.write(source, folder / NETLIST, REAL)
    ports, cells = bit_cells(netlist)
    levels = {place: sram.checkerboard(place[0]) >> place[1] & 1 for place in cells}
    half = vdd / 2
    runs = []

    def simulate(name, currents):
        table = sram.run(deck(header, netlist, ports, cells, levels, vdd, currents), folder / name, "trip")
        wrong = sram.wrong_cells(table, cells, levels, vdd, STOP)
        if wrong:
            raise BenchError(f"cells (word, bit) {wrong[:4]} of bit 0 lost their background in run {name}")
        runs.append(folder / name / "trip.log")
        return table

    # release step and reference, with no test current
    table = simulate("release", (0, 0, 0))
    test_a = CYCLE + LEVEL_AT
    supply = at(table, "v(vdd)", test_a - 0.1e-9)
    released = at(table, f"v({LINE})", test_a)
    reference = at(table, "v(vref)", test_a)
    release_step = released - supply
    sample_step = at(table, "v(xsense.sample)", test_a) - reference
    free = released - reference
    print(f"# background held by all {len(cells)} cells of bit 0")

    # level against test current
    table = simulate("slope", (0, CALIBRATION, CALIBRATION))
    slope = (released - at(table, f"v({LINE})", test_a)) / CALIBRATION
    read0_current = (free - release_step + READ0_DEPTH) / slope

    def current(level):
        return (free - release_step - level) / slope

    search, errors, resolve, delay = Search(), 0, 0.0, 0.0

    def decide(name, step_a, step_b):
        nonlocal errors, resolve, delay
        table = simulate(name, (read0_current, current(step_a * STEP), current(step_b * STEP)))
        errors += int(at(table, "v(q)", Q_AT) > half) + int(at(table, "v(q)", 2 * CYCLE + Q_AT) < half)
        so, sob = sram.column(table, "v(so)"), sram.column(table, "v(xsense.sob)")
        table["apart"] = [abs(high - low) for high, low in zip(so, sob)]
        found = {}
        for test, start, test_step in (("a", CYCLE, step_a), ("b", 3 * CYCLE, step_b)):
            level = at(table, f"v({LINE})", start + LEVEL_AT) - release_step - at(table, "v(vref)", start + LEVEL_AT)
            before, after = at(table, "v(q)", start - CYCLE + Q_AT), at(table, "v(q)", start + Q_AT)
            found[test] = (level, after > half)
            if abs(test_step) != BRACKET:
                continue
            fire = sram.crossing(table, "v(sae)", half, start + 1e-9, start + 3e-9)
            resolved = sram.crossing(table, "apart", half, fire, start + CYCLE) if fire else None
            if resolved is None:
                raise BenchError(f"the amplifier did not resolve in test {test} of run {name}")
            resolve = max(resolve, resolved - fire)
            if (before > half) != (after > half):
                settled = sram.crossing(table, "v(q)", half, fire, start + CYCLE, rising=after > half)
                if settled is None:
                    raise BenchError(f"Q did not cross VDD/2 in test {test} of run {name}")
                delay = max(delay, settled - fire)
        return found

    search.run(decide)

    # read 1 at the lowest level that a cell storing 1 leaves, less 3 sigma of the input device
    table = simulate("read1", (read0_current, (DROOP + 3 * SIGMA) / slope, (DROOP + 3 * SIGMA) / slope))
    read1_ok = int(at(table, "v(q)", CYCLE + Q_AT) > half and at(table, "v(q)", 3 * CYCLE + Q_AT) > half)

    trip_a, monotonic_a = search.trip("a")
    trip_b, monotonic_b = search.trip("b")
    cpu = sum(sram.cpu_seconds(Path(path).read_text()) for path in runs)
    print(f"# {len(runs)} runs, {cpu:.1f} s of ngspice CPU")
    sram.report({
        "trip_mv": 1000 * (trip_a + trip_b) / 2,
        "trip_after_zero_mv": 1000 * trip_a,
        "trip_after_one_mv": 1000 * trip_b,
        "trip_raw_mv": 1000 * ((trip_a + trip_b) / 2 + release_step),
        "monotonic": int(monotonic_a and monotonic_b),
        "sequence_errors": errors,
        "release_mv": 1000 * release_step,
        "sample_mv": 1000 * sample_step,
        "line_ff": 1e15 * PULSE_CHARGE_TIME / slope,
        "resolve_ps": 1e12 * resolve,
        "q_ps": 1e12 * delay,
        "read1_ok": read1_ok,
        "vref_ratio": reference / supply,
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sense_trip: {error}")
