#!/usr/bin/env python3
"""checkerboard: the trim procedure, then a checkerboard and its inverse through the whole macro."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402


def sequence():
    """Write every word, read each and write its inverse, read every word again."""
    ops = [Op("w", address, sram.checkerboard(address)) for address in range(sram.WORDS)]
    for address in range(sram.WORDS):
        ops += [Op("r", address), Op("w", address, sram.checkerboard(address, inverse=True))]
    ops += [Op("r", address) for address in range(sram.WORDS)]
    return ops


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", choices=sorted(sram.ARRAYS), default="bench")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/checkerboard"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    code, no_guard, smallest, vref_error = sram.trim_procedure(folder, args.array)

    ops = sequence()
    real = sram.REAL_CELLS[args.array]
    table = sram.run(sram.deck(f"checkerboard at code {code}", ops, vdd, temp, code, args.array,
                               extra_saves=sram.release_saves()), folder / "main", "main")
    errors, checked = sram.count_errors(table, ops, vdd, real)
    access = sram.access_times(table, ops, vdd)
    swing = sram.swings(table, ops, vdd, real)
    release = [sram.release_ps(table, cycle, vdd) for cycle, _, _ in sram.expected_reads(ops)]
    # the alternating read and write of the full row (word 0) in the second pass
    row = [cycle for cycle, op in enumerate(ops) if op.address == 0 and sram.WORDS <= cycle < 3 * sram.WORDS]

    print(f"# errors over {checked} reads of the {len(real)} real cells ({args.array} array)")
    sram.report({
        "errors": errors,
        "cells": len(real),
        "access_ns": 1e9 * max(access),
        "swing_min_mv": min(swing),
        "swing_max_mv": max(swing),
        "energy_pj": sram.energy_pj(table, row, vdd),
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
