#!/usr/bin/env python3
"""checkerboard: the trim procedure, then a checkerboard and its inverse through the whole macro."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402

# the inverse checkerboard, set with .ic before the supply ramp
BACKGROUND = {address: sram.checkerboard(address, inverse=True) for address in range(sram.WORDS)}
HELD_CHECK = sram.RAMP + sram.IDLE / 2


def sequence():
    """Word 0 reads its background, then takes the checkerboard and its inverse, each read back; every other word
    reads its background, takes the checkerboard and reads it; word 0 is read once more at the end, after the
    column's traffic. Every real cell is then read at both levels, and word 0 written at both."""
    ops = [Op("r", 0), Op("w", 0, sram.checkerboard(0)), Op("r", 0),
           Op("w", 0, sram.checkerboard(0, inverse=True)), Op("r", 0)]
    for address in range(1, sram.WORDS):
        ops += [Op("r", address), Op("w", address, sram.checkerboard(address)), Op("r", address)]
    return ops + [Op("r", 0)]


# the alternating writes and reads of the full row, for energy
ROW_CYCLES = [1, 2, 3, 4]
WRITE_CYCLES, READ_CYCLES = [1, 3], [2, 4]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", choices=sorted(sram.ARRAYS), default="bench")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/checkerboard"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    code, no_guard, smallest, vref_error = sram.trim_procedure(folder, args.array)

    ops = sequence()
    real = sram.REAL_CELLS[args.array]
    cells = sram.array_cells(sram.netlist_files(args.array), real)
    levels = {(word, bit): BACKGROUND[word] >> bit & 1 for word, bit in cells}
    table = sram.run(sram.deck(f"checkerboard at code {code}", ops, vdd, temp, code, args.array,
                               extra_saves=(sram.release_saves() + sram.word_line_saves() + sram.cell_saves(cells)
                                            + sram.block_saves()),
                               extra=sram.preset(cells, levels, vdd), blocks=True), folder / "main", "main")
    wrong = sram.wrong_cells(table, cells, levels, vdd, HELD_CHECK)
    print(f"# background held by {len(cells) - len(wrong)} of {len(cells)} cells at {HELD_CHECK * 1e9:g} ns")
    if wrong:
        raise sram.BenchError(f"cells (word, bit) {wrong[:8]} lost their .ic background before the first access")
    errors, checked = sram.count_errors(table, ops, vdd, real, initial=BACKGROUND)
    access = sram.access_times(table, ops, vdd, initial=BACKGROUND)
    swing = sram.swings(table, ops, vdd, real, initial=BACKGROUND)
    lows = sram.read_lows(table, ops, vdd, real, initial=BACKGROUND)
    close = sram.word_line_close(table, ops, vdd, initial=BACKGROUND)
    release = [sram.release_ps(table, cycle, vdd) for cycle, _, _ in sram.expected_reads(ops, BACKGROUND)]
    if [ops[cycle].kind for cycle in ROW_CYCLES] != ["w", "r", "w", "r"] or {ops[cycle].address for cycle in ROW_CYCLES} != {0}:
        raise sram.BenchError("the energy cycles are not the alternating writes and reads of word 0")
    stages = sram.stage_times(table, ops, vdd, initial=BACKGROUND)

    # energy by block, each from its own supply; together they must make up the pin's
    energy = sram.energy_pj(table, ROW_CYCLES, vdd)
    blocks = {}
    for block in sram.BLOCKS:
        source = f"vblock_{block}"
        blocks[f"energy_{block}_read_pj"] = sram.energy_pj(table, READ_CYCLES, vdd, source=source, meter=True)
        blocks[f"energy_{block}_write_pj"] = sram.energy_pj(table, WRITE_CYCLES, vdd, source=source, meter=True)
    parts = sum(blocks.values()) / 2
    if abs(parts - energy) > 0.01 * energy:
        raise sram.BenchError(f"the blocks draw {parts:.4f} pJ a cycle, the VDD pin {energy:.4f} pJ")

    print(f"# errors over {checked} reads of the {len(real)} real cells ({args.array} array)")
    sram.report({
        "errors": errors,
        "cells": len(real),
        "background_held": len(cells) - len(wrong),
        "access_ns": 1e9 * max(access),
        "swing_min_mv": min(swing),
        "swing_max_mv": max(swing),
        "bl_low_mv": min(lows),
        "wl_close_ps": max(close),
        "energy_pj": energy,
        "energy_read_pj": sram.energy_pj(table, READ_CYCLES, vdd),
        "energy_write_pj": sram.energy_pj(table, WRITE_CYCLES, vdd),
        **blocks,
        "stage_release_ns": 1e9 * max(stages["release"]),
        "stage_word_line_ns": 1e9 * max(stages["word_line"]),
        "stage_sae_ns": 1e9 * max(stages["sae"]),
        "release_ps": min(release),
        "code": code,
        "no_guard": no_guard,
        "code_cold": smallest[sram.TRIM_TEMPS[0]],
        "code_hot": smallest[sram.TRIM_TEMPS[1]],
        "vref_error_mv": max(vref_error.values()),
    })


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"checkerboard: {error}")
