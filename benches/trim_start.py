#!/usr/bin/env python3
"""trim_start: the trim procedure started 100 ns and 300 ns after the supply ramp must agree."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_start"))
    early, _, _, vref_error = sram.trim_procedure(folder / "start100", start=100e-9)
    late, _, _, _ = sram.trim_procedure(folder / "start300", start=300e-9)
    sram.report({
        "code_100ns": early,
        "code_300ns": late,
        "code_shift": abs(early - late),
        "vref_error_mv": max(vref_error.values()),
    })


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"trim_start: {error}")
