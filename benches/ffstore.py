#!/usr/bin/env python3
"""ffstore: standby current at fast and energy per access at typical of the flip-flop store, on the kit's cells."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sram  # noqa: E402
from sram import Op  # noqa: E402

DESIGN = "ffstore"
CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# the sign-off corners that the two figures are judged at for the macro
CORNERS = {
    "typ": {"mos": "tt", "passive": "typ", "dio": "tt", "vdd": 1.2, "temp": 27},
    "fast": {"mos": "ff", "passive": "bcs", "dio": "ff", "vdd": 1.32, "temp": 105},
}

# physical cells with no logic, left out of the deck
PHYSICAL = re.compile(r"sg13g2_(fill|decap|antenna)")

# standby as the macro's retention bench has it: one write 100 ns after the ramp, then CE low and CLK stopped
STANDBY_OPS = [Op("w", 0, sram.checkerboard(0)), Op("s")]
STANDBY_FROM, STANDBY_TO = 270e-9, 400e-9

# energy as the macro's checkerboard has it: word 0 holds the inverse checkerboard and is read, then takes
# the checkerboard and its inverse, each read back. The store has no .ic, so a first write sets the inverse.
ENERGY_OPS = [Op("w", 0, sram.checkerboard(0, inverse=True)), Op("r", 0),
              Op("w", 0, sram.checkerboard(0)), Op("r", 0),
              Op("w", 0, sram.checkerboard(0, inverse=True)), Op("r", 0)]
ENERGY_CYCLES = [2, 3, 4, 5]


class NetlistError(sram.BenchError):
    """A netlist that could not be read completely."""


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise sram.BenchError("PDK_ROOT is not set")
    # PDK may name another kit in this shell, so the folder is fixed
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / CELLS).is_file():
        raise sram.BenchError(f"no standard-cell netlist at {kit / CELLS}")
    return kit


def header(kit, corner):
    models = kit / "libs.tech/ngspice/models"
    settings = CORNERS[corner]
    passive = settings["passive"]
    return [
        f".lib {models}/cornerMOSlv.lib mos_{settings['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{settings['mos']}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{settings['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4 klu",
    ]


def spiceinit(kit):
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = kit / "libs.tech/ngspice/osdi" / name
        if not path.is_file():
            raise sram.BenchError(f"no OSDI model at {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def cell_ports(path):
    """{cell: [ports]} of every .subckt in the kit's netlist."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


# Netlist

