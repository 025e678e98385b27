#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.md from a recorded sign-off run."""

import dataclasses
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from run_figures import RunError, Values, bench_log, printed  # noqa: E402

# markers stand on lines of their own, so that the documents can quote them
BLOCK = re.compile(r"^<!-- results: (?P<name>[\w-]+) -->\n.*?^<!-- end results -->$", re.S | re.M)
OPENING = re.compile(r"^<!-- results: ([\w-]+) -->$", re.M)
CLOSING = re.compile(r"^<!-- end results -->$", re.M)


# configuration and pending list

@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    corners: tuple
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)

    def bounds(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f"at least {self.min:g}"
        if self.max is not None:
            return f"at most {self.max:g}"
        raise RunError(f"row {self.name} has no limit")


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def entries(data, root):
    """The corners and rows of a configuration and of the files that it includes."""
    corners, specs = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = entries(read_toml(root / name), root)
        corners += more_corners
        specs += more_specs
    return corners, specs


class Config:
    def __init__(self, path, root=ROOT):
        data = read_toml(path)
        self.name = data.get("name", Path(path).stem)
        corners, specs = entries(data, root)
        self.corners = [corner["name"] for corner in corners]
        self.specs = {}
        for entry in specs:
            keys = {field.name for field in dataclasses.fields(Spec)} - {"corners"}
            spec = Spec(corners=tuple(entry.get("corners", self.corners)),
                        **{key: value for key, value in entry.items() if key in keys})
            self.specs[spec.name] = spec

    def spec(self, name):
        if name not in self.specs:
            raise RunError(f"the configuration {self.name} has no row {name}")
        return self.specs[name]

    def stretches(self, spec):
        return [other for other in self.specs.values()
                if other.stretch and other.figure == spec.figure and other.corners == spec.corners]


def read_pending(path):
    """{key: reason} of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, *reason = line.split(None, 1)
            found[key] = " ".join(reason).strip()
    return found


# one recorded run

class Run:
    def __init__(self, folder, config, pending):
        self.folder, self.config, self.pending = Path(folder), config, pending
        self.values = Values(self.folder / "spec" / "values.csv")
        self.logs = {}
        self.checked = set()

    def printed(self, bench, corner, name):
        if (bench, corner) not in self.logs:
            self.logs[bench, corner] = printed(bench_log(self.folder, bench, corner))
        return self.logs[bench, corner][name]

    def spec(self, name):
        spec = self.config.spec(name)
        if name not in self.checked:
            held = self.values.corners(name)
            if set(held) != set(spec.corners):
                raise RunError(f"{self.values.path} holds row {name} at {', '.join(held)}, "
                               f"and the configuration judges it at {', '.join(spec.corners)}")
            if self.values.units[name] != spec.unit:
                raise RunError(f"{self.values.path} gives row {name} in {self.values.units[name]!r}, "
                               f"and the configuration in {spec.unit!r}")
            self.checked.add(name)
        return spec

    def numbers(self, name, corner):
        spec, numbers = self.spec(name), self.values.at(name, corner)
        if spec.statistic == "3sigma":
            if len(numbers) != 2 or numbers[0] > numbers[1]:
                raise RunError(f"{self.values.path}: row {name} at {corner} should hold mean - 3 sigma, then mean + 3 sigma, "
                               f"and holds {', '.join(f'{number:g}' for number in numbers)}")
        elif len(numbers) < max(spec.samples, 1):
            raise RunError(f"{self.values.path} holds {len(numbers)} values of row {name} at {corner} for {spec.samples} samples")
        return numbers

    def figure(self, name, corner):
        """The value that signoff judges: the worst at the corner, or the end of a 3-sigma spread nearer the limit."""
        spec = self.spec(name)
        return min(self.numbers(name, corner), key=spec.margin)

    def met(self, name):
        spec = self.spec(name)
        return all(spec.margin(self.figure(name, corner)) >= 0 for corner in spec.corners)

    def reason(self, name):
        key = f"{self.config.name}:spec:{name}"
        return next((reason for pattern, reason in self.pending.items() if fnmatch.fnmatchcase(key, pattern)), "")

    def status(self, names):
        missed = [name for name in names if not self.met(name)]
        words = ["met" if not missed else "missed, pending" if all(map(self.reason, missed)) else "missed"]
        for name in names:
            words += [f"stretch {'met' if self.met(stretch.name) else 'missed'}"
                      for stretch in self.config.stretches(self.spec(name))]
        return ", ".join(words)

    def limit(self, name):
        spec = self.spec(name)
        stretches = [stretch.bounds().split()[-1] for stretch in self.config.stretches(spec)]
        return spec.bounds() + "".join(f" (stretch {bar})" for bar in stretches)

    def code(self):
        """The trim procedure's code in the checkerboard at every corner, as the tables name it."""
        codes = {self.printed("checkerboard", corner, "code") for corner in self.config.corners}
        return f"code {number(codes.pop(), 0)}" if len(codes) == 1 else "the procedure's code"


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


# what a table line shows

@dataclasses.dataclass
class Line:
    label: str
    rows: tuple = ()
    digits: object = 0     # decimal places, or a tuple of them with one for each row
    fill: bool = False     # unjudged corners take the figure that the row's bench printed there
    printed: str = ""      # bench.name of a figure that no row judges
    static: str = ""
    unit: str = ""
    scale: float = 1
    source: str = ""
    core: bool = False
    after: object = None

    def places(self, name=None):
        if isinstance(self.digits, tuple):
            return self.digits[self.rows.index(name) if name else 0]
        return self.digits


class Table:
    """The cells of one generated table, and what its notes must say."""

    def __init__(self, run, core, label):
        self.run, self.core, self.label = run, core, label
        self.bracketed = False
        self.pending = []

    def run_of(self, line):
        return self.core if line.core else self.run

    def text(self, line):
        run = self.run_of(line)
        fields = {"code": self.run.code()} if "{code}" in line.label else {}
        if "{samples}" in line.label:
            fields["samples"] = run.spec(line.rows[0]).samples
        return line.label.format(**fields)

    def cell(self, line, corner):
        run = self.run_of(line)
        if line.static:
            return line.static
        if line.rows and corner in run.spec(line.rows[0]).corners:
            return ", ".join(self.judged(run, line, name, corner) for name in line.rows)
        figure = run.spec(line.rows[0]).figure if line.fill else line.printed
        if not figure or corner not in run.config.corners:
            return "-"
        bench, _, name = figure.rpartition(".")
        self.bracketed = True
        return f"({number(run.printed(bench, corner, name) * line.scale, line.places())})"

    def judged(self, run, line, name, corner):
        spec = run.spec(name)
        text = number(run.figure(name, corner) * line.scale, line.places(name))
        if spec.samples and spec.statistic == "worst":
            numbers = run.numbers(name, corner)
            text += " in each" if len(set(numbers)) == 1 else f", worst of {len(numbers)}"
        return text + (line.after(run) if line.after else "")

    def status(self, line):
        run = self.run_of(line)
        for name in line.rows:
            if not run.met(name) and run.reason(name) and (run, name) not in self.pending:
                self.pending.append((run, name))
        return run.status(line.rows)

    def limit(self, line, each=False):
        """The rows' limit, once where they share it, or as one range where one row sets the floor and one the ceiling."""
        run = self.run_of(line)
        limits = [run.limit(name) for name in line.rows]
        if each:
            return ", ".join(limits)
        limits = list(dict.fromkeys(limits))
        specs = [run.spec(name) for name in line.rows]
        lows = [spec.min for spec in specs if spec.min is not None]
        highs = [spec.max for spec in specs if spec.max is not None]
        if len(limits) > 1 and len(specs) == 2 and len(lows) == 1 and len(highs) == 1 and not any(map(run.config.stretches, specs)):
            return f"{lows[0]:g} to {highs[0]:g}"
        return ", ".join(limits)

    def unit(self, line):
        if line.unit or not line.rows:
            return line.unit
        return self.run_of(line).spec(line.rows[0]).unit

    def notes(self):
        words = [f"Generated by doc/results_tables.py from {self.label}."]
        if self.bracketed:
            words.append("Figures in brackets are printed by the bench at corners where no row judges that figure.")
        lines = [" ".join(words)]
        for run, name in self.pending:
            reason = run.reason(name).rstrip(".")
            lines.append(f"Row {name} is pending in signoff/pending: {reason}.")
        return lines


def markdown(header, body):
    def line(cells):
        return "|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|"
    return [line(header), "|" + "---|" * len(header)] + [line(cells) for cells in body]


def block(table, lines):
    """A table with its generated notes, as the text between the markers."""
    notes = table.notes()
    return "\n" + notes[0] + "\n\n" + "\n".join(lines) + "\n\n" + "".join(note + "\n\n" for note in notes[1:])


def rows_table(table, lines, corners, netlist=True):
    """Row, limit, one column a corner, netlist and status, as the README's results tables."""
    body = []
    for line in lines:
        cells = [table.text(line), table.limit(line), *(table.cell(line, corner) for corner in corners)]
        body.append(cells + [line.source] * netlist + [table.status(line)])
    header = ["Row", "Limit", *corners] + ["Netlist"] * netlist + ["Status"]
    return block(table, markdown(header, body))


def parameters_table(table, lines, corners):
    """Parameter, one column a corner, unit and source, as the datasheet's characteristics."""
    body = [[table.text(line), *(table.cell(line, corner) for corner in corners), table.unit(line), line.source]
            for line in lines]
    return block(table, markdown(["Parameter", *corners, "Unit", "Source"], body))


def single_corner(run, line):
    corners = run.spec(line.rows[0]).corners
    if len(corners) != 1:
        raise RunError(f"row {line.rows[0]} is judged at {len(corners)} corners, and its table has one column")
    return corners[0]


def standby_table(table, lines, heading):
    corner, unit = single_corner(table.run, lines[0]), table.unit(lines[0])
    body = []
    for line in lines:
        if (single_corner(table.run, line), table.unit(line)) != (corner, unit):
            raise RunError(f"row {line.rows[0]} is not in {unit} at {corner}, as the rest of its table")
        body.append([line.label, table.cell(line, corner), line.source])
    return block(table, markdown([f"{heading} at {corner}", f"Current, {unit}", "Source"], body))


def specification_table(table, lines):
    """One figure a line against the specification: the worst, a range, or each row's figure in turn."""
    body = []
    for kind, line in lines:
        run, unit = table.run_of(line), table.unit(line)
        if kind != "each" and not line.unit and len({run.spec(name).unit for name in line.rows}) > 1:
            raise RunError(f"the rows of '{line.label}' have different units, and the line gives one figure")
        pairs = [(name, run.figure(name, corner)) for name in line.rows for corner in run.spec(name).corners]
        with_unit = (lambda text: f"{text} {unit}") if unit else (lambda text: text)
        if kind == "worst":
            name, value = min(pairs, key=lambda pair: run.spec(pair[0]).margin(pair[1]))
            figure = with_unit(number(value, line.places(name)))
        elif kind == "range":
            low, high = min(pairs, key=lambda pair: pair[1]), max(pairs, key=lambda pair: pair[1])
            figure = with_unit(f"{number(low[1], line.places(low[0]))} to {number(high[1], line.places(high[0]))}")
        else:
            figure = ", ".join(" ".join(filter(None, [number(value, line.places(name)), run.spec(name).unit]))
                               for name, value in pairs)
        limit = table.limit(line, each=kind == "each")
        if unit and kind != "each":
            bounds, stretch, rest = limit.partition(" (")
            limit = f"{bounds} {unit}{stretch}{rest}"
        body.append([table.text(line), limit, figure, f"{table.status(line)}, {line.source}"])
    return block(table, markdown(["Row", "Limit", "Figure", "Status"], body))


# the tables

def march_cycles(run):
    cycles, parts = (run.printed("march", "typ", name) for name in ("cycles", "parts_done"))
    return f" ({number(cycles, 0)} cycles in {number(parts, 0)} parts)"


MACRO = [
    Line("march_typ: March C- fails, whole array", ("march_typ",), after=march_cycles, source="extracted"),
    Line("function_typ: checkerboard errors", ("function_typ",), source="extracted"),
    Line("function: checkerboard errors (over 31 real cells)", ("function",), source="extracted"),
    Line("access: CLK to valid Q, ns", ("access",), 3, fill=True, source="extracted"),
    Line("swing_low: smallest read-0 swing, mV", ("swing_low",), 1, source="extracted"),
    Line("swing_high: largest read-0 swing, mV", ("swing_high",), 1, source="extracted"),
    Line("energy per access, pJ", ("energy",), 3, fill=True, source="extracted"),
    Line("function_mismatch: errors, {samples} samples", ("function_mismatch",), source="extracted"),
    Line("write_margin: mean - 3 sigma of {samples} samples, mV", ("write_margin",), 1, source="schematic"),
    Line("retention: standby current, uA", ("retention",), 3, source="extracted"),
    Line("model_agreement: model access against the transistors, %", ("model_agreement",), 3,
         source="model against extracted"),
    Line("bist_bench: failed checks of the self-test bench", ("bist_bench",), source="logic, Icarus"),
    Line("bist_reset: controller outputs unknown after reset", ("bist_reset",), source="logic, Icarus"),
    Line("flow_violations: routing, DRC and timing violations", ("flow_violations",), source="logic, OpenROAD"),
    Line("flow_setup_slack: worst of slow and fast, 5 % derate, ns", ("flow_setup_slack",), 3, source="logic, OpenROAD"),
    Line("flow_hold_slack: worst of slow and fast, 5 % derate, ns", ("flow_hold_slack",), 3, source="logic, OpenROAD"),
]

CORE = [
    Line("array_read: BL0 falls 150 mV after WL0, ps", ("array_read",), 1, source="extracted", core=True),
    Line("replica_fall: RBL falls to half supply after RWL, code 0, ps", ("replica_fall",), 1, source="extracted", core=True),
    Line("column_restore: BL0 from 0 V to 95 % of VDD after PREB falls, ps", ("column_restore",), 1, source="extracted",
         core=True),
    Line("column_pulldown: BL0 from VDD to 10 % after W0EN rises, ps", ("column_pulldown",), 1, source="extracted",
         core=True),
    Line("senseamp_trip: trip point against VREF, mV", ("senseamp_trip",), 2, source="extracted", core=True),
    Line("senseamp_offset: trip point, mean -/+ 3 sigma of {samples} samples, mV", ("senseamp_offset",), 1,
         source="extracted", core=True),
    Line("wlrow_rise: WL0 to 90 % after WLEN, ps", ("wlrow_rise",), 1, source="extracted", core=True),
    Line("wlrow_fall: WL0 to 10 % after WLEN falls, ps", ("wlrow_fall",), 1, source="extracted", core=True),
    Line("bank_read: wrong reads of word 0 through the drawn bank", ("bank_read",), source="extracted", core=True),
]

REVIEW = [
    Line("march_parts, parts run to their end", ("march_parts",)),
    Line("march_held_start, cells holding the background", ("march_held_start",)),
    Line("retention_held_start, cells holding their level", ("retention_held_start",)),
    Line("dr1_release, ps", ("dr1_release",)),
    Line("dr1_release_code0, ps", ("dr1_release_code0",)),
    Line("dr2_trip, mV", ("dr2_trip",), 2),
    Line("dr2_read1", ("dr2_read1",)),
    Line("dr3_vref_error, mV", ("dr3_vref_error",), 3),
    Line("dr3_settle_ramp, ns", ("dr3_settle_ramp",), 1),
    Line("dr3_settle_refen, ns", ("dr3_settle_refen",), 1),
    Line("dr3_same_code, codes", ("dr3_same_code",)),
    Line("dr4_code0, mV", ("dr4_code0",), 1),
    Line("dr4_step, mV", ("dr4_step",), 1),
    Line("dr4_monotonic, smallest step, mV", ("dr4_monotonic",), 1),
    Line("dr4_swing_at_code, mV", ("dr4_swing_at_code",), 1),
    Line("dr5_setup, ns", ("dr5_setup",), 3),
    Line("dr5_hold, ns", ("dr5_hold",), 3),
    Line("dr6_idle, dr6_errors, dr6_states_set", ("dr6_idle", "dr6_errors", "dr6_states_set")),
    Line("energy_corners, energy per access at every corner, pJ", ("energy_corners",), 3),
    Line("retention_array, uA", ("retention_array",), 3),
    Line("retention_replica, uA", ("retention_replica",), 3),
    Line("retention_periphery, uA", ("retention_periphery",), 3),
    Line("retention_reference, uA", ("retention_reference",), 3),
    Line("retention_settled, periphery current change across its window, nA", ("retention_settled",), 1),
    Line("retention_gated_low, highest gated output in standby, mV", ("retention_gated_low",), 3),
    Line("retention_wake_read, bits read 100 ns after REFEN rises", ("retention_wake_read",)),
]

TIMING = [
    Line("tACC, CLK to valid Q, after trim ({code})", ("access",), 3, fill=True, source="extracted"),
    Line("tACC, short read at code 0 (model bench)", printed="model.access0_ns", digits=3, unit="ns", source="extracted"),
    Line("tACC, timed model at code 0", printed="model.model0_ns", digits=3, unit="ns", source="model"),
    Line("model against transistors, largest over codes 0, 3 and 7", ("model_agreement",), 2, source="model"),
    Line("CLK to precharge released (PREB at half supply), largest over the reads", printed="checkerboard.stage_release_ns",
         digits=3, unit="ns", source="extracted"),
    Line("CLK to the read word line at half supply", printed="checkerboard.stage_word_line_ns", digits=3, unit="ns",
         source="extracted"),
    Line("CLK to SAE at half supply", printed="checkerboard.stage_sae_ns", digits=3, unit="ns", source="extracted"),
    Line("tCYC, cycle", static="10", unit="ns"),
    Line("tSU, setup of CE, WE, A, D", ("dr5_setup",), 3, source="extracted"),
    Line("tH, hold of CE, WE, A, D", ("dr5_hold",), 3, source="extracted"),
    Line("replica bit line to half supply after RWL, code 0, replica column alone", ("replica_fall",), 3, scale=1e-3,
         unit="ns", source="extracted", core=True),
]

SWING = [
    Line("smallest read-0 swing at SAE, {code}", ("swing_low",), 1, source="extracted"),
    Line("largest read-0 swing at SAE, {code}", ("swing_high",), 1, source="extracted"),
    Line("swing at code 0", ("dr4_code0",), 1, fill=True, source="extracted"),
    Line("amplifier trip against VREF", ("dr2_trip",), 2, source="extracted bit line"),
    Line("precharge release after the slowest amplifier latches", ("dr1_release",), source="extracted"),
    Line("write margin, mean minus 3 sigma of {samples} samples", ("write_margin",), 1, source="schematic"),
]

POWER = [
    Line("energy per access, alternating checkerboard reads and writes of one word", ("energy",), 3, fill=True,
         source="extracted"),
    Line("standby current, CLK stopped, REFEN low", ("retention",), 3, source="extracted"),
]

STANDBY = [
    Line("array, 256 cells", ("retention_array",), 3, source="extracted"),
    Line("replica column", ("retention_replica",), 3, source="extracted"),
    Line("periphery (flops, timing, decoder, drivers, amplifiers)", ("retention_periphery",), 3, source="schematic"),
    Line("reference, REFEN low", ("retention_reference",), 3, source="schematic"),
    Line("total", ("retention",), 3),
]

SPECIFICATION = [
    ("worst", Line("checkerboard at typical and every corner, March C- at typical",
                   ("function_typ", "function", "march_typ"), unit="errors", source="extracted")),
    ("worst", Line("read access at slow after trim", ("access",), 2, source="extracted")),
    ("range", Line("read-0 swing at SAE, every corner", ("swing_low", "swing_high"), 1, source="extracted")),
    ("worst", Line("write margin at slow, mean - 3 sigma of {samples}", ("write_margin",), 1, source="schematic")),
    ("worst", Line("energy per access at typical", ("energy",), 2, source="extracted")),
    ("worst", Line("retention at fast", ("retention",), 2, source="extracted")),
    ("range", Line("model access against the transistors, every corner", ("model_agreement",), 2,
                   source="model against extracted")),
    ("each", Line("self-test bench, reset test, flow violations and slack",
                  ("bist_bench", "bist_reset", "flow_violations", "flow_setup_slack", "flow_hold_slack"), (0, 0, 0, 3, 3),
                  source="logic")),
]


# The plan's energy budget at typical, pJ for a read and a write, against the blocks whose supplies make up each line
ENERGY = [
    ("bit lines: precharge and write stacks", ("columns",), (0.15, 0.70)),
    ("array cells' own supply", ("array",), None),
    ("decoder and word lines", ("decoder",), (0.10, 0.15)),
    ("flops and clock", ("flops",), (0.35, 0.35)),
    ("timing, replica, SAE and PREB drivers", ("timing", "replica"), (0.35, 0.35)),
    ("sense amplifiers, output latches and Q loads", ("amplifiers",), (0.40, 0.0)),
    ("reference", ("reference",), (0.24, 0.24)),
]
BLOCKS = ("array", "replica", "flops", "decoder", "columns", "amplifiers", "timing", "reference")


def energy_table(run, label):
    """Energy by block for a read and a write at every corner, from the checkerboard's logs, against the plan."""
    corners = run.config.corners

    def pair(blocks, corner):
        read, write = (sum(run.printed("checkerboard", corner, f"energy_{block}_{kind}_pj") for block in blocks)
                       for kind in ("read", "write"))
        return f"{number(read, 3)} / {number(write, 3)}"

    body = [[text, f"{plan[0]:.2f} / {plan[1]:.2f}" if plan else "-", *(pair(blocks, corner) for corner in corners)]
            for text, blocks, plan in ENERGY]
    body.append(["total", "1.60 / 1.80", *(pair(BLOCKS, corner) for corner in corners)])
    body.append(["mean of a read and a write (row energy_corners)", "1.70",
                 *(number(run.printed("checkerboard", corner, "energy_pj"), 3) for corner in corners)])
    notes = (f"Generated by doc/results_tables.py from {label}. Each cell is a read / a write in pJ, from the "
             "checkerboard's alternating writes and reads of word 0, each block drawn from its own supply inside "
             "wispram_core. The plan's lines are at typical.")
    return "\n" + notes + "\n\n" + "\n".join(markdown(["Block", "Plan, typ", *corners], body)) + "\n\n"


# the drawn cells, as the core's sign-off measures them
AREA = [
    ("bank: array, 16 column slices, 16 amplifiers in two rows and 16 word-line rows", "bank"),
    ("array, 16 x 16 cells", "array"),
    ("replica column, 16 tied cells and shield", "replica"),
    ("column slice, one a bit line (2.95 x 5.28 um)", "column"),
    ("sense amplifier, two columns wide (5.90 x 16.90 um)", "senseamp"),
    ("word-line row, one a row (28.3 x 2.42 um)", "wlrow"),
    ("bitcell alone (7.14 um2 at the array pitch)", "bitcell"),
]


def area_table(core, label):
    """Area of each drawn cell from the core run's report, which signoff measures on the layout."""
    path = core.folder / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise RunError(f"{path}: no figures ({error})") from None
    body = []
    for text, cell in AREA:
        name = f"{cell}.area_um2"
        if name not in figures:
            raise RunError(f"{path} has no figure {name}")
        body.append([text, f"{figures[name]:,.1f}", "drawn, measured"])
    notes = f"Generated by doc/results_tables.py from {label}, the drawn core's sign-off."
    return "\n" + notes + "\n\n" + "\n".join(markdown(["Block", "Area, um2", "Source"], body)) + "\n\n"


def unlisted(config, lines):
    """Rows of a configuration that no line of the README's results carries; a stretch row goes with its row."""
    listed = {name for line in lines for name in line.rows}
    return sorted(name for name, spec in config.specs.items() if not spec.stretch and name not in listed)


def tables(run, core, label):
    """{document: {block name: text}} of every generated table."""
    corners, core_corners = run.config.corners, core.config.corners
    missing = unlisted(run.config, MACRO + REVIEW) + unlisted(core.config, CORE)
    if missing:
        raise RunError(f"rows {', '.join(missing)} have no line in the README's results tables")

    def table():
        return Table(run, core, label)

    return {
        "README.md": {
            "macro": rows_table(table(), MACRO, corners),
            "core": rows_table(table(), CORE, core_corners),
            "review": rows_table(table(), REVIEW, corners, netlist=False),
            "energy": energy_table(run, label),
        },
        "doc/datasheet.md": {
            "timing": parameters_table(table(), TIMING, corners),
            "swing": parameters_table(table(), SWING, corners),
            "power": parameters_table(table(), POWER, corners),
            "standby": standby_table(table(), STANDBY, "Standby by block"),
            "specification": specification_table(table(), SPECIFICATION),
            "area": area_table(core, label),
        },
    }


def rewrite(text, blocks, document="the document"):
    """The text with every marked block replaced; each block must be marked exactly once."""
    opened = OPENING.findall(text)
    closed = [match["name"] for match in BLOCK.finditer(text)]
    if opened != closed or len(CLOSING.findall(text)) != len(closed):
        raise RunError(f"{document}: a results marker is not closed by <!-- end results --> before the next")
    for name in blocks:
        if name not in opened:
            raise RunError(f"{document} has no block marked '{name}'")
    for name in opened:
        if name not in blocks:
            raise RunError(f"{document} marks a block '{name}', which no table fills")
        if opened.count(name) > 1:
            raise RunError(f"{document} marks the block '{name}' twice")
    return BLOCK.sub(lambda match: f"<!-- results: {match['name']} -->\n{blocks[match['name']]}<!-- end results -->", text)


def main(argv):
    if len(argv) != 3 or not argv[2].strip():
        sys.exit("usage: results_tables.py RUN_DIR CORE_RUN_DIR LABEL")
    pending = read_pending(ROOT / "signoff" / "pending")
    run = Run(argv[0], Config(ROOT / "signoff" / "wispram.toml"), pending)
    core = Run(argv[1], Config(ROOT / "signoff" / "core.toml"), pending)

    # Every table is made before any document is written, so a failure leaves both as they were.
    written = {}
    for document, blocks in tables(run, core, argv[2].strip()).items():
        path = ROOT / document
        written[path] = rewrite(path.read_text(), blocks, document)
    for path, text in written.items():
        path.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        sys.exit(f"results_tables: {error}")
