"""Tests of the march bench's backgrounds, its cell names from the netlist and its check of the stored levels."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import march  # noqa: E402
import sram  # noqa: E402
from sram import BenchError  # noqa: E402

NETLIST = HERE / "cases" / "march_netlist.spice"
WHOLE = sram.REAL_CELLS["whole"]
SMALL = {place: (f"x.{name}.q", f"x.{name}.qb") for place, name in {(0, 0): "a", (0, 1): "b", (1, 0): "c", (1, 1): "d"}.items()}
VDD = 1.2


def edited(old, new=""):
    """A copy of the case netlist with every old replaced by new, in a temporary file."""
    text = NETLIST.read_text()
    if old not in text:
        raise AssertionError(f"the case holds no {old!r}")
    path = Path(tempfile.mkdtemp()) / "netlist.spice"
    path.write_text(text.replace(old, new))
    return path


class Backgrounds(unittest.TestCase):
    def test_values_before_and_after_each_element(self):
        self.assertEqual([march.values(element) for element in range(6)],
                         [(1, 0), (0, 1), (1, 0), (0, 1), (1, 0), (0, 0)])

    def test_each_part_starts_where_the_one_before_ends(self):
        for element in range(1, 6):
            self.assertEqual(march.values(element)[0], march.values(element - 1)[1])

    def test_operations(self):
        self.assertEqual([march.operations(element) for element in range(6)], [16, 32, 32, 32, 32, 16])
        self.assertEqual(sum(march.timing(element)[0] for element in range(6)), 166)

    def test_checkerboard_levels(self):
        zero, one = march.background(0), march.background(1)
        self.assertEqual((zero[0, 0], zero[0, 1], zero[1, 0], zero[1, 1], zero[15, 14]), (0, 1, 1, 0, 1))
        self.assertEqual(len(zero), 256)
        self.assertTrue(all(one[place] == 1 - zero[place] for place in zero))

    def test_first_part_flips_every_cell(self):
        before, after = march.values(0)
        start, end = march.background(before), march.background(after)
        self.assertTrue(all(start[place] != end[place] for place in start))


class Netlist(unittest.TestCase):
    def test_cells_from_their_lines(self):
        cells = sram.array_cells([NETLIST], WHOLE)
        self.assertEqual(len(cells), 256)
        self.assertEqual(cells[0, 0], ("xdut.xcore.xarr.xcell0.q", "xdut.xcore.xarr.xcell0.qb"))
        self.assertEqual(cells[0, 1], ("xdut.xcore.xarr.xcell37.q", "xdut.xcore.xarr.xcell37.qb"))
        self.assertEqual(cells[1, 0], ("xdut.xcore.xarr.xcell80.q", "xdut.xcore.xarr.xcell80.qb"))
        self.assertEqual(cells[15, 15], ("xdut.xcore.xarr.xcell219.q", "xdut.xcore.xarr.xcell219.qb"))

    def test_the_project_schematic(self):
        cells = sram.array_cells([HERE.parent / "build/netlist/bitcell.spice", HERE.parent / "spice/array.spice",
                                   *(HERE.parent / path for path in sram.LEVELS)], WHOLE)
        self.assertEqual(cells[3, 7], ("xdut.xcore.xarr.xr3c7.q", "xdut.xcore.xarr.xr3c7.qb"))
        with self.assertRaises(BenchError):
            sram.array_cells([HERE.parent / "build/netlist/bitcell.spice", HERE.parent / "spice/array.spice",
                              *(HERE.parent / path for path in sram.LEVELS)], sram.REAL_CELLS["bench"])

    def test_initial_levels(self):
        cells = sram.array_cells([NETLIST], WHOLE)
        lines = sram.preset(cells, march.background(1), VDD)
        self.assertEqual(len(lines), 256)
        self.assertEqual(lines[0], ".ic v(xdut.xcore.xarr.xcell0.q)=1.2 v(xdut.xcore.xarr.xcell0.qb)=0")
        self.assertEqual(lines[1], ".ic v(xdut.xcore.xarr.xcell37.q)=0 v(xdut.xcore.xarr.xcell37.qb)=1.2")

    def test_missing_cell_fails(self):
        path = edited("xcell37 BL1 WL0 WL2_0 VDD VSS bitcell\n")
        with self.assertRaisesRegex(BenchError, r"lacks 1 cells, the first at \(word, bit\) \(0, 1\)"):
            sram.array_cells([path], WHOLE)

    def test_two_cells_at_one_place_fail(self):
        path = edited("xcell37 BL1 WL0 WL2_0 VDD VSS bitcell", "xcell37 BL0 WL0 WL2_0 VDD VSS bitcell")
        with self.assertRaisesRegex(BenchError, "both at word 0, bit 0"):
            sram.array_cells([path], WHOLE)

    def test_renamed_storage_node_fails(self):
        path = edited(" QB ", " QN ")
        with self.assertRaisesRegex(BenchError, "no inner node qb"):
            sram.array_cells([path], WHOLE)

    def test_array_not_in_the_macro_fails(self):
        path = edited("xcore CLK VDD VSS wispram_core", "xcore CLK VDD VSS wispram_spare")
        with self.assertRaisesRegex(BenchError, "0 instances of array"):
            sram.array_cells([path], WHOLE)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            sram.array_cells([HERE / "cases" / "absent.spice"], WHOLE)

    def test_background_of_other_cells_fails(self):
        with self.assertRaises(BenchError):
            sram.preset(SMALL, march.background(0), VDD)

    def test_deck_sets_and_saves_every_cell(self):
        cells = sram.array_cells([NETLIST], WHOLE)
        saved = os.environ.copy()
        os.environ.update(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
        try:
            text = march.deck(VDD, 27, 2, 0, cells)
        finally:
            os.environ.clear()
            os.environ.update(saved)
        lines = text.splitlines()
        self.assertEqual(sum(line.startswith(".ic ") for line in lines), 256)
        self.assertTrue(".ic v(xdut.xcore.xarr.xcell0.q)=1.2 v(xdut.xcore.xarr.xcell0.qb)=0" in lines)
        self.assertTrue("v(xdut.xcore.xarr.xcell219.qb)" in next(line for line in lines if line.startswith(".save")).split())
        self.assertTrue("vpart part 0 pwl(0 0 39950p 0 40050p 1.2 475000p 1.2)" in lines)
        self.assertTrue(".tran 1n 475000p uic" in lines)


class StoredLevels(unittest.TestCase):
    def setUp(self):
        self.table = sram.read_table(HERE / "cases" / "march_cells.txt")

    def test_levels_both_ways(self):
        self.assertEqual(sram.stored(self.table, SMALL, VDD, 120e-9), {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1})
        self.assertEqual(sram.stored(self.table, SMALL, VDD, 500e-9), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): None})

    def test_all_held(self):
        levels = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
        self.assertEqual(sram.wrong_cells(self.table, SMALL, levels, VDD, 120e-9), [])

    def test_swapped_level_caught(self):
        levels = {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}
        self.assertEqual(sram.wrong_cells(self.table, SMALL, levels, VDD, 120e-9), [(0, 0)])
        levels = {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}
        self.assertEqual(sram.wrong_cells(self.table, SMALL, levels, VDD, 120e-9), [(0, 1)])

    def test_cell_between_levels_is_wrong_either_way(self):
        for level in (0, 1):
            levels = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): level}
            self.assertEqual(sram.wrong_cells(self.table, SMALL, levels, VDD, 500e-9), [(1, 1)])

    def test_missing_cell_fails(self):
        cells = {**SMALL, (1, 1): ("x.e.q", "x.e.qb")}
        with self.assertRaises(BenchError):
            sram.wrong_cells(self.table, cells, {place: 0 for place in cells}, VDD, 120e-9)

    def test_time_outside_the_run_fails(self):
        with self.assertRaises(BenchError):
            sram.stored(self.table, SMALL, VDD, 600e-9)

    def test_garbled_table_fails(self):
        with self.assertRaises(BenchError):
            sram.read_table(HERE / "cases" / "march_cells_garbled.txt")


class Rusage(unittest.TestCase):
    def test_cpu_seconds(self):
        self.assertEqual(sram.cpu_seconds((HERE / "cases" / "march_cpu.log").read_text()), 981.25)

    def test_elapsed_is_not_cpu(self):
        # ngspice's own "Total elapsed time" is wall-clock time, so a log with only that line has no CPU time
        with self.assertRaises(BenchError):
            sram.cpu_seconds((HERE / "cases" / "march_rusage.log").read_text())

    def test_no_rusage_fails(self):
        with self.assertRaises(BenchError):
            sram.cpu_seconds((HERE / "cases" / "ngspice_clean.log").read_text())


class Ngspice(unittest.TestCase):
    """sram.ngspice on a small deck: the CPU line at the end of the log, and the kill past the bound."""

    DECK = ("* a test case of sram.ngspice\nV1 in 0 sin(0 1 1meg)\nR1 in a 1k\nC1 a 0 1n\n"
            ".control\ntran 1n {stop}\nrusage all\nquit\n.endc\n.end\n")

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    def test_cpu_line(self):
        (self.folder / "deck.sp").write_text(self.DECK.format(stop="20u"))
        code, log = sram.ngspice("deck.sp", self.folder, minutes=5)
        self.assertEqual(code, 0)
        self.assertTrue(log.splitlines()[-1].startswith(sram.CPU_LINE))
        self.assertIn("Total elapsed time", log)
        self.assertGreaterEqual(sram.cpu_seconds(log), 0.0)

    def test_killed_past_bound(self):
        (self.folder / "deck.sp").write_text(self.DECK.format(stop="1"))
        with self.assertRaises(BenchError):
            sram.ngspice("deck.sp", self.folder, minutes=0.01)


if __name__ == "__main__":
    unittest.main()