def net_name(name):
    """A SPICE node for a Verilog or SPEF net: the macro's pin names for the ports, the rest made safe."""
    name = name.replace("\\", "").strip()
    port = re.fullmatch(r"(CLK|CE|WE)|(A|D|Q)\[(\d+)\]", name)
    if port:
        return (port[1] or f"{port[2]}{port[3]}").lower()
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_verilog(path):
    """[(cell, instance, {pin: net})] of a flat gate-level netlist. Anything but the module header, declarations
    and cell instances fails."""
    text = re.sub(r"\(\*.*?\*\)|//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    body = re.search(rf"\bmodule\s+{DESIGN}\b.*?;(.*)\bendmodule\b", text, flags=re.S)
    if not body:
        raise NetlistError(f"{path}: no module {DESIGN}")
    instances = []
    for statement in body[1].split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        found = re.fullmatch(r"(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if not found:
            raise NetlistError(f"{path}: unparsed statement: {statement[:80]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", found[3]):
            net = net.strip()
            if re.fullmatch(r"\d*'[bh][01]", net):
                raise NetlistError(f"{path}: constant on {found[2]}.{pin}; tie cells are expected")
            pins[pin] = net
        instances.append((found[1], found[2], pins))
    if not instances:
        raise NetlistError(f"{path}: no cell instances")
    return instances


def read_spef(path):
    """{node: total capacitance in F} of every net in a SPEF file."""
    scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    unit, names, caps = None, {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in scale:
                raise NetlistError(f"{path}: unparsed capacitance unit: {line}")
            unit = float(words[1]) * scale[words[2].upper()]
        elif len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            if unit is None:
                raise NetlistError(f"{path}: *D_NET before *C_UNIT")
            net = names.get(words[1], words[1])
            caps[net_name(net)] = float(words[2]) * unit
    if not caps:
        raise NetlistError(f"{path}: no *D_NET")
    return caps


def subcircuit(instances, ports, wires):
    """The store as one subcircuit on the kit's cells, with one lumped capacitor to ground a net for its wiring.
    Returns (lines, cells kept, {cell: count}, nets, total wiring capacitance in F)."""
    pins = ["clk", "ce", "we", *(f"a{n}" for n in range(4)), *(f"d{n}" for n in range(sram.BITS)),
            *(f"q{n}" for n in range(sram.BITS))]
    lines = [f".subckt {DESIGN} " + " ".join(pins) + " vdd vss"]
    nets, kept, devices = set(), 0, {}
    for number, (cell, instance, connections) in enumerate(instances):
        if PHYSICAL.match(cell):
            continue
        if cell not in ports:
            raise NetlistError(f"cell {cell} of {instance} is not in the kit's netlist")
        nodes = []
        for port in ports[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            elif connections.get(port):
                nodes.append(net_name(connections[port]))
                nets.add(nodes[-1])
            else:
                nodes.append(f"open{number}_{port.lower()}")
        unknown = set(connections) - set(ports[cell])
        if unknown:
            raise NetlistError(f"{instance} connects pins {sorted(unknown)} that {cell} does not have")
        lines.append(f"x{number} " + " ".join(nodes) + f" {cell}")
        devices[cell] = devices.get(cell, 0) + 1
        kept += 1
    missing = set(pins) - nets
    if missing:
        raise NetlistError(f"the netlist leaves ports {sorted(missing)} unconnected")

    # wiring from the extraction, coupling lumped to ground
    total = 0.0
    if wires is not None:
        stray = set(wires) - nets - {"vdd", "vss"}
        if stray:
            raise NetlistError(f"the SPEF holds nets that no cell connects, first {sorted(stray)[0]}")
        bare = sorted(nets - set(wires))
        if bare:
            raise NetlistError(f"{len(bare)} nets have no SPEF capacitance, first {bare[0]}")
        for index, net in enumerate(sorted(nets)):
            lines.append(f"cw{index} {net} vss {wires[net]:.4e}")
            total += wires[net]
    lines.append(f".ends {DESIGN}")
    return lines, kept, devices, len(nets), total


def transistors(path, devices):
    """Transistors in the deck: each cell's MOS lines in the kit's netlist times its count."""
    counts, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, counts[words[1]] = words[1], 0
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            counts[current] += 1
    return sum(counts[cell] * count for cell, count in devices.items())


# Deck

def stimulus(ops, vdd, clocks, stop):
    """The macro's supply ramp, sources and Q load. Inputs change on the falling edge of CLK before each cycle,
    an op of kind "s" drops CE alone, and CLK stops after the given number of cycles."""
    lines = [f"vdd vdd 0 pwl(0 0 {sram.ps(sram.RAMP)} {vdd:.4g})"]
    clock = []
    for cycle in range(clocks):
        clock += [(sram.edge_time(cycle), 1), (sram.edge_time(cycle) + sram.PERIOD / 2, 0)]
    lines.append(sram._pwl("clk", "clk", clock, vdd, stop))

    pins = {"ce": [], "we": []} | {f"a{n}": [] for n in range(4)} | {f"d{n}": [] for n in range(sram.BITS)}
    for cycle, op in enumerate(ops):
        when = sram.edge_time(cycle) - sram.PERIOD / 2
        pins["ce"].append((when, int(op.kind in "rw")))
        if op.kind == "s":
            continue
        pins["we"].append((when, int(op.kind == "w")))
        for n in range(4):
            pins[f"a{n}"].append((when, op.address >> n & 1))
        for n in range(sram.BITS):
            pins[f"d{n}"].append((when, op.data >> n & 1))
    for pin, changes in pins.items():
        lines.append(sram._pwl(pin, pin, changes, vdd, stop))
    lines += [f"cq{n} q{n} 0 {sram.Q_LOAD}" for n in range(sram.BITS)]
    return lines


def deck(title, kit, corner, store, ops, clocks, stop):
    settings = CORNERS[corner]
    names = ["v(clk)", *(f"v(q{n})" for n in range(sram.BITS)), "i(vdd)"]
    pins = ["clk", "ce", "we", *(f"a{n}" for n in range(4)), *(f"d{n}" for n in range(sram.BITS)),
            *(f"q{n}" for n in range(sram.BITS))]
    return "\n".join([
        f"* {title}",
        *header(kit, corner),
        f".include {kit / CELLS}",
        f".include {store}",
        f".temp {settings['temp']:g}",
        f".param vdd={settings['vdd']:g}",
        "xdut " + " ".join(pins) + f" vdd 0 {DESIGN}",
        *stimulus(ops, settings["vdd"], clocks, stop),
        ".save " + " ".join(names),
        f".tran 200p {sram.ps(stop)}",
        *sram.control(names),
        ".end",
    ]) + "\n"


def simulate(text, folder, kit):
    """One ngspice run in its own folder, single-threaded; any problem in its log is fatal. Returns (table, CPU s)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(text)
    table = folder / "table.txt"
    table.unlink(missing_ok=True)
    code, log = sram.ngspice("deck.sp", folder, minutes=None)
    (folder / "deck.log").write_text(log)
    problems = sram.log_problems(log)
    if code or problems or not table.exists():
        raise sram.BenchError(f"ngspice failed in {folder}/deck.log: " + (problems[0] if problems else f"exit {code}"))
    return sram.read_table(table), sram.cpu_seconds(log)


def mean_current_ua(table, begin, end):
    """Mean current drawn from the VDD source over a window, in uA."""
    times = table["time"]
    if begin < times[0] or end > times[-1]:
        raise sram.BenchError("the standby window lies outside the run")
    points = [begin, *(time for time in times if begin < time < end), end]
    charge = 0.0
    for left, right in zip(points, points[1:]):
        charge -= (sram.value_at(table, "i(vdd)", left) + sram.value_at(table, "i(vdd)", right)) / 2 * (right - left)
    return 1e6 * charge / (end - begin)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="the flow's 6_final.v, or its synthesised 1_2_yosys.v")
    parser.add_argument("--spef", type=Path, help="wiring capacitance (default: 6_final.spef beside 6_final.v)")
    parser.add_argument("--out", type=Path, default=Path("build/ffstore/sim"))
    parser.add_argument("--only", choices=["standby", "energy"])
    args = parser.parse_args()

    kit = pdk()
    cells = kit / CELLS
    if not args.netlist.is_file():
        raise sram.BenchError(f"missing {args.netlist}")
    spef = args.spef
    if spef is None and args.netlist.name == "6_final.v":
        spef = args.netlist.with_name("6_final.spef")
    if spef is not None and not spef.is_file():
        raise sram.BenchError(f"missing {spef}")
    lines, kept, devices, nets, wiring = subcircuit(read_verilog(args.netlist), cell_ports(cells),
                                                    read_spef(spef) if spef else None)
    args.out.mkdir(parents=True, exist_ok=True)
    store = (args.out / f"{DESIGN}.spice").resolve()
    store.write_text(f"* {DESIGN} from {args.netlist}\n" + "\n".join(lines) + "\n")
    print(f"# {kept} cells, {transistors(cells, devices)} transistors, {nets} nets, "
          f"{1e12 * wiring:.2f} pF of wiring" + ("" if spef else " (no SPEF)"))

    figures = {"cells": kept, "wire_pf": 1e12 * wiring}
    if args.only in (None, "standby"):
        table, cpu = simulate(deck("ffstore standby, fast", kit, "fast", store, STANDBY_OPS, 1, STANDBY_TO),
                              args.out / "standby_fast", kit)
        figures["standby_ua"] = mean_current_ua(table, STANDBY_FROM, STANDBY_TO)
        figures["standby_cpu_s"] = cpu

    if args.only in (None, "energy"):
        if [ENERGY_OPS[cycle].kind for cycle in ENERGY_CYCLES] != ["w", "r", "w", "r"]:
            raise sram.BenchError("the energy cycles are not alternating writes and reads")
        vdd = CORNERS["typ"]["vdd"]
        stop = sram.edge_time(len(ENERGY_OPS) + 1)
        table, cpu = simulate(deck("ffstore checkerboard, typical", kit, "typ", store, ENERGY_OPS,
                                   len(ENERGY_OPS) + 1, stop), args.out / "energy_typ", kit)
        every = {(word, bit) for word in range(sram.WORDS) for bit in range(sram.BITS)}
        errors, checked = sram.count_errors(table, ENERGY_OPS, vdd, every)
        print(f"# {errors} wrong Q bits over {checked} read")
        figures["errors"] = errors
        figures["energy_pj"] = sram.energy_pj(table, ENERGY_CYCLES, vdd)
        figures["access_ns"] = 1e9 * max(sram.access_times(table, ENERGY_OPS, vdd))
        figures["energy_cpu_s"] = cpu

    sram.report(figures)
    if figures.get("errors"):
        sys.exit("ffstore: the store read back wrong data")


if __name__ == "__main__":
    try:
        main()
    except sram.BenchError as error:
        sys.exit(f"ffstore: {error}")
