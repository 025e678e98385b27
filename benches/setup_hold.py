#!/usr/bin/env python3
"""setup_hold: setup and hold of CE, WE, A and D against the rising edge of CLK, proven on the whole macro."""

# Setup is CLK at 50 % less the input's last change at 50 %, hold is the input's first change less CLK, both on
# the pins and in ns. Positive setup means the input settles before the edge, positive hold that it stays after
# it, so a negative figure allows the change on the other side of the edge.

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import BenchError, Op  # noqa: E402

PINS = {"ce": ["ce"], "we": ["we"], "a": [f"a{n}" for n in range(4)], "d": [f"d{n}" for n in range(sram.BITS)]}
FLOPS = [pin for pins in PINS.values() for pin in pins]
KIND = {pin: kind for kind, pins in PINS.items() for pin in pins}

# The WE, A and D flops must be settled from the moment their first user looks at them until CLK falls: T1 for
# WE and the address, the start of write phase 1 for D. CE is judged by the access latch instead, because at the
# slow corner CEQ is still moving when the start window opens, even with CE launched half a period ahead.
USER = {"we": "xtim.t1", "a": "xtim.t1", "d": "w0en"}
LATCH = "xtim.act"

CASES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
TYPES = ("setup", "hold")

# The first round spans RANGE with its ends and each later round splits every bracket evenly, which leaves 20 ps
# after three rounds.
RANGE = (-0.5e-9, 1.0e-9)
ROUNDS = 3
CYCLES = 16
BAND = 0.1

# proof margin beyond each limit
STEP = 20e-12

# TRIM moves SAE alone, which no input flop sees, so both decks hold code 1, the trim procedure's code at every
# corner so far (wispram, Results), rather than spend two whole-macro runs on the procedure. A code that reads
# wrong fails the proof.
TRIM = 1


def flop_outputs(pin):
    """The true and complement outputs of a pin's flop, as named in wispram_core."""
    if pin in ("ce", "we"):
        return f"{pin}q", f"{pin}qb"
    return f"{pin[0]}q{pin[1:]}", f"{pin[0]}qb{pin[1:]}"


@dataclass(frozen=True)
class Test:
    """One moved edge in one cycle: which case, the offset of the source, and the level the flop must take."""
    pin: str
    cycle: int
    kind: str
    type: str
    direction: str
    offset: float

    @property
    def level(self):
        """A setup test moves the edge into the sampled level; a hold test moves it out of the sampled level."""
        return int((self.type == "setup") == (self.direction == "rise"))


# search plan


def grid(low, high, count, ends):
    """count offsets spread evenly over [low, high] with the ends, or strictly inside it."""
    if ends:
        return [low + (high - low) * index / (count - 1) for index in range(count)]
    return [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]


