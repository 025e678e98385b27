"""Stimulus, ngspice runs and measurements for the wispram command benches."""

import math
import os
import re
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import reduced
from bench_error import BenchError

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 10e-9
EDGE = 100e-12
RAMP = 20e-9
IDLE = 100e-9
DRIVE_OHMS = 2000
Q_LOAD = "20f"
WORDS = 16
BITS = 16

# levels above the leaf cells, in the order ngspice needs them
LEVELS = ["spice/rowdec.spice", "spice/timing.spice", "spice/wispram.spice"]
ARRAYS = ("bench", "whole")
REDUCED = "cells_reduced.spice"

# cells that hold real transistors in each array variant: (word, bit)
REAL_CELLS = {
    "bench": {(0, bit) for bit in range(BITS)} | {(word, 0) for word in range(1, WORDS)},
    "whole": {(word, bit) for word in range(WORDS) for bit in range(BITS)},
}

PREFIX = "xdut.xcore."


def ps(time):
    """A time for a deck, to the picosecond: long runs lose their edges in a few significant digits."""
    return f"{round(time * 1e12)}p"


@dataclass(frozen=True)
class Op:
    kind: str  # "r" read, "w" write, "i" idle
    address: int = 0
    data: int = 0
    trim: int = None  # a new TRIM code from this cycle on


def checkerboard(address, inverse=False):
    """Bit b of word w is (w + b) mod 2, so neighbours differ along rows and columns."""
    word = sum(1 << bit for bit in range(BITS) if (address + bit) % 2)
    return word ^ 0xFFFF if inverse else word


def edge_time(cycle, start=IDLE):
    """The rising edge of CLK that starts a cycle, at 50 %."""
    return RAMP + start + PERIOD / 2 + cycle * PERIOD


