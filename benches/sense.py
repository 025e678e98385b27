#!/usr/bin/env python3
"""sense: one mismatch sample's own trim procedure, then a checkerboard and its inverse on the full row."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sense"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    code, no_guard, smallest, _ = sram.trim_procedure(folder)

    ops = sram.trim_ops()
    real = sram.REAL_CELLS["bench"] & {(0, bit) for bit in range(sram.BITS)}
    table = sram.run(sram.deck(f"checkerboard on word 0 at code {code}", ops, vdd, temp, code), folder / "main", "main")
    errors, checked = sram.count_errors(table, ops, vdd, real)
    print(f"# {checked} reads of word 0, its 16 cells and amplifiers")
    sram.report({
        "errors": errors,
        "swing_min_mv": min(sram.swings(table, ops, vdd, real)),
        "code": code,
        "no_guard": no_guard,
        "code_cold": smallest[sram.TRIM_TEMPS[0]],
        "code_hot": smallest[sram.TRIM_TEMPS[1]],
    })


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"sense: {error}")