def slots(kind, cycles):
    """Per case, the (pin, cycle) slots that one run gives a kind: one moved edge a cycle, taking the four cases in
    turn and moving on to the kind's next flop after every four cycles. The other flops of the kind hold still,
    because each moved edge costs time points around it."""
    found = {case: [] for case in CASES}
    pins = PINS[kind]
    for cycle in range(1, cycles + 1):
        turn = cycle - 1
        found[CASES[turn % len(CASES)]].append((pins[turn // len(CASES) % len(pins)], cycle))
    return found


def plan(brackets, cycles, first):
    """The tests of one run: each case of each kind spread over its bracket."""
    tests = []
    for kind in PINS:
        for case, places in slots(kind, cycles).items():
            low, high = brackets[kind, case]
            for (pin, cycle), offset in zip(places, grid(low, high, len(places), ends=first)):
                tests.append(Test(pin, cycle, kind, case[0], case[1], offset))
    return tests


def narrow(results):
    """The bracket of each case from its results: (largest failing offset, smallest passing offset). A pass below a
    fail, or a case that never passed or never failed, cannot give a limit."""
    brackets = {}
    for key in {(test.kind, (test.type, test.direction)) for test, _, _ in results}:
        mine = [(test.offset, passed) for test, _, passed in results if (test.kind, (test.type, test.direction)) == key]
        passing = [offset for offset, passed in mine if passed]
        failing = [offset for offset, passed in mine if not passed]
        name = f"{key[0]} {key[1][0]} {key[1][1]}"
        if not passing:
            raise BenchError(f"{name}: no offset passed up to {1e9 * max(failing):.3f} ns")
        if not failing:
            raise BenchError(f"{name}: every offset passed down to {1e9 * min(passing):.3f} ns")
        if max(failing) > min(passing):
            raise BenchError(f"{name}: a pass at {1e9 * min(passing):.4f} ns lies below a fail at {1e9 * max(failing):.4f} ns")
        brackets[key] = (max(failing), min(passing))
    return brackets


def limits(results, brackets):
    """The measured setup and hold of each kind, in ns: per case the pin offset of the passing test that bounds its
    bracket, and per kind the larger of the two directions."""
    measured = {(test.kind, (test.type, test.direction), test.offset): offset for test, offset, passed in results if passed}
    figures = {}
    for kind in PINS:
        for kind_type in TYPES:
            figures[f"{kind_type}_{kind}_ns"] = 1e9 * max(
                measured[kind, (kind_type, direction), brackets[kind, (kind_type, direction)][1]]
                for direction in ("rise", "fall"))
    for kind_type in TYPES:
        figures[f"{kind_type}_ns"] = max(value for name, value in figures.items() if name.startswith(kind_type + "_"))
    return figures


# stimulus


def edge(cycle):
    return sram.edge_time(cycle)


def launch(cycle):
    """The falling edge of CLK before a cycle's rising edge."""
    return edge(cycle) - sram.PERIOD / 2


def clock(cycles):
    changes = []
    for cycle in range(cycles + 1):
        changes += [(edge(cycle), 1), (edge(cycle) + sram.PERIOD / 2, 0)]
    return changes


def changes_of(tests, reference):
    """Per pin, its level changes: the reference cycle's level from its launch, then each test cycle's starting level
    from the falling edge of CLK and the moved edge at the test's offset."""
    changes = {pin: [(launch(0), level)] for pin, level in reference.items()}
    for test in sorted(tests, key=lambda test: test.cycle):
        if abs(test.offset) > sram.PERIOD / 2 - 4 * sram.EDGE:
            raise BenchError(f"an offset of {1e9 * test.offset:.3f} ns does not fit in half a period")
        level = test.level
        if test.type == "setup":
            changes[test.pin] += [(launch(test.cycle), 1 - level), (edge(test.cycle) - test.offset, level)]
        else:
            changes[test.pin] += [(launch(test.cycle), level), (edge(test.cycle) + test.offset, 1 - level)]
    return changes


def sources(changes, vdd, end):
    """A supply ramp, REFEN, CLK and every input from a PWL of its own through 2 kOhm, and TRIM held still."""
    lines = [f"vdd vdd 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:.4g})",
             f"vrefen refen_src 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:.4g})", f"rrefen refen_src refen {sram.DRIVE_OHMS}"]
    for pin, pin_changes in changes.items():
        lines.append(sram._pwl(pin, pin, sorted(pin_changes), vdd, end))
    for bit in range(3):
        lines.append(sram._pwl(f"trim{bit}", f"trim{bit}", [(sram.RAMP, TRIM >> bit & 1)], vdd, end))
    return lines


# search deck


def flop_deck(title, changes, vdd, temp, end):
    """The 22 input flops as placed, clocked by the timing block's own clock buffer, with their real users: the
    timing block for CE and WE, the predecoders for A, the columns' write stacks for D."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    levels = [path for path in sram.LEVELS if path.endswith("timing.spice")]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{sram.ROOT / path}"' for path in levels), f".temp {temp:g}", f".param vdd={vdd:g}", ""]

    lines.append("* input flops")
    for pin in FLOPS:
        true, complement = flop_outputs(pin)
        lines.append(f"xf{pin} {pin} clki clkb {true} {complement} vdd 0 dff")

    # The replica column is left out: it loads only RWL, and a read then ends at the timing block's own timeout.
    lines += ["", "* timing and reference",
              "xtim clk ceq weq weqb trim0 trim1 trim2 vref rbl rwl clki clkb preb wlen wl2en w0en w1en sae vdd vddht vdd 0 timing",
              "xref vref refen vdd 0 vref",
              *sram.headers("vddht")]

    # The address flops see the two predecoders of rowdec; the rows behind them do not load the flops.
    lines += ["", "* predecoders"]
    for group, (low, high) in (("low", (0, 1)), ("high", (2, 3))):
        for code in range(4):
            inputs = [f"aq{bit}" if code >> index & 1 else f"aqb{bit}" for index, bit in enumerate((low, high))]
            lines += [f"x{group}{code}_nand {' '.join(inputs)} {group}{code}_b vdd 0 nand2",
                      f"x{group}{code}_drv {group}{code}_b {group}{code} vdd 0 pdrv",
                      f"x{group}{code}_wire {group}{code} 0 cparasitic c=5f"]
    lines += ["", "* precharge and write drivers"]
    lines += [f"xcol{bit} bl{bit} preb w0en w1en dq{bit} dqb{bit} vdd 0 column" for bit in range(sram.BITS)]
    # bit lines with their wire alone, as in the replica column
    lines += [f"xcb{bit} bl{bit} 0 cparasitic c=2.7169f" for bit in range(sram.BITS)]

    lines += ["", "* wire loads of wispram_core"]
    for net, load in [("clki", "8f"), ("clkb", "8f"), ("vddht", "5f")]:
        lines.append(f"xw{net} {net} 0 cparasitic c={load}")

    lines += ["", *sources(changes, vdd, end)]
    names = flop_saves()
    lines += [".save " + " ".join(names), f".tran 200p {sram.ps(end)}", *sram.control(names), ".end"]
    return "\n".join(lines) + "\n"


def flop_saves():
    names = ["v(clk)", *(f"v({pin})" for pin in FLOPS)]
    for pin in FLOPS:
        names += [f"v({output})" for output in flop_outputs(pin)]
    return names + [f"v({node})" for node in sorted({*USER.values(), LATCH})]


# measurement


def users(table, vdd):
    """Per kind, the delay from CLK at 50 % to its user at 50 %, in the reference write of cycle 0."""
    start = sram.crossing(table, "v(clk)", vdd / 2, edge(0) - sram.PERIOD / 4, edge(0) + sram.PERIOD / 4)
    if start is None:
        raise BenchError("CLK has no rising edge in the reference cycle")
    found = {}
    for kind, node in USER.items():
        time = sram.crossing(table, f"v({node})", vdd / 2, start, start + sram.PERIOD / 2)
        if time is None:
            raise BenchError(f"{node} never rose in the reference write")
        found[kind] = time - start
    return found


def settled(table, name, level, vdd, begin, end):
    """True when a vector stays within BAND of VDD (level 1) or of 0 (level 0) over [begin, end]."""
    times, values = table["time"], sram.column(table, name)
    inside = [sram.value_at(table, name, begin), sram.value_at(table, name, end)]
    inside += [value for time, value in zip(times, values) if begin < time < end]
    if level:
        return min(inside) >= (1 - BAND) * vdd
    return max(inside) <= BAND * vdd


def started(table, level, vdd, begin, end):
    """True when the access latch rises past 1 - BAND of VDD over [begin, end] for CE high, or stays under BAND for
    CE low."""
    times, values = table["time"], sram.column(table, f"v({LATCH})")
    highest = max([sram.value_at(table, f"v({LATCH})", begin), sram.value_at(table, f"v({LATCH})", end)]
                  + [value for time, value in zip(times, values) if begin < time < end])
    return highest >= (1 - BAND) * vdd if level else highest <= BAND * vdd


def judge(table, tests, vdd):
    """Per test: (test, the offset measured between the pins in s, whether the flop held the right level)."""
    delays = users(table, vdd)
    results = []
    for test in tests:
        middle = edge(test.cycle)
        clk = sram.crossing(table, "v(clk)", vdd / 2, middle - sram.PERIOD / 4, middle + sram.PERIOD / 4)
        if clk is None:
            raise BenchError(f"CLK has no rising edge near cycle {test.cycle}")
        moved = sram.crossing(table, f"v({test.pin})", vdd / 2, middle - 0.4 * sram.PERIOD, middle + 0.4 * sram.PERIOD,
                              rising=test.direction == "rise")
        if moved is None:
            raise BenchError(f"{test.pin} has no {test.direction} edge near cycle {test.cycle}")
        offset = clk - moved if test.type == "setup" else moved - clk
        end = middle + sram.PERIOD / 2
        if test.kind == "ce":
            passed = started(table, test.level, vdd, clk, end)
        else:
            true, complement = flop_outputs(test.pin)
            begin = clk + delays[test.kind]
            passed = (settled(table, f"v({true})", test.level, vdd, begin, end)
                      and settled(table, f"v({complement})", 1 - test.level, vdd, begin, end))
        results.append((test, offset, passed))
    return results


# proof on the whole macro


def proof_ops():
    """Write word 0 and word 15, skip a cycle, read word 0, write its inverse, skip a cycle, read both. Words 0 and 15
    have opposite addresses, so every address bit is moved both ways, and so is every data bit of word 0. The skipped
    cycles hold WE high with the inverse of word 0 on the pins, so a missed CE low shows as a wrong read."""
    word = sram.checkerboard(0)
    return [Op("w", 0, word), Op("w", 15, 0xFFFF), Op("i", 0, word ^ 0xFFFF), Op("r", 0), Op("w", 0, word ^ 0xFFFF),
            Op("i", 0, word), Op("r", 15), Op("r", 0)]


def sampled(op):
    """The level of every input that a cycle's rising edge must sample."""
    levels = {"ce": int(op.kind in "rw"), "we": int(op.kind in "wi")}
    levels |= {f"a{n}": op.address >> n & 1 for n in range(4)}
    levels |= {f"d{n}": op.data >> n & 1 for n in range(sram.BITS)}
    return levels


def moved_side(pin, cycle):
    """The edge that a cycle moves to its limit on a pin. Address and data bits alternate by bit and CE and WE by
    cycle, so that over proof_ops every case of every kind is met in a cycle that is read back."""
    if pin in ("ce", "we"):
        return "setup" if cycle % 2 == 0 else "hold"
    return "setup" if int(pin[1:]) % 2 == 0 else "hold"


def proof_changes(ops, offsets):
    """Each input moves one edge a cycle to its limit, as in the search, and changes on the falling edge of CLK
    otherwise. Both edges of one window are never put at their limits together, because a late setup leaves the
    master half charged and the input must then stay longer than the hold limit, which was measured from a settled
    master. The offsets are source offsets in s, keyed by (kind, type, direction)."""
    changes = {pin: [] for pin in FLOPS}
    for cycle, op in enumerate(ops):
        for pin, level in sampled(op).items():
            kind = KIND[pin]
            if moved_side(pin, cycle) == "setup":
                offset = offsets[kind, "setup", "rise" if level else "fall"]
                changes[pin] += [(launch(cycle), 1 - level), (edge(cycle) - offset, level)]
            else:
                offset = offsets[kind, "hold", "fall" if level else "rise"]
                changes[pin] += [(launch(cycle), level), (edge(cycle) + offset, 1 - level)]
            if abs(offset) > sram.PERIOD / 2 - 4 * sram.EDGE:
                raise BenchError(f"an offset of {1e9 * offset:.3f} ns does not fit in half a period")
    return changes


def proof_deck(ops, offsets, vdd, temp):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    end = edge(len(ops) + 1)
    changes = proof_changes(ops, offsets)
    changes["clk"] = clock(len(ops))
    names = ["v(clk)", *(f"v(q{bit})" for bit in range(sram.BITS)), *(f"v({pin})" for pin in FLOPS)]
    return "\n".join([
        "* setup and hold proof: every input edge at its limit, whole macro",
        f'.include "{header}"', *(f'.include "{path}"' for path in sram.netlist_files("bench")),
        f".temp {temp:g}", f".param vdd={vdd:g}", sram.instance(),
        *sources(changes, vdd, end), *(f"cq{bit} q{bit} 0 {sram.Q_LOAD}" for bit in range(sram.BITS)),
        ".save " + " ".join(names), f".tran 200p {sram.ps(end)}", *sram.control(names), ".end"]) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/setup_hold"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    reference = {pin: int(pin in ("ce", "we")) for pin in FLOPS}

    brackets = {(kind, case): RANGE for kind in PINS for case in CASES}
    results = []
    for round_number in range(ROUNDS):
        tests = plan(brackets, CYCLES, first=round_number == 0)
        changes = changes_of(tests, reference)
        changes["clk"] = clock(CYCLES)
        end = edge(CYCLES) + sram.PERIOD / 2 + 1e-9
        table = sram.run(flop_deck(f"setup and hold search, round {round_number + 1}", changes, vdd, temp, end),
                         folder / f"round{round_number + 1}", "flops")
        results += judge(table, tests, vdd)
        brackets = narrow(results)
    figures = limits(results, brackets)
    measured = {(test.kind, test.type, test.direction, test.offset): offset for test, offset, _ in results}
    for kind in PINS:
        for kind_type, direction in CASES:
            low, high = brackets[kind, (kind_type, direction)]
            print(f"# {kind} {kind_type} {direction}: passes at {1e9 * measured[kind, kind_type, direction, high]:.4f} ns, "
                  f"fails at {1e9 * measured[kind, kind_type, direction, low]:.4f} ns on the pins")

    offsets = {(kind, kind_type, direction): brackets[kind, (kind_type, direction)][1] + STEP
               for kind in PINS for kind_type, direction in CASES}
    ops = proof_ops()
    table = sram.run(proof_deck(ops, offsets, vdd, temp), folder / "proof", "proof")
    errors, checked = sram.count_errors(table, ops, vdd, sram.REAL_CELLS["bench"])
    print(f"# proof: {errors} wrong bits in {checked} read over the real cells, every edge {1e12 * STEP:.0f} ps "
          "beyond its limit")
    figures["proof_errors"] = errors
    sram.report(figures)
    if errors:
        raise BenchError(f"the whole macro read {errors} wrong bits with every edge at its limit")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"setup_hold: {error}")
