#!/usr/bin/env python3
"""powerup: wake in each state of the access latch and the WE flop, then idle, write and read."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402

# With the drawn periphery, the state with ACT and WE set stopped at slow with "timestep too small" on the CE flop's
# master node during the supply ramp. A 1 TOhm shunt from every node to ground (1 pA a volt, against nA of leakage)
# lets it converge, and the bench reads states, not currents.
SHUNT = [".option rshunt=1e12"]

LINES = [f"wl{row}" for row in range(sram.WORDS)] + [f"wl2_{row}" for row in range(sram.WORDS)]
LATCH = sram.PREFIX + "xtim."
FLOP = sram.PREFIX + "xfwe."


def initial(active, write):
    """.ic lines that wake the access latch and the WE flop's slave in the given state."""
    high, low = "{vdd}", "0"
    return [
        f".ic v({LATCH}act)={high if active else low} v({LATCH}actb)={low if active else high}",
        f".ic v({FLOP}slave)={low if write else high} v({sram.PREFIX}weq)={high if write else low} v({sram.PREFIX}weqb)={low if write else high}",
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/powerup"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    word = sram.checkerboard(0)
    ops = [Op("w", 0, word), Op("r", 0)]
    real = sram.REAL_CELLS["bench"]
    check = sram.RAMP + sram.PERIOD
    saves = [f"v({sram.PREFIX}{name})" for name in ["preb", *LINES]] + [f"v({LATCH}act)", "v(vdd)"]

    not_idle = errors = not_set = 0
    for active in (0, 1):
        for write in (0, 1):
            name = f"act{active}_we{write}"
            table = sram.run(sram.deck(f"power-up with ACT {active} and WE {write}", ops, vdd, temp, 0,
                                       extra_saves=saves, extra=initial(active, write) + SHUNT), folder / name, "powerup")
            # The state took hold if ACT followed the rising supply. An access woken in high can run and end while
            # the supply is still low, so ACT against the supply of the moment is the evidence, not PREB.
            times, act, supply = table["time"], sram.column(table, f"v({LATCH}act)"), sram.column(table, "v(vdd)")
            woke = any(level > 0.5 * rail and rail > 0.2 for time, level, rail in zip(times, act, supply) if 0.5e-9 < time < check)
            not_set += int(woke != bool(active))
            levels = {line: sram.value_at(table, f"v({sram.PREFIX}{line})", check) for line in [*LINES, "sae"]}
            high = [line for line, level in levels.items() if level > 0.1 * vdd]
            precharge = sram.value_at(table, f"v({sram.PREFIX}preb)", check) < 0.1 * vdd
            wrong, _ = sram.count_errors(table, ops, vdd, real)
            print(f"# {name}: ACT woke high {int(woke)}, precharge on {int(precharge)}, "
                  f"lines still high {high or 'none'}, errors {wrong}")
            not_idle += int(bool(high) or not precharge)
            errors += wrong
    sram.report({"not_idle": not_idle, "errors": errors, "states_not_set": not_set, "states": 4})


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"powerup: {error}")
