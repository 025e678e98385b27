#!/usr/bin/env python3
"""whole10: ten cycles of the whole array at a fixed code, timed, for the simulation budget."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/whole10"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    ops = []
    for address in range(5):
        ops += [Op("w", address, sram.checkerboard(address)), Op("r", address)]
    table = sram.run(sram.deck("ten cycles of the whole array", ops, vdd, temp, 1, "whole"), folder, "whole10")
    errors, _ = sram.count_errors(table, ops, vdd, sram.REAL_CELLS["whole"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    sram.report({"errors": errors, "cpu_s": used.ru_utime + used.ru_stime})


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"whole10: {error}")
