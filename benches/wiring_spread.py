#!/usr/bin/env python3
"""wiring_spread: the codes bench at slow and fast with the extraction's wiring capacitance at the kit's wcs and bcs
factors, beside the same bench as signoff runs it, outside CI."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_figures import RunError, printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/wispram.toml"
LIMITS = ROOT / "signoff/wispram.limits.toml"

# The kit's cparasitic, its device for extracted wiring, scales by cap_cpara: 1.1 in cap_wcs and 0.9 in cap_bcs.
# Magic's extraction writes plain capacitors named Cw, which no corner scales, so they are scaled here.
FACTORS = {"slow": 1.1, "fast": 0.9}
WIRE = re.compile(r"^(Cw\S*\s+\S+\s+\S+\s+)(\S+)(.*)$")
FIGURES = ("swing0_mv", "swing1_mv", "swing7_mv", "step_max_mv", "step_min_mv", "release0_ps", "errors")


def scaled(source, target, factor):
    count = 0
    lines = []
    for line in source.read_text().splitlines():
        found = WIRE.match(line)
        if found:
            line = f"{found[1]}{float(found[2]) * factor:.6g}{found[3]}"
            count += 1
        lines.append(line)
    if not count:
        sys.exit(f"wiring_spread: {source} holds no Cw capacitor")
    target.write_text("\n".join(lines) + "\n")
    return count


def figures(log):
    """The figures that the codes bench printed into a log, through the project's one reader of bench logs."""
    try:
        found = printed(log)
        return {name: found[name] for name in FIGURES}
    except RunError as error:
        sys.exit(f"wiring_spread: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/wiring-spread")
    args = parser.parse_args()
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}

    table = []
    for name, factor in FACTORS.items():
        nominal = args.out / f"{name}-nominal"
        subprocess.run(["signoff", "sim", CONFIG, "codes", "--corner", name, "--out", str(nominal), "-j", "1"],
                       cwd=ROOT, check=True)
        run = nominal / "spec" / "codes" / name
        base = figures(run / "command.log")

        folder = args.out / f"{name}-scaled"
        folder.mkdir(parents=True, exist_ok=True)
        count = scaled(run / "cells.spice", folder / "cells.spice", factor)
        # ngspice's start-up file (the kit's OSDI models, one thread) is the one that signoff wrote for the run
        env = dict(os.environ, SPICE_USERINIT_DIR=str(nominal / "spice"), PDK="ihp-sg13g2",
                   SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corners[name]["vdd"]), SIGNOFF_TEMP=str(corners[name]["temp"]))
        done = subprocess.run([sys.executable, str(ROOT / "benches/codes.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        (folder / "command.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            sys.exit(f"wiring_spread: the codes bench failed at {name} with the wiring scaled: {done.stderr.strip()}")
        spread = figures(folder / "command.log")
        table.append((name, factor, count, base, spread))

    print("| Figure | " + " | ".join(f"{name} as signed off | {name}, wiring x{factor:g}"
                                      for name, factor, _, _, _ in table) + " |")
    print("|---|" + "---|---|" * len(table))
    for figure in FIGURES:
        print(f"| {figure} | " + " | ".join(f"{base[figure]:.4g} | {spread[figure]:.4g}"
                                          for _, _, _, base, spread in table) + " |")
    for name, factor, count, _, _ in table:
        print(f"{name}: {count} wiring capacitors of the extracted cells scaled by {factor:g}")


if __name__ == "__main__":
    main()