def _pwl(name, node, changes, high, end):
    """A PWL source with EDGE-long ramps centred on each change; changes are (time, level 0 or 1)."""
    points, level = [(0.0, 0.0)], 0
    for time, new in changes:
        if new == level:
            continue
        points += [(time - EDGE / 2, level * high), (time + EDGE / 2, new * high)]
        level = new
    points.append((end, level * high))
    body = " ".join(f"{ps(t)} {v:.4g}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({body})\nr{name} {name}_src {node} {DRIVE_OHMS}"


def stimulus(ops, vdd, trim, start=IDLE):
    """Sources for the macro's pins: a supply ramp, then inputs that change on the falling edge of CLK."""
    end = edge_time(len(ops) + 1, start)
    lines = [f"vdd vdd 0 pwl(0 0 {ps(RAMP)} {vdd:.4g})",
             f"vrefen refen_src 0 pwl(0 0 {ps(RAMP)} {vdd:.4g})", f"rrefen refen_src refen {DRIVE_OHMS}"]

    clock = []
    for cycle in range(len(ops) + 1):
        clock += [(edge_time(cycle, start), 1), (edge_time(cycle, start) + PERIOD / 2, 0)]
    lines.append(_pwl("clk", "clk", clock, vdd, end))

    # inputs for cycle k settle from the falling edge before its rising edge
    pins = {"ce": [], "we": []} | {f"a{n}": [] for n in range(4)} | {f"d{n}": [] for n in range(BITS)}
    for cycle, op in enumerate(ops):
        when = edge_time(cycle, start) - PERIOD / 2
        pins["ce"].append((when, int(op.kind in "rw")))
        pins["we"].append((when, int(op.kind == "w")))
        for n in range(4):
            pins[f"a{n}"].append((when, op.address >> n & 1))
        for n in range(BITS):
            pins[f"d{n}"].append((when, op.data >> n & 1))
    for pin, changes in pins.items():
        lines.append(_pwl(pin, pin, changes, vdd, end))

    codes = [(RAMP, trim)] + [(edge_time(cycle, start) - PERIOD / 2, op.trim) for cycle, op in enumerate(ops) if op.trim is not None]
    for n in range(3):
        lines.append(_pwl(f"trim{n}", f"trim{n}", [(when, code >> n & 1) for when, code in codes], vdd, end))
    lines += [f"cq{n} q{n} 0 {Q_LOAD}" for n in range(BITS)]
    return "\n".join(lines)


# wispram_core's supplies, one a block, in its port order
BLOCKS = ("array", "replica", "flops", "decoder", "columns", "amplifiers", "timing", "reference")


def instance(blocks=False):
    """The macro on the VDD pin; with blocks, its core with each block's supply drawn from VDD through a meter of its
    own (i(vblock_NAME)), inside a wrapper whose core instance keeps the name xcore."""
    pins = ["clk", "ce", "we", *(f"a{n}" for n in range(4)), *(f"d{n}" for n in range(BITS)),
            *(f"q{n}" for n in range(BITS)), "trim0", "trim1", "trim2", "refen"]
    if not blocks:
        return "xdut " + " ".join(pins + ["vdd", "0"]) + " wispram"
    supplies = [f"vdd_{block}" for block in BLOCKS]
    return "\n".join([
        f".subckt wispram_blocks {' '.join(pins)} {' '.join(supplies)} vss",
        f"xcore {' '.join(pins)} {' '.join(supplies)} vss wispram_core",
        ".ends",
        *(f"vblock_{block} vdd vdd_{block} 0" for block in BLOCKS),
        "xdut " + " ".join(pins + supplies + ["0"]) + " wispram_blocks",
    ])


def headers(rail, supply="vdd"):
    """The standby header units of one gated rail (vddht or vddhd), as many as the macro places, for decks that
    rebuild a part of it."""
    units = [line for line in (ROOT / "spice/wispram.spice").read_text().splitlines()
             if re.match(rf"xhdr\w*\s+REFEN\s+{rail}\s+\w+\s+VSS\s+header\s*$", line, re.IGNORECASE)]
    if not units:
        raise BenchError(f"spice/wispram.spice places no header on {rail}")
    return [f"xhdr_{rail}{index} refen {rail} {supply} 0 header" for index in range(len(units))]


def block_saves():
    return [f"i(vblock_{block})" for block in BLOCKS]


def saves(extra=()):
    names = ["v(clk)", *(f"v(q{n})" for n in range(BITS)), f"v({PREFIX}sae)", f"v({PREFIX}vref)",
             *(f"v({PREFIX}bl{n})" for n in range(BITS)), "i(vdd)", *extra]
    return names


def netlist_files(array):
    """The netlists that a deck of the macro includes: the cells from signoff, then our levels. The bench array
    is the extracted one reduced to word 0 and bit 0, written into the run's folder."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST must be set (run under signoff)")
    if array == "bench":
        netlist = reduced.write(netlist, Path(os.environ.get("SIGNOFF_DIR", ".")) / REDUCED, REAL_CELLS["bench"])
    elif array != "whole":
        raise BenchError(f"no array variant {array}")
    return [Path(netlist), *(ROOT / path for path in LEVELS)]


def deck(title, ops, vdd, temp, trim, array="bench", start=IDLE, extra_saves=(), table="table.txt", extra=(),
         blocks=False):
    """A whole deck: the corner's header and cells from signoff, our levels above them, the stimulus. The transient
    starts from the .ic levels and every other node at 0 V, with no operating point (uic): the state of a circuit
    whose supply is still at 0 V. The operating point of that state failed on the standby header's rail at slow."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BenchError("SIGNOFF_HEADER must be set (run under signoff)")
    names = saves(extra_saves)
    stop = edge_time(len(ops) + 1, start)
    includes = [f'.include "{header}"', *(f'.include "{path}"' for path in netlist_files(array))]
    return "\n".join([
        f"* {title}",
        *includes,
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        instance(blocks),
        stimulus(ops, vdd, trim, start),
        *extra,
        ".save " + " ".join(names),
        f".tran 200p {ps(stop)} uic",
        *control(names, table),
        ".end",
    ]) + "\n"


def control(names, table="table.txt", after=()):
    """The deck's control block: the run with ngspice's accounting, then the saved vectors as one table."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "option acct", "run", "rusage all",
            f"wrdata {table} " + " ".join(names), *after, ".endc"]


def run(text, folder, name, minutes=120):
    """Run one deck in its folder; return the table it wrote. Any ngspice error is fatal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    table = folder / "table.txt"
    table.unlink(missing_ok=True)
    code, log = ngspice(f"{name}.sp", folder, minutes)
    (folder / f"{name}.log").write_text(log)
    problems = log_problems(log)
    if code or problems or not table.exists():
        raise BenchError(f"ngspice failed in {folder}/{name}.log: " + (problems[0] if problems else f"exit {code}"))
    return read_table(table)


# the last line of a log that ngspice() writes: the run's CPU time as the operating system accounted it
CPU_LINE = "bench: ngspice CPU time, user and system (seconds) = "


def ngspice(deck, folder, minutes=120):
    """Run `ngspice -b deck` in a folder; return its exit code and its output with a last line giving its CPU time.
    ngspice's own rusage line, "Total elapsed time", is the wall-clock time since it started, which also counts
    the time a run waited for a shared core, so the CPU time is read from the operating system's accounting of
    that one process. A run still going after the given minutes (None: no bound) is killed and fails."""
    killed = threading.Event()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err)

        def kill():
            killed.set()
            process.kill()

        timer = threading.Timer(minutes * 60, kill) if minutes is not None else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    if killed.is_set():
        (Path(folder) / f"{Path(deck).stem}.log").write_text(log)
        raise BenchError(f"ngspice ran past {minutes} minutes in {folder} and was killed")
    return process.returncode, log + f"{CPU_LINE}{usage.ru_utime + usage.ru_stime:.3f}\n"


