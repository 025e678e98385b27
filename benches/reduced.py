"""The reduced array: one full word and one full bit of the extracted array, with the rest as lumped loads."""

import os
import re
from collections import defaultdict
from pathlib import Path

from bench_error import BenchError

ARRAY = "array"
CELL_DEVICES = 6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
GEOMETRY = ("w", "l", "ad", "pd", "as", "ps")


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        raise BenchError(f"not a number: {text}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def _subckt(lines, name):
    """The first and last line index of a .subckt block (the .ends line included)."""
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError(f".subckt {name} has no .ends")
    return start, end


def _statements(lines):
    """Continuation lines joined; comments and blank lines dropped."""
    out = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError("a continuation line opens the array")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


class Device:
    def __init__(self, statement):
        words = statement.split()
        params = [word for word in words[1:] if "=" in word]
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5 or words[1:6] != nets:
            raise BenchError(f"a device line is not 'X d g s b model params': {statement}")
        self.name, self.text = words[0], statement
        self.drain, self.gate, self.source, self.bulk, self.model = nets
        self.params = {}
        for param in params:
            key, _, value = param.partition("=")
            if not value:
                raise BenchError(f"a parameter without a value: {statement}")
            self.params[key.lower()] = value
        missing = [key for key in GEOMETRY if key not in self.params]
        if missing:
            raise BenchError(f"device {self.name} lacks {', '.join(missing)}")

    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def value(self, key):
        return number(self.params[key])


def _parse(statements):
    """The ports, the devices and the capacitors of the array's block."""
    ports = statements[0].split()[2:]
    devices, caps = [], []
    for statement in statements[1:-1]:
        kind = statement[0].lower()
        if kind == "x":
            devices.append(Device(statement))
        elif kind == "c":
            words = statement.split()
            if len(words) != 4:
                raise BenchError(f"a capacitor line is not 'C a b value': {statement}")
            caps.append((words[1], words[2], number(words[3])))
        else:
            raise BenchError(f"the extracted array holds a line that is neither a device nor a capacitor: {statement}")
    return ports, devices, caps


def _port(ports, pattern):
    found = {}
    for port in ports:
        match = re.fullmatch(pattern, port, re.IGNORECASE)
        if match:
            found[int(match[1])] = port
    return found


def storage(ports, devices):
    """{net: (word, bit, side)} of every storage node, found from its access device: gate on WL<word> (side 0, Q)
    or WL2_<word> (side 1, QB), one terminal on BL<bit>. Devices on a word line with no bit-line terminal are loads."""
    bit_of = {net.lower(): bit for bit, net in _port(ports, r"BL(\d+)").items()}
    word_of = {net.lower(): (word, 0) for word, net in _port(ports, r"WL(\d+)").items()}
    word_of |= {net.lower(): (word, 1) for word, net in _port(ports, r"WL2_(\d+)").items()}
    found, access = {}, {}
    for device in devices:
        line = word_of.get(device.gate.lower())
        ends = [net for net in (device.drain, device.source) if net.lower() in bit_of]
        if line is None or not ends:
            continue
        if len(ends) == 2:
            raise BenchError(f"device {device.name} joins two bit lines")
        node = device.source if ends[0] == device.drain else device.drain
        if node.lower() in {port.lower() for port in ports}:
            raise BenchError(f"access device {device.name} stores on port {node}")
        place = (line[0], bit_of[ends[0].lower()], line[1])
        if node in found and found[node] != place:
            raise BenchError(f"net {node} is a storage node at two places, {found[node]} and {place}")
        if place in access.values():
            raise BenchError(f"two access devices at word {place[0]}, bit {place[1]}, side {place[2]}")
        found[node] = place
        access[device.name] = place
    return found, access


def _cells(ports, devices):
    """{(word, bit): [devices]} and the storage nets; every device must sit in exactly one cell."""
    nodes, access = storage(ports, devices)
    cells = defaultdict(list)
    for device in devices:
        places = {nodes[net][:2] for net in device.nets() if net in nodes}
        if len(places) != 1:
            raise BenchError(f"device {device.name} touches the storage nodes of {len(places)} cells, not one")
        cells[places.pop()].append(device)
    for place, members in cells.items():
        sides = sorted(access[device.name][2] for device in members if device.name in access)
        if len(members) != CELL_DEVICES or sides != [0, 1]:
            raise BenchError(f"the cell at word {place[0]}, bit {place[1]} has {len(members)} devices and access"
                             f" sides {sides}, not {CELL_DEVICES} devices with one access device a side")
    return cells, nodes, access


def _lump(name, drain, gate, source, bulk, devices, bit_lines):
    """One device standing for several alike: widths summed, junctions summed on each side."""
    first = devices[0]
    extra = {key: value for key, value in first.params.items() if key not in GEOMETRY}
    for device in devices:
        if (device.model, device.params["l"], {k: v for k, v in device.params.items() if k not in GEOMETRY}) != \
                (first.model, first.params["l"], extra):
            raise BenchError(f"devices {first.name} and {device.name} differ in model, length or parameters")
    width = sum(device.value("w") for device in devices)
    area = {"d": 0.0, "s": 0.0}
    perimeter = {"d": 0.0, "s": 0.0}
    for device in devices:
        line_is_drain = device.drain.lower() in bit_lines
        area["d"] += device.value("ad" if line_is_drain else "as")
        perimeter["d"] += device.value("pd" if line_is_drain else "ps")
        area["s"] += device.value("as" if line_is_drain else "ad")
        perimeter["s"] += device.value("ps" if line_is_drain else "pd")
    params = (f"w={width:.6g} l={first.params['l']} ad={area['d']:.6g} pd={perimeter['d']:.6g}"
              f" as={area['s']:.6g} ps={perimeter['s']:.6g}")
    tail = "".join(f" {key}={value}" for key, value in extra.items())
    return f"{name} {drain} {gate} {source} {bulk} {first.model} {params}{tail}"


def reduce_block(lines, real):
    """The lines of a reduced .subckt array from the extracted one. Cells in real keep their devices. The others'
    access devices become two lumped devices on each bit line, off, one to VSS and one to VDD (the state Q = 0 that
    the removed cells are tied to), with their summed junctions, and one lumped gate load on each word line. Their
    Q and QB nets join VSS and VDD in every capacitor, so no node is held by capacitors alone."""
    statements = _statements(lines)
    ports, devices, caps = _parse(statements)
    rails = {port.lower(): port for port in ports if port.lower() in ("vdd", "vss")}
    if len(rails) != 2:
        raise BenchError("the array has no VDD and VSS ports")
    cells, nodes, access = _cells(ports, devices)
    absent = sorted(set(real) - set(cells))
    if absent:
        raise BenchError(f"the extracted array has no cell at (word, bit) {absent[0]}")
    bit_lines = {net.lower() for net in _port(ports, r"BL(\d+)").values()}
    bl_net = _port(ports, r"BL(\d+)")
    wl_net = {0: _port(ports, r"WL(\d+)"), 1: _port(ports, r"WL2_(\d+)")}

    kept, to_bit, to_word = [], defaultdict(list), defaultdict(list)
    for place in sorted(cells):
        for device in cells[place]:
            if place in real:
                kept.append(device.text)
            elif device.name in access:
                word, bit, side = access[device.name]
                to_bit[bit, side].append(device)
                to_word[word, side].append(device)

    tie = {net: rails["vss"] if side == 0 else rails["vdd"] for net, (word, bit, side) in nodes.items()
           if (word, bit) not in real}
    loads = []
    for (bit, side), group in sorted(to_bit.items()):
        rail = rails["vss"] if side == 0 else rails["vdd"]
        loads.append(_lump(f"xload_bl{bit}_{'qb' if side else 'q'}", bl_net[bit], rails["vss"], rail, rails["vss"],
                           group, bit_lines))
    for (word, side), group in sorted(to_word.items()):
        line = wl_net[side][word]
        lumped = _lump(f"xload_{line.lower()}", rails["vss"], line, rails["vss"], rails["vss"], group, bit_lines)
        loads.append(re.sub(r" ad=\S+ pd=\S+ as=\S+ ps=\S+", " ad=0 pd=0 as=0 ps=0", lumped))

    merged = defaultdict(float)
    for a, b, value in caps:
        a, b = tie.get(a, a), tie.get(b, b)
        if a.lower() != b.lower():
            merged[tuple(sorted((a, b), key=str.lower))] += value
    capacitors = [f"cr{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(merged.items()))]

    head = [lines[0]]
    while len(head) < len(lines) and lines[len(head)].startswith("+"):
        head.append(lines[len(head)])
    return head + [f"* reduced: {len(real)} cells kept, {len(cells) - len(real)} removed, their Q and QB tied to VSS and VDD",
                   *kept, "* lumped access devices and word-line gates of the removed cells", *loads,
                   "* every extracted capacitance, removed cells' storage nets on their rails", *capacitors, lines[-1]]


def reduce_netlist(text, real):
    """The whole netlist text with its .subckt array reduced; every other line as it was."""
    lines = text.split("\n")
    start, end = _subckt(lines, ARRAY)
    reduced = reduce_block(lines[start:end + 1], real)
    return "\n".join(lines[:start] + reduced + lines[end + 1:])


def write(source, destination, real):
    """Write the reduced copy of a cells netlist, whole or not at all."""
    destination = Path(destination)
    text = reduce_netlist(Path(source).read_text(), real)
    temporary = destination.with_name(f".{destination.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, destination)
    return destination
