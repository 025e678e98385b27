"""Tests of the reduced array built from the extracted one, and of cell names read from a flat extraction."""

import re
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import sram  # noqa: E402
import reduced  # noqa: E402
from sram import BenchError  # noqa: E402

CASE = HERE / "cases" / "reduced_array.spice"
GARBLED = HERE / "cases" / "reduced_array_garbled.spice"
REAL = {(0, 0), (0, 1), (0, 2), (1, 0), (2, 0)}
TOP = ".subckt wispram VDD VSS\nxarr BL0 BL1 BL2 WL0 WL1 WL2 WL2_0 WL2_1 WL2_2 VDD VSS array\n.ends wispram\n"


def lines(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]


def capacitance(text):
    """Total capacitance on each net, in F."""
    total = defaultdict(float)
    for line in lines(text):
        words = line.split()
        if words[0][0] in "cC":
            for net in words[1:3]:
                total[net] += reduced.number(words[3])
    return total


def edited(old, new):
    text = CASE.read_text()
    if old not in text:
        raise AssertionError(f"the case holds no {old!r}")
    return text.replace(old, new)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.text = reduced.reduce_netlist(CASE.read_text(), REAL)
        self.body = lines(self.text)

    def test_kept_devices_are_the_real_cells(self):
        kept = [line for line in self.body if line.startswith("X")]
        self.assertEqual(len(kept), 30)
        for line in kept:
            places = {(int(word), int(bit)) for word, bit in re.findall(r"xr(\d+)c(\d+)_", line)}
            self.assertTrue(places <= REAL, line)

    def test_removed_cells_are_gone(self):
        self.assertNotRegex(self.text, r"xr[12]c[12]_")

    def test_bit_line_loads(self):
        loads = {line.split()[0]: line for line in self.body if line.startswith("xload_bl")}
        self.assertEqual(sorted(loads), ["xload_bl1_q", "xload_bl1_qb", "xload_bl2_q", "xload_bl2_qb"])
        self.assertEqual(loads["xload_bl1_q"], "xload_bl1_q BL1 VSS VSS VSS sg13_lv_nmos w=4e-07 l=0.13u"
                         " ad=4.27e-13 pd=4.14e-06 as=1.5e-13 ps=1.62e-06 pre_layout=0")
        self.assertEqual(loads["xload_bl2_qb"].split()[1:6], ["BL2", "VSS", "VDD", "VSS", "sg13_lv_nmos"])

    def test_word_line_loads(self):
        loads = sorted(line.split()[0] for line in self.body if line.startswith("xload_wl"))
        self.assertEqual(loads, ["xload_wl1", "xload_wl2", "xload_wl2_1", "xload_wl2_2"])
        line = next(line for line in self.body if line.startswith("xload_wl2_1 "))
        self.assertEqual(line, "xload_wl2_1 VSS WL2_1 VSS VSS sg13_lv_nmos w=4e-07 l=0.13u ad=0 pd=0 as=0 ps=0 pre_layout=0")

    def test_capacitance_kept_on_every_port(self):
        before, after = capacitance(CASE.read_text()), capacitance(self.text)
        for net in ("BL0", "BL1", "BL2", "WL0", "WL1", "WL2", "WL2_0", "WL2_1", "WL2_2"):
            self.assertAlmostEqual(after[net] / before[net], 1, places=5, msg=net)

    def test_no_node_held_by_capacitors_alone(self):
        devices = {net for line in self.body if line[0] in "Xx" for net in line.split()[1:5]}
        ports = set(self.body[0].split()[2:])
        floating = {net for net in capacitance(self.text) if net not in devices | ports}
        self.assertEqual(floating, set())

    def test_flat_cell_names(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "array.spice").write_text(self.text)
        (folder / "top.spice").write_text(TOP)
        cells = sram.array_cells([folder / "array.spice", folder / "top.spice"], REAL)
        self.assertEqual(cells[2, 0], ("xdut.xarr.xr2c0_q", "xdut.xarr.xr2c0_qb"))
        self.assertEqual(sram.preset(cells, {place: 1 for place in REAL}, 1.2)[0],
                         ".ic v(xdut.xarr.xr0c0_q)=1.2 v(xdut.xarr.xr0c0_qb)=0")

    def test_netlist_around_the_array_is_kept(self):
        text = reduced.reduce_netlist("* cells\n.subckt inv A Y\n.ends inv\n" + CASE.read_text() + ".end\n", REAL)
        self.assertTrue(text.startswith("* cells\n.subckt inv A Y\n.ends inv\n"))
        self.assertTrue(text.endswith(".ends array\n.end\n"))


class Refused(unittest.TestCase):
    def test_garbled_case(self):
        with self.assertRaisesRegex(BenchError, "not 'X d g s b model params'"):
            reduced.reduce_netlist(GARBLED.read_text(), REAL)

    def test_device_across_two_cells(self):
        text = edited("X11 xr0c1_qb xr0c1_q VDD", "X11 xr0c1_qb xr1c1_q VDD")
        with self.assertRaisesRegex(BenchError, "storage nodes of 2 cells"):
            reduced.reduce_netlist(text, REAL)

    def test_missing_device(self):
        text = edited("X11 xr0c1_qb xr0c1_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u"
                      " l=0.35u pre_layout=0\n", "")
        with self.assertRaisesRegex(BenchError, r"word 0, bit 1 has 5 devices"):
            reduced.reduce_netlist(text, REAL)

    def test_no_array(self):
        with self.assertRaisesRegex(BenchError, "no .subckt array"):
            reduced.reduce_netlist(CASE.read_text().replace(".subckt array", ".subckt other"), REAL)

    def test_real_cell_absent(self):
        with self.assertRaisesRegex(BenchError, r"no cell at \(word, bit\) \(3, 0\)"):
            reduced.reduce_netlist(CASE.read_text(), REAL | {(3, 0)})

    def test_unknown_line(self):
        with self.assertRaisesRegex(BenchError, "neither a device nor a capacitor"):
            reduced.reduce_netlist(edited("Cw0 ", "R0 "), REAL)

    def test_lumped_devices_must_match(self):
        text = CASE.read_text()
        line = next(line for line in text.split("\n") if " WL1 BL1 " in line)
        with self.assertRaisesRegex(BenchError, "differ in model, length or parameters"):
            reduced.reduce_netlist(text.replace(line, line.replace("l=0.13u", "l=0.15u")), REAL)


if __name__ == "__main__":
    unittest.main()
