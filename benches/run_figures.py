"""Figures of a recorded sign-off run: its values table and the lines that its benches printed."""

import csv
import math
import re
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# signoff writes a corner, a corner with its sample, or a corner with the statistic over its samples
WHERE = re.compile(r"(?P<corner>\w+)(?: sample \d+|, \w+ of \d+ samples)?")
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")


class RunError(Exception):
    """The run's files lack a figure or hold one that can't be read."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not a finite number")
    return value


class Printed(dict):
    """{name: value} of one bench log; a name that the bench never printed raises RunError."""

    def __init__(self, log):
        super().__init__()
        self.log = log

    def __missing__(self, name):
        raise RunError(f"{self.log} holds no line '{name} = number'")


def printed(log):
    """The 'name = number' lines of a bench's log. A name printed twice with two values is an error."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise RunError(f"{log}: {error.strerror}") from None
    found = Printed(log)
    for count, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match[1], number(match[2].strip(), f"{log}:{count}")
        if found.get(name, value) != value:
            raise RunError(f"{log}:{count}: {name} was printed before as {found[name]:g}")
        found[name] = value
    return found


def bench_log(run, bench, corner):
    """The log of a command bench at one corner of a run folder."""
    return Path(run) / "spec" / bench / corner / "command.log"


class Values:
    """A run's spec/values.csv: each row's values at each corner, in the order that signoff wrote them."""

    def __init__(self, path):
        self.path = Path(path)
        self.table, self.units = {}, {}
        try:
            text = self.path.read_text()
        except OSError as error:
            raise RunError(f"{self.path}: {error.strerror}") from None
        lines = list(csv.reader(text.splitlines()))
        if not lines or lines[0] != COLUMNS:
            raise RunError(f"{self.path}: the first line is not {','.join(COLUMNS)}")
        for count, line in enumerate(lines[1:], 2):
            at = f"{self.path}:{count}"
            if len(line) != len(COLUMNS):
                raise RunError(f"{at}: {len(line)} fields where there should be {len(COLUMNS)}")
            row, where, value, unit, _ = line
            place = WHERE.fullmatch(where)
            if not row or not place:
                raise RunError(f"{at}: can't read row {row!r} at {where!r}")
            if self.units.setdefault(row, unit) != unit:
                raise RunError(f"{at}: {row} is in {unit!r} here and in {self.units[row]!r} above")
            self.table.setdefault(row, {}).setdefault(place["corner"], []).append(number(value, at))

    def __contains__(self, row):
        return row in self.table

    def corners(self, row):
        if row not in self.table:
            raise RunError(f"{self.path} has no row {row}")
        return list(self.table[row])

    def at(self, row, corner):
        """Every value of the row at the corner: one, one a sample, or the two ends of a 3-sigma spread."""
        if corner not in self.table.get(row, {}):
            raise RunError(f"{self.path} has no value of row {row} at {corner}")
        return self.table[row][corner]

    def single(self, row, corner):
        found = self.at(row, corner)
        if len(found) != 1:
            raise RunError(f"{self.path} holds {len(found)} values of row {row} at {corner}, where one was expected")
        return found[0]