def cpu_seconds(log):
    """A run's CPU time from the last line that ngspice() added to its log."""
    found = re.findall("^" + re.escape(CPU_LINE) + r"([0-9.]+)$", log, re.M)
    if not found:
        raise BenchError("the log holds no CPU time of its run")
    return float(found[-1])


def log_problems(log):
    """The lines of an ngspice log that make its run worthless: an error, a stalled or aborted transient, a singular
    matrix, an operating point that failed and fell back to a transient one, which leaves latches metastable, or an
    .ic on a node that the netlist does not have, which ngspice drops with a warning and so starts the wrong state."""
    return [line for line in log.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|singular matrix"
                         r"|Transient op started|IC on non-existent node", line)]


def read_table(path):
    """wrdata's text with one time column and a header of names, as {name: [values]}."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: no header line of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: a value is not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path}: no data")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise BenchError(f"the table has no vector {name}")


def value_at(table, name, time):
    """Linear interpolation of a vector at one time."""
    times, values = table["time"], column(table, name)
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{name} is asked for at {time:.4e} s, outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossing(table, name, level, after, before, rising=True):
    """The first time in (after, before) at which a vector crosses a level in the given direction."""
    times, values = table["time"], column(table, name)
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if times[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def expected_reads(ops, initial=None):
    """For each read: (cycle, address, the stored word), from a model of the array that starts unknown, or
    holding the words of initial (a background set with .ic)."""
    memory, reads = dict(initial or {}), []
    for cycle, op in enumerate(ops):
        if op.kind == "w":
            memory[op.address] = op.data
        elif op.kind == "r":
            if op.address not in memory:
                raise BenchError(f"cycle {cycle} reads word {op.address} before any write")
            reads.append((cycle, op.address, memory[op.address]))
    return reads


def count_errors(table, ops, vdd, real, start=IDLE, initial=None):
    """Wrong Q bits over the real cells, sampled at the rising edge after each read. Returns (errors, checked)."""
    errors = checked = 0
    for cycle, address, word in expected_reads(ops, initial):
        sample = edge_time(cycle + 1, start)
        for bit in range(BITS):
            if (address, bit) not in real:
                continue
            level = value_at(table, f"v(q{bit})", sample)
            checked += 1
            errors += int((level > vdd / 2) != bool(word >> bit & 1))
    return errors, checked


def clock_edge(table, cycle, vdd, start=IDLE):
    """CLK at 50 % rising, within a quarter period of the edge that starts the cycle."""
    edge = crossing(table, "v(clk)", vdd / 2, edge_time(cycle, start) - PERIOD / 4, edge_time(cycle, start) + PERIOD / 4)
    if edge is None:
        raise BenchError(f"CLK has no rising edge near cycle {cycle}")
    return edge


def access_times(table, ops, vdd, start=IDLE, initial=None):
    """CLK at 50 % to the last Q bit settled within 10 % of its final level, for each read whose Q changes."""
    found = []
    for cycle, _, _ in expected_reads(ops, initial):
        edge = clock_edge(table, cycle, vdd, start)
        end = edge_time(cycle + 1, start)
        latest = None
        for bit in range(BITS):
            name = f"v(q{bit})"
            before, final = value_at(table, name, edge), value_at(table, name, end)
            if abs(final - before) < vdd / 2:
                continue
            settled = _settled(table, name, final, 0.1 * vdd, edge, end)
            latest = settled if latest is None else max(latest, settled)
        if latest is not None:
            found.append(latest - edge)
    return found


def _settled(table, name, final, band, after, before):
    """The last time in (after, before) at which the vector is outside final +- band."""
    times, values = table["time"], column(table, name)
    last = after
    for index in range(1, len(times)):
        if times[index] <= after or times[index - 1] >= before:
            continue
        low, high = values[index - 1], values[index]
        for edge in (final - band, final + band):
            if (low - edge) * (high - edge) < 0:
                share = (edge - low) / (high - low)
                last = max(last, times[index - 1] + share * (times[index] - times[index - 1]))
        if abs(high - final) > band and times[index] <= before:
            last = max(last, times[index])
    return last


def read_swings(table, ops, vdd, real, start=IDLE, initial=None):
    """{cycle: [VDD less each real read-0 bit line at SAE's 50 % crossing, in mV]} for each read."""
    found = {}
    for cycle, address, word in expected_reads(ops, initial):
        fire = crossing(table, f"v({PREFIX}sae)", vdd / 2, edge_time(cycle, start), edge_time(cycle + 1, start))
        if fire is None:
            raise BenchError(f"SAE never rose in the read of cycle {cycle}")
        found[cycle] = [1000 * (vdd - value_at(table, f"v({PREFIX}bl{bit})", fire))
                        for bit in range(BITS) if (address, bit) in real and not word >> bit & 1]
    return found


def swings(table, ops, vdd, real, start=IDLE, initial=None):
    """Every real read-0 swing of the run, in mV."""
    return [value for values in read_swings(table, ops, vdd, real, start, initial).values() for value in values]


def read_lows(table, ops, vdd, real, start=IDLE, initial=None):
    """The lowest level, in mV, that any real read-0 bit line reaches in each read, from its rising edge to the next.
    It shows how long the word line stays open after SAE: the cell goes on discharging its line until it closes."""
    found = []
    for cycle, address, word in expected_reads(ops, initial):
        begin, end = edge_time(cycle, start), edge_time(cycle + 1, start)
        levels = []
        for bit in range(BITS):
            if (address, bit) not in real or word >> bit & 1:
                continue
            times, values = table["time"], column(table, f"v({PREFIX}bl{bit})")
            inside = [value for time, value in zip(times, values) if begin <= time <= end]
            if not inside:
                raise BenchError(f"no time point of bl{bit} lies in the read of cycle {cycle}")
            levels.append(min(inside))
        if levels:
            found.append(1000 * min(levels))
    return found


def energy_pj(table, cycles, vdd, start=IDLE, source="vdd", meter=False):
    """Energy drawn from a source (the VDD pin unless named) over the given cycles, per cycle, in pJ. A meter is a
    0 V source in series with a block's supply, whose current flows the other way round."""
    if not cycles:
        raise BenchError("no cycles to take energy over")
    name = f"i({source})"
    times = table["time"]
    column(table, name)
    total = 0.0
    for cycle in cycles:
        begin, end = edge_time(cycle, start), edge_time(cycle + 1, start)
        if begin < times[0] or end > times[-1]:
            raise BenchError(f"cycle {cycle} lies outside the run")
        for index in range(1, len(times)):
            left, right = max(times[index - 1], begin), min(times[index], end)
            if right > left:
                middle = (left + right) / 2
                total += -value_at(table, name, middle) * (right - left)
    return (-1 if meter else 1) * 1e12 * vdd * total / len(cycles)


def word_line_close(table, ops, vdd, start=IDLE, initial=None):
    """For each read, SAE at 50 % rising to the read word's WL at 50 % falling, in ps."""
    found = []
    for cycle, address, _ in expected_reads(ops, initial):
        begin, end = edge_time(cycle, start), edge_time(cycle + 1, start)
        fire = crossing(table, f"v({PREFIX}sae)", vdd / 2, begin, end)
        if fire is None:
            raise BenchError(f"SAE never rose in the read of cycle {cycle}")
        close = crossing(table, f"v({PREFIX}wl{address})", vdd / 2, fire, end, rising=False)
        if close is None:
            raise BenchError(f"WL{address} never fell after SAE in the read of cycle {cycle}")
        found.append(1e12 * (close - fire))
    return found


def stage_times(table, ops, vdd, start=IDLE, initial=None):
    """For each read, CLK at 50 % to PREB rising (precharge released), to the read word's WL rising, and to SAE
    rising, each at 50 %, in s: {stage: [times]}."""
    found = {"release": [], "word_line": [], "sae": []}
    for cycle, address, _ in expected_reads(ops, initial):
        edge, end = clock_edge(table, cycle, vdd, start), edge_time(cycle + 1, start)
        for stage, name in (("release", f"v({PREFIX}preb)"), ("word_line", f"v({PREFIX}wl{address})"),
                            ("sae", f"v({PREFIX}sae)")):
            when = crossing(table, name, vdd / 2, edge, end)
            if when is None:
                raise BenchError(f"{name} never rose in the read of cycle {cycle}")
            found[stage].append(when - edge)
    return found


def word_line_saves():
    return [f"v({PREFIX}wl{word})" for word in range(WORDS)]


# the macro instance of every deck, the subcircuits on the way down to the cells, and a cell's storage nodes
TOP = ("xdut", "wispram")
ARRAY = "array"
CELL = "bitcell"
STORAGE = ("q", "qb")



def _statements(path, seen):
    """A SPICE file's statements with continuation lines joined and comments dropped, .include followed."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    statements = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"{path}: a continuation line opens the file")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line.strip())
    found = []
    for statement in statements:
        words = statement.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{path}: an .include without a file")
            found += _statements(path.parent / words[1].strip("\"'"), seen)
        else:
            found.append(statement)
    return found


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, subcircuit)])} of every .subckt in the files, in lower case. Each X line's
    last word that is not a parameter names its subcircuit or model."""
    found, current, seen = {}, None, set()
    for path in paths:
        for statement in _statements(path, seen):
            words = [word for word in statement.lower().split() if "=" not in word]
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise BenchError(f"{path}: a .subckt line inside a subcircuit or without a name: {statement}")
                if words[1] in found:
                    raise BenchError(f"{path}: subcircuit {words[1]} is defined twice")
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                if len(words) < 3:
                    raise BenchError(f"{path}: instance {words[0]} in {current} has no nodes")
                found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def _paths_to(netlist, parent, target):
    """Every instance path from a subcircuit down to the instances of another."""
    paths = []
    for instance, _, child in netlist[parent][1]:
        if child == target:
            paths.append([instance])
        elif child in netlist:
            paths += [[instance, *below] for below in _paths_to(netlist, child, target)]
    return paths


def _hierarchical_cells(netlist):
    """{(word, bit): (q, qb)} of a schematic array of bitcell instances, placed by their word and bit lines."""
    ports, devices = netlist[CELL]
    inner = {node for _, nodes, _ in devices for node in nodes}
    missing = [node for node in STORAGE if node not in inner or node in ports]
    if missing:
        raise BenchError(f"subcircuit {CELL} has no inner node {', '.join(missing)}")
    if "bl" not in ports or "wl" not in ports:
        raise BenchError(f"subcircuit {CELL} has no port bl or wl")
    cells = {}
    for instance, nodes, child in netlist[ARRAY][1]:
        if child != CELL:
            continue
        if len(nodes) != len(ports):
            raise BenchError(f"{instance} in {ARRAY} has {len(nodes)} nodes for the {len(ports)} ports of {CELL}")
        bit = re.fullmatch(r"bl(\d+)", nodes[ports.index("bl")])
        word = re.fullmatch(r"wl(\d+)", nodes[ports.index("wl")])
        if not bit or not word:
            raise BenchError(f"{instance} in {ARRAY} is not on a numbered bit line and word line")
        place = (int(word[1]), int(bit[1]))
        if place in cells:
            raise BenchError(f"{instance} and {cells[place][0]} are both at word {place[0]}, bit {place[1]}")
        cells[place] = tuple(f"{instance}.{node}" for node in STORAGE)
    return cells


def flat_cells(netlist):
    """{(word, bit): (q, qb)} of an extracted array, from its access devices: gate on WL<word> or WL2_<word>, one
    end on BL<bit>, the other end the storage node. Devices on a word line with no end on a bit line are loads."""
    ports, members = netlist[ARRAY]
    sides = {}
    for instance, nodes, _ in members:
        if len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        line = re.fullmatch(r"wl(\d+)|wl2_(\d+)", gate)
        ends = [node for node in (drain, source) if re.fullmatch(r"bl\d+", node)]
        if not line or len(ends) != 1:
            continue
        node = source if ends[0] == drain else drain
        if node in ports:
            raise BenchError(f"access device {instance} in {ARRAY} stores on port {node}")
        place = (int(line[1] or line[2]), int(ends[0][2:]))
        side = 0 if line[1] else 1
        if (place, side) in sides:
            raise BenchError(f"two access devices at word {place[0]}, bit {place[1]}: {sides[place, side]} and {node}")
        sides[place, side] = node
    cells = {}
    for (place, side), node in sides.items():
        if (place, 1 - side) not in sides:
            raise BenchError(f"the cell at word {place[0]}, bit {place[1]} has one access device")
        cells[place] = (sides[place, 0], sides[place, 1])
    return cells


def array_cells(paths, wanted):
    """{(word, bit): (q, qb)}, the storage nodes' full names of every cell in the macro, from the netlist files that a
    deck includes: a schematic array of bitcells or a flat extracted one. Cells are placed by the word and bit
    lines that they connect, so names are free. The array must hold exactly one cell at each wanted place and no
    other."""
    netlist = subcircuits(paths)
    for name in (TOP[1], ARRAY):
        if name not in netlist:
            raise BenchError(f"no subcircuit {name} in {', '.join(str(path) for path in paths)}")
    routes = _paths_to(netlist, TOP[1], ARRAY)
    if len(routes) != 1:
        raise BenchError(f"{TOP[1]} holds {len(routes)} instances of {ARRAY}, not one")
    prefix = ".".join([TOP[0], *routes[0]])
    flat = not any(child == CELL for _, _, child in netlist[ARRAY][1])
    if not flat and CELL not in netlist:
        raise BenchError(f"no subcircuit {CELL} in {', '.join(str(path) for path in paths)}")
    found = flat_cells(netlist) if flat else _hierarchical_cells(netlist)
    if set(found) != set(wanted):
        absent, extra = sorted(wanted - set(found)), sorted(set(found) - wanted)
        raise BenchError(f"the array lacks cells at (word, bit) {absent[:4]} and has extra ones at {extra[:4]}"
                         if extra else f"the array lacks {len(absent)} cells, the first at (word, bit) {absent[0]}")
    return {place: tuple(f"{prefix}.{node}" for node in nodes) for place, nodes in found.items()}


def preset(cells, levels, vdd):
    """.ic lines that set every cell to its level."""
    if set(levels) != set(cells):
        raise BenchError("the background does not cover exactly the array's cells")
    high, low = f"{vdd:g}", "0"
    return [f".ic v({cells[place][0]})={high if levels[place] else low} "
            f"v({cells[place][1]})={low if levels[place] else high}" for place in sorted(cells)]


def cell_saves(cells):
    return [f"v({node})" for place in sorted(cells) for node in cells[place]]


def stored(table, cells, vdd, when):
    """{(word, bit): level} that every cell holds at a time: 1 with Q over QB by more than half the supply, 0 with QB
    over Q, None for a cell caught between."""
    found = {}
    for place, nodes in cells.items():
        q, qb = (value_at(table, f"v({node})", when) for node in nodes)
        found[place] = 1 if q - qb > vdd / 2 else 0 if qb - q > vdd / 2 else None
    return found


def wrong_cells(table, cells, levels, vdd, when):
    """The cells that do not hold their level at a time, in order."""
    held = stored(table, cells, vdd, when)
    return sorted(place for place in cells if held[place] != levels[place])


def smallest_passing(passes, codes=range(8)):
    """The smallest code that passes, assuming that passing is monotonic in the code. passes(code) runs one test.
    Code 0 is tried first, since it passes on most dies and then settles the search in one run; otherwise the
    rest is bisected. Returns the code, or None when even the largest fails."""
    if passes(codes[0]):
        return codes[0]
    low, high = codes[0] + 1, codes[-1] + 1
    while low < high:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle + 1
    return low if low <= codes[-1] else None


def procedure_code(cold, hot, largest=7):
    """The larger of the two smallest passing codes plus one of guard, saturating, and the no-guard flag."""
    if cold is None or hot is None:
        raise BenchError("the trim procedure found no passing code at " + " and ".join(
            name for name, code in (("-40 C", cold), ("105 C", hot)) if code is None))
    base = max(cold, hot)
    return min(base + 1, largest), int(base >= largest)


def report(figures):
    """Print figures as signoff reads them: name = number."""
    for name, value in figures.items():
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise BenchError(f"the figure {name} has no value")
        print(f"{name} = {value:.6g}")


TRIM_VDD = 1.08
TRIM_TEMPS = (-40, 105)


def trim_ops(address=0):
    """The procedure's test: a checkerboard and its inverse, written and read back on one word."""
    word = checkerboard(address)
    return [Op("w", address, word), Op("r", address), Op("w", address, word ^ 0xFFFF), Op("r", address)]


def trim_procedure(folder, array="bench", start=IDLE, log=print):
    """Smallest code passing at 1.08 V, cold and hot, at the corner's process; then one code of guard.
    Returns (code, no_guard, {temperature: smallest passing code}, {temperature: VREF error at the first SAE, mV})."""
    ops, real = trim_ops(), REAL_CELLS[array] & {(0, bit) for bit in range(BITS)}
    smallest, vref_error = {}, {}
    for temp in TRIM_TEMPS:
        def passes(code):
            table = run(deck(f"trim test, code {code}, {temp} C", ops, TRIM_VDD, temp, code, array, start),
                        Path(folder) / f"trim_{temp}C_code{code}", "trim")
            errors, _ = count_errors(table, ops, TRIM_VDD, real, start)
            if temp not in vref_error:
                vref_error[temp] = vref_error_mv(table, ops, TRIM_VDD, start)
            log(f"# trim {temp} C code {code}: {errors} errors")
            return errors == 0
        smallest[temp] = smallest_passing(passes)
    code, no_guard = procedure_code(smallest[TRIM_TEMPS[0]], smallest[TRIM_TEMPS[1]])
    return code, no_guard, smallest, vref_error


def vref_error_mv(table, ops, vdd, start=IDLE):
    """VREF at the first SAE against VREF at the SAE of the last read, the same point of a later access."""
    reads = [cycle for cycle, op in enumerate(ops) if op.kind == "r"]
    if len(reads) < 2:
        raise BenchError("VREF's error needs two reads")
    levels = []
    for cycle in (reads[0], reads[-1]):
        fire = crossing(table, f"v({PREFIX}sae)", vdd / 2, edge_time(cycle, start), edge_time(cycle + 1, start))
        if fire is None:
            raise BenchError(f"SAE never rose in the read of cycle {cycle}")
        levels.append(value_at(table, f"v({PREFIX}vref)", fire))
    return 1000 * abs(levels[0] - levels[1])


def release_saves():
    """The amplifiers' two outputs and PREB, for release_ps."""
    return ([f"v({PREFIX}so{bit})" for bit in range(BITS)] + [f"v({PREFIX}xsa{bit}.sob)" for bit in range(BITS)]
            + [f"v({PREFIX}preb)"])


def release_ps(table, cycle, vdd, start=IDLE):
    """Time from the last amplifier's output crossing VDD/2 to PREB falling, in the read of one cycle, in ps.
    Each amplifier rests with both outputs high, and one of them falls when it resolves."""
    begin, end = edge_time(cycle, start), edge_time(cycle + 1, start)
    latest = None
    for bit in range(BITS):
        times = [crossing(table, name, vdd / 2, begin, end, rising=False)
                 for name in (f"v({PREFIX}so{bit})", f"v({PREFIX}xsa{bit}.sob)")]
        times = [time for time in times if time is not None]
        if not times:
            raise BenchError(f"amplifier {bit} never resolved in the read of cycle {cycle}")
        latest = min(times) if latest is None else max(latest, min(times))
    precharge = crossing(table, f"v({PREFIX}preb)", vdd / 2, latest, end, rising=False)
    if precharge is None:
        raise BenchError(f"PREB never fell after the amplifiers resolved in cycle {cycle}")
    return 1e12 * (precharge - latest)
