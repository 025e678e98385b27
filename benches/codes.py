#!/usr/bin/env python3
"""codes: the read-0 swing at SAE at each of the eight trim codes, and the release margin at code 0."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/codes"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    word = sram.checkerboard(0)
    ops = [Op("w", 0, word, trim=0)] + [Op("r", 0, trim=code) for code in range(8)]
    table = sram.run(sram.deck("read-0 swing at every trim code", ops, vdd, temp, 0, extra_saves=sram.release_saves()),
                     folder, "codes")

    real = sram.REAL_CELLS["bench"]
    by_read = sram.read_swings(table, ops, vdd, real)
    swing = {code: min(by_read[code + 1]) for code in range(8)}
    steps = [swing[code + 1] - swing[code] for code in range(7)]
    errors, _ = sram.count_errors(table, ops, vdd, real)

    figures = {f"swing{code}_mv": swing[code] for code in range(8)}
    figures |= {
        "step_max_mv": max(steps),
        "step_min_mv": min(steps),
        "release0_ps": sram.release_ps(table, 1, vdd),
        "errors": errors,
    }
    sram.report(figures)


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"codes: {error}")
