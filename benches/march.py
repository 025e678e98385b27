#!/usr/bin/env python3
"""march: the trim procedure on the whole array, then the self-test's March C- run through d_cosim."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402

LIBRARY = sram.ROOT / "build/cosim/march_cosim.so"
RUN_CYCLES = 161
START = 112e-9
# the controller's vectors, most significant bit first
INPUTS = ["view2", "view1", "view0", "clk", "rst_n", "start", "sweep", "checkerboard", "code2", "code1", "code0",
          *(f"q{bit}" for bit in reversed(range(sram.BITS)))]
OUTPUTS = ["rep3", "rep2", "rep1", "rep0", "no_guard", "fail", "pass", "trim2", "trim1", "trim0", "ce", "we",
           *(f"a{bit}" for bit in reversed(range(4))), *(f"d{bit}" for bit in reversed(range(sram.BITS)))]
MACRO_PINS = {"trim2", "trim1", "trim0", "ce", "we", *(f"a{bit}" for bit in range(4)), *(f"d{bit}" for bit in range(sram.BITS))}
VIEW_STEP = 20e-9


def level(name, high, changes, end):
    """A control input as a PWL from a supply of its own: changes are (time, 0 or 1)."""
    points, value = ["0 0"], 0
    for time, new in changes:
        if new != value:
            points += [f"{sram.ps(time - sram.EDGE / 2)} {value * high:g}", f"{sram.ps(time + sram.EDGE / 2)} {new * high:g}"]
            value = new
    points.append(f"{sram.ps(end)} {value * high:g}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def deck(vdd, temp, code, array="whole"):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    done = sram.edge_time(RUN_CYCLES + 2)
    stop = done + 8 * VIEW_STEP
    clock = []
    for cycle in range(RUN_CYCLES + 2):
        clock += [(sram.edge_time(cycle), 1), (sram.edge_time(cycle) + sram.PERIOD / 2, 0)]
    views = [(done + step * VIEW_STEP, step) for step in range(8)]
    lines = [
        f"* March C- at code {code} through the self-test controller",
        f'.include "{header}"', f'.include "{netlist}"',
        *(f'.include "{sram.ROOT / path}"' for path in [sram.ARRAYS[array], *sram.LEVELS]),
        f".temp {temp:g}", f".param vdd={vdd:g}",
        # The whole array for 161 cycles must fit the bench's time limit beside the other benches, so this
        # pass-fail run takes ngspice's default tolerance in place of the figures' 1e-4.
        ".option reltol=1e-3",
        sram.instance(),
        f"vdd vdd 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:g})",
        f"vrefen refen_src 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:g})", f"rrefen refen_src refen {sram.DRIVE_OHMS}",
        sram._pwl("clk", "clk", clock, vdd, stop),
        level("rst_n", vdd, [(60e-9, 1)], stop),
        level("start", vdd, [(START, 1), (START + 40e-9, 0)], stop),
        level("sweep", vdd, [], stop),
        level("checkerboard", vdd, [(40e-9, 1)], stop),
        *(level(f"code{bit}", vdd, [(40e-9, code >> bit & 1)], stop) for bit in range(3)),
        *(level(f"view{bit}", vdd, [(time, step >> bit & 1) for time, step in views], stop) for bit in range(3)),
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
        ".save v(clk) v(pass) v(fail) v(no_guard) v(rep3) v(rep2) v(rep1) v(rep0) v(ce) i(vdd)",
        # a 1 ns step ceiling: the edges set the step in every access, and idle stretches need no finer one
        f".tran 1n {sram.ps(stop)}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option acct", "run", "rusage all",
        "wrdata table.txt v(clk) v(pass) v(fail) v(no_guard) v(rep3) v(rep2) v(rep1) v(rep0) v(ce)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", done


def nibble(table, time, vdd):
    return sum(int(sram.value_at(table, f"v(rep{bit})", time) > vdd / 2) << bit for bit in range(4))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/march"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if not LIBRARY.exists():
        raise sram.BenchError(f"{LIBRARY} is missing: run make cosim")
    # The procedure's test touches only word 0, whose cells and periphery are the same transistors in the
    # bench array, so the search runs there at a third of the cost.
    code, no_guard, _, _ = sram.trim_procedure(folder / "trim", array="bench")

    run = folder / "march"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(LIBRARY, run / "march_cosim.so")
    text, done = deck(vdd, temp, code)
    table = sram.run(text, run, "march")

    reads = [nibble(table, done + (step + 0.5) * VIEW_STEP, vdd) for step in range(8)]
    finished = reads[7] & 1
    if not finished:
        raise sram.BenchError("the self-test had not finished when its results were read")
    passed = sram.value_at(table, "v(pass)", done) > vdd / 2
    failed = sram.value_at(table, "v(fail)", done) > vdd / 2
    if passed == failed:
        raise sram.BenchError("the self-test shows pass and fail alike")
    fails = reads[1] | reads[2] << 4 | reads[3] << 8
    cycles = reads[4] | reads[5] << 4 | reads[6] << 8
    print(f"# March C- on the whole array, row checkerboard background, {'pass' if passed else 'fail'}")
    sram.report({
        "fails": fails,
        "cycles": cycles,
        "code": code,
        "no_guard": no_guard,
        "first_fail_address": reads[0] if failed else 0,
        "passed": int(passed),
    })


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"march: {error}")
