#!/usr/bin/env python3
"""march: the trim procedure, then the self-test's March C- on the whole array, one element a part, side by side."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402

LIBRARY = sram.ROOT / "build/cosim/march_cosim.so"
START = 112e-9
# the controller's vectors, most significant bit first
INPUTS = ["part", "element2", "element1", "element0", "view2", "view1", "view0", "clk", "rst_n", "start", "sweep",
          "checkerboard", "code2", "code1", "code0", *(f"q{bit}" for bit in reversed(range(sram.BITS)))]
OUTPUTS = ["rep3", "rep2", "rep1", "rep0", "no_guard", "fail", "pass", "trim2", "trim1", "trim0", "ce", "we",
           *(f"a{bit}" for bit in reversed(range(4))), *(f"d{bit}" for bit in reversed(range(sram.BITS)))]
MACRO_PINS = {"trim2", "trim1", "trim0", "ce", "we", *(f"a{bit}" for bit in range(4)), *(f"d{bit}" for bit in range(sram.BITS))}
CONTROL_SAVES = ["v(clk)", "v(pass)", "v(fail)", "v(no_guard)", "v(rep3)", "v(rep2)", "v(rep1)", "v(rep0)", "v(ce)"]
VIEW_STEP = 20e-9

# March C-, each element's operations on every word (the controller walks elements 3 and 4 down)
ELEMENTS = [("w0",), ("r0", "w1"), ("r1", "w0"), ("r0", "w1"), ("r1", "w0"), ("r0",)]

def operations(element):
    return len(ELEMENTS[element]) * sram.WORDS


def values(element):
    """The background value (0 or 1) that every word holds before and after an element. Element 0 starts from
    the inverse of what it writes, so that every cell must flip."""
    after = []
    for steps in ELEMENTS:
        writes = [int(step[1]) for step in steps if step[0] == "w"]
        after.append(writes[-1] if writes else after[-1])
    before = [1 - after[0]] + after[:-1]
    return before[element], after[element]


def background(value):
    """{(word, bit): level} of the row checkerboard holding a value: 0 is the checkerboard itself."""
    return {(word, bit): value ^ (sram.checkerboard(word) >> bit & 1)
            for word in range(sram.WORDS) for bit in range(sram.BITS)}


def level(name, high, changes, end):
    """A control input as a PWL from a supply of its own: changes are (time, 0 or 1)."""
    points, value = ["0 0"], 0
    for when, new in changes:
        if new != value:
            points += [f"{sram.ps(when - sram.EDGE / 2)} {value * high:g}", f"{sram.ps(when + sram.EDGE / 2)} {new * high:g}"]
            value = new
    points.append(f"{sram.ps(end)} {value * high:g}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def timing(element):
    """The cycles that the controller counts for one element, the time at which its results are held, and the end."""
    cycles = operations(element) + 1
    done = sram.edge_time(cycles + 2)
    return cycles, done, done + 8 * VIEW_STEP


def deck(vdd, temp, code, element, cells):
    header = os.environ["SIGNOFF_HEADER"]
    before, _ = values(element)
    cycles, done, stop = timing(element)
    clock = []
    for cycle in range(cycles + 2):
        clock += [(sram.edge_time(cycle), 1), (sram.edge_time(cycle) + sram.PERIOD / 2, 0)]
    views = [(done + step * VIEW_STEP, step) for step in range(8)]
    storage = sram.cell_saves(cells)
    lines = [
        f"* March C- element {element} at code {code} through the self-test controller",
        f'.include "{header}"', *(f'.include "{path}"' for path in sram.netlist_files("whole")),
        f".temp {temp:g}", f".param vdd={vdd:g}",
        # A pass-fail run on the whole array, so it takes ngspice's default tolerance in place of the figures' 1e-4
        ".option reltol=1e-3",
        sram.instance(),
        f"vdd vdd 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:g})",
        f"vrefen refen_src 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:g})", f"rrefen refen_src refen {sram.DRIVE_OHMS}",
        sram._pwl("clk", "clk", clock, vdd, stop),
        level("rst_n", vdd, [(60e-9, 1)], stop),
        level("start", vdd, [(START, 1), (START + 40e-9, 0)], stop),
        level("sweep", vdd, [], stop),
        level("checkerboard", vdd, [(40e-9, 1)], stop),
        level("part", vdd, [(40e-9, 1)], stop),
        *(level(f"code{bit}", vdd, [(40e-9, code >> bit & 1)], stop) for bit in range(3)),
        *(level(f"element{bit}", vdd, [(40e-9, element >> bit & 1)], stop) for bit in range(3)),
        *(level(f"view{bit}", vdd, [(when, step >> bit & 1) for when, step in views], stop) for bit in range(3)),
        *(f"cq{bit} q{bit} 0 {sram.Q_LOAD}" for bit in range(sram.BITS)),
        "acontrol_in [" + " ".join(INPUTS) + "] [" + " ".join(f"d_{name}" for name in INPUTS) + "] adc",
        "acontrol [" + " ".join(f"d_{name}" for name in INPUTS) + "] [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] control",
        "acontrol_out [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] ["
        + " ".join(f"{name}_drive" if name in MACRO_PINS else name for name in OUTPUTS) + "] dac",
        *(f"r{name}_pin {name}_drive {name} {sram.DRIVE_OHMS}" for name in sorted(MACRO_PINS)),
        *(f"cr{name} {name} 0 1f" for name in OUTPUTS if name not in MACRO_PINS),
        '.model control d_cosim(simulation="./march_cosim.so" delay=100p)',
        f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=100p fall_delay=100p)",
        f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        *sram.preset(cells, background(before), vdd),
        ".save " + " ".join(CONTROL_SAVES + storage),
        # a 1 ns step ceiling: the edges set the step in every access, and idle stretches need no finer one
        f".tran 1n {sram.ps(stop)} uic",
        # The cells are read at two instants only, so they are written on the 1 ns grid to keep the file small
        *sram.control(CONTROL_SAVES, after=["linearize " + " ".join(storage), "wrdata cells.txt " + " ".join(storage)]),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nibble(table, when, vdd):
    return sum(int(sram.value_at(table, f"v(rep{bit})", when) > vdd / 2) << bit for bit in range(4))


def run_part(folder, element, code, vdd, temp, cells):
    """One element alone from its background; its controller's counts and the cells at the start and at the end."""
    run = Path(folder)
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(LIBRARY, run / "march_cosim.so")
    (run / "cells.txt").unlink(missing_ok=True)
    before, after = values(element)
    cycles, done, stop = timing(element)
    began = time.monotonic()
    table = sram.run(deck(vdd, temp, code, element, cells), run, "march")
    wall = time.monotonic() - began
    if table["time"][-1] < stop - 1e-12:
        raise sram.BenchError(f"part {element} stopped at {table['time'][-1]:.4e} s, before its end at {stop:.4e} s")

    reads = [nibble(table, done + (step + 0.5) * VIEW_STEP, vdd) for step in range(8)]
    if not reads[7] & 1:
        raise sram.BenchError(f"the controller of part {element} had not finished when its results were read")
    passed = sram.value_at(table, "v(pass)", done) > vdd / 2
    failed = sram.value_at(table, "v(fail)", done) > vdd / 2
    if passed == failed:
        raise sram.BenchError(f"the controller of part {element} shows pass and fail alike")
    counted = reads[4] | reads[5] << 4 | reads[6] << 8
    if counted != cycles:
        raise sram.BenchError(f"the controller of part {element} ran {counted} cycles, not {cycles}")

    states = sram.read_table(run / "cells.txt")
    start = sram.wrong_cells(states, cells, background(before), vdd, sram.RAMP + sram.IDLE)
    end = sram.wrong_cells(states, cells, background(after), vdd, stop - sram.PERIOD / 10)
    return {
        "element": element,
        "fails": reads[1] | reads[2] << 4 | reads[3] << 8,
        "first_fail_address": reads[0] if failed else None,
        "cycles": counted,
        "held_start": len(cells) - len(start),
        "wrong_end": end,
        "cpu": sram.cpu_seconds((run / "march.log").read_text()),
        "wall": wall,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--elements", type=int, nargs="+", default=list(range(len(ELEMENTS))),
                        choices=range(len(ELEMENTS)), help="the March elements to run, each a part")
    parser.add_argument("--at-once", type=int, default=len(ELEMENTS), help="parts that run side by side")
    args = parser.parse_args()
    if args.at_once < 1:
        parser.error("--at-once must be at least 1")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/march"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if not LIBRARY.exists():
        raise sram.BenchError(f"{LIBRARY} is missing: run make cosim")
    cells = sram.array_cells(sram.netlist_files("whole"), sram.REAL_CELLS["whole"])

    # The procedure's test touches only word 0, whose cells and periphery are the same transistors in the
    # bench array, so the search runs there at a third of the cost.
    code, no_guard, _, _ = sram.trim_procedure(folder / "trim", array="bench")

    # longest parts first, so that the short ones fill in when fewer run at once than there are parts
    elements = sorted(set(args.elements), key=lambda element: (-operations(element), element))
    with ThreadPoolExecutor(max_workers=min(args.at_once, len(elements))) as pool:
        futures = {element: pool.submit(run_part, folder / f"part{element}", element, code, vdd, temp, cells)
                   for element in elements}
        outcomes = {}
        for element, future in sorted(futures.items()):
            try:
                outcomes[element] = future.result()
            except (sram.BenchError, subprocess.TimeoutExpired) as error:
                outcomes[element] = error

    broken = [f"part {element}: {outcome}" for element, outcome in outcomes.items() if isinstance(outcome, Exception)]
    parts = [outcome for outcome in outcomes.values() if not isinstance(outcome, Exception)]
    for part in parts:
        first, wrong = part["first_fail_address"], part["wrong_end"]
        print(f"# part {part['element']}, {operations(part['element'])} operations: {part['fails']} failed reads"
              + (f" from word {first}" if first is not None else "")
              + f", {part['cycles']} cycles, {part['held_start']} of {len(cells)} cells held the background at the"
              f" start, {len(wrong)} wrong at the end" + (f" (word, bit) {wrong[:8]}" if wrong else "")
              + f"; ngspice {part['cpu']:.0f} s CPU, {part['wall']:.0f} s wall")
    if broken:
        raise sram.BenchError("; ".join(broken))

    fails = sum(part["fails"] + len(part["wrong_end"]) for part in parts)
    print(f"# March C- on the whole array in {len(parts)} parts, row checkerboard background, {'pass' if not fails else 'fail'}")
    sram.report({
        "fails": fails,
        "cycles": sum(part["cycles"] for part in parts),
        "code": code,
        "no_guard": no_guard,
        "held_start": sum(part["held_start"] for part in parts),
        "parts_done": len(parts),
    })


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"march: {error}")
