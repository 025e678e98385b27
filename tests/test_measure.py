"""Known-answer tests of the bench measurements: errors, access, swing, energy, the trim search."""

import json
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import sram  # noqa: E402
from sram import BenchError, Op  # noqa: E402


def load_case(name):
    """A case's breakpoints, sampled at every breakpoint of every signal, as a table."""
    case = json.loads((HERE / "cases" / name).read_text())
    times = sorted({point[0] for points in case["signals"].values() for point in points})
    table = {"time": [t * 1e-9 for t in times]}
    for signal, points in case["signals"].items():
        table[signal] = [_between(points, t) for t in times]
    ops = [Op(*op) for op in case["ops"]]
    return case, table, ops


def _between(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * ((t - t0) / (t1 - t0) if t1 > t0 else 0)
    return points[-1][1]


class ReadCycle(unittest.TestCase):
    def setUp(self):
        self.case, self.table, self.ops = load_case("read_cycle.json")
        self.vdd, self.expect = self.case["vdd"], self.case["expect"]

    def test_errors(self):
        real = sram.REAL_CELLS["bench"]
        self.assertEqual(sram.count_errors(self.table, self.ops, self.vdd, real), (self.expect["errors"], self.expect["checked"]))

    def test_errors_only_real_cells(self):
        ops = [Op("w", 1, 0x5555), Op("r", 1)]  # word 1 holds only bit 0 as a real cell
        errors, checked = sram.count_errors(self.table, ops, self.vdd, sram.REAL_CELLS["bench"])
        self.assertEqual((errors, checked), (1, 1))

    def test_access_from_rising_edge(self):
        found = sram.access_times(self.table, self.ops, self.vdd)
        self.assertEqual(len(found), len(self.expect["access_ns"]))
        for got, want in zip(found, self.expect["access_ns"]):
            self.assertAlmostEqual(got * 1e9, want, delta=0.005)

    def test_swing(self):
        found = sram.swings(self.table, self.ops, self.vdd, sram.REAL_CELLS["bench"])
        self.assertEqual(len(found), 8)
        self.assertAlmostEqual(min(found), self.expect["swing_min_mv"], delta=0.5)
        self.assertAlmostEqual(max(found), self.expect["swing_max_mv"], delta=0.5)

    def test_read_low(self):
        # the lowest read-0 line of the read is bl4 to bl14 at 0.9 V; read-1 lines never count
        self.assertEqual([round(level, 3) for level in sram.read_lows(self.table, self.ops, self.vdd, sram.REAL_CELLS["bench"])], [900.0])
        dipped = dict(self.table, **{"v(xdut.xcore.bl1)": [0.3] * len(self.table["time"])})
        self.assertAlmostEqual(sram.read_lows(dipped, self.ops, self.vdd, sram.REAL_CELLS["bench"])[0], 900.0, delta=0.5)

    def test_read_low_picks_the_lowest_line(self):
        for bit, level in ((0, 0.45), (14, 0.6)):
            with self.subTest(bit=bit):
                lower = dict(self.table, **{f"v(xdut.xcore.bl{bit})": [min(v, level) for v in self.table[f"v(xdut.xcore.bl{bit})"]]})
                self.assertAlmostEqual(sram.read_lows(lower, self.ops, self.vdd, sram.REAL_CELLS["bench"])[0], 1000 * level, delta=0.5)

    def test_word_line_close(self):
        # SAE rises through 0.6 V at 136.0 ns; WL0 falls through 0.6 V at 136.7 ns
        times = sorted(set(self.table["time"]) | {136.65e-9, 136.75e-9})
        table = {"time": times}
        table["v(xdut.xcore.sae)"] = [sram.value_at(self.table, "v(xdut.xcore.sae)", t) for t in times]
        table["v(xdut.xcore.wl0)"] = [1.2 if t <= 136.65e-9 else 0.0 if t >= 136.75e-9 else 1.2 - 12 * (t - 136.65e-9) / 1e-9 for t in times]
        self.assertAlmostEqual(sram.word_line_close(table, self.ops, self.vdd)[0], 700, delta=1)
        # a word line that rises in place of falling is never a close
        table["v(xdut.xcore.wl0)"] = [1.2 - v for v in table["v(xdut.xcore.wl0)"]]
        with self.assertRaises(BenchError):
            sram.word_line_close(table, self.ops, self.vdd)

    def test_background_sets_the_first_read(self):
        # with word 0 preset to 0xAAAA, a read before any write expects it
        errors, checked = sram.count_errors(self.table, [Op("i"), Op("r", 0)], self.vdd, sram.REAL_CELLS["bench"], initial={0: 0xAAAA})
        self.assertEqual((errors, checked), (1, 16))

    def test_energy(self):
        self.assertAlmostEqual(sram.energy_pj(self.table, [1], self.vdd), self.expect["energy_pj_cycle1"], delta=0.05)

    def test_energy_sign(self):
        # a current into the source is energy returned, so it counts negative
        flipped = dict(self.table, **{"i(vdd)": [-i for i in self.table["i(vdd)"]]})
        self.assertAlmostEqual(sram.energy_pj(flipped, [1], self.vdd), -self.expect["energy_pj_cycle1"], delta=0.05)

    def test_missing_signal_fails(self):
        table = {key: value for key, value in self.table.items() if key != "v(q3)"}
        with self.assertRaises(BenchError):
            sram.count_errors(table, self.ops, self.vdd, sram.REAL_CELLS["bench"])

    def test_read_before_write_fails(self):
        with self.assertRaises(BenchError):
            sram.count_errors(self.table, [Op("i"), Op("r", 0)], self.vdd, sram.REAL_CELLS["bench"])

    def test_sample_outside_run_fails(self):
        with self.assertRaises(BenchError):
            sram.count_errors(self.table, self.ops + [Op("r", 0)], self.vdd, sram.REAL_CELLS["bench"])


class TwoReads(unittest.TestCase):
    def setUp(self):
        self.case, self.table, self.ops = load_case("two_reads.json")
        self.vdd, self.expect = self.case["vdd"], self.case["expect"]

    def test_release_each_read(self):
        for cycle, want in zip((1, 2), self.expect["release_ps"]):
            self.assertAlmostEqual(sram.release_ps(self.table, cycle, self.vdd), want, delta=2)

    def test_vref_error(self):
        self.assertAlmostEqual(sram.vref_error_mv(self.table, self.ops, self.vdd), self.expect["vref_error_mv"], delta=0.05)

    def test_unresolved_amplifier_fails(self):
        table = dict(self.table, **{"v(xdut.xcore.xsa15.sob)": [1.2] * len(self.table["time"])})
        with self.assertRaises(BenchError):
            sram.release_ps(table, 1, self.vdd)

    def test_vref_error_needs_two_reads(self):
        with self.assertRaises(BenchError):
            sram.vref_error_mv(self.table, self.ops[:2], self.vdd)


class Tables(unittest.TestCase):
    def test_garbled(self):
        for name in ("table_garbled.txt", "table_short_row.txt", "table_no_header.txt", "absent.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                sram.read_table(HERE / "cases" / name)


class TrimSearch(unittest.TestCase):
    def test_smallest_passing(self):
        for threshold in range(8):
            tried = []

            def passes(code):
                tried.append(code)
                return code >= threshold
            self.assertEqual(sram.smallest_passing(passes), threshold)
            self.assertLessEqual(len(tried), 4)
            self.assertEqual(tried[0], 0)
            self.assertEqual(len(tried) == 1, threshold == 0)

    def test_none_passes(self):
        self.assertIsNone(sram.smallest_passing(lambda code: False))

    def test_procedure_takes_the_larger_in_both_orders(self):
        self.assertEqual(sram.procedure_code(2, 5), (6, 0))
        self.assertEqual(sram.procedure_code(5, 2), (6, 0))

    def test_guard_saturates_with_flag(self):
        self.assertEqual(sram.procedure_code(6, 3), (7, 0))
        self.assertEqual(sram.procedure_code(7, 0), (7, 1))
        self.assertEqual(sram.procedure_code(0, 7), (7, 1))

    def test_no_code_fails(self):
        for cold, hot in ((None, 3), (3, None), (None, None)):
            with self.subTest(cold=cold, hot=hot), self.assertRaises(BenchError):
                sram.procedure_code(cold, hot)


class Patterns(unittest.TestCase):
    def test_checkerboard(self):
        self.assertEqual(sram.checkerboard(0), 0xAAAA)
        self.assertEqual(sram.checkerboard(1), 0x5555)
        self.assertEqual(sram.checkerboard(0, inverse=True), 0x5555)

    def test_report_refuses_missing(self):
        with self.assertRaises(BenchError):
            sram.report({"access_ns": float("nan")})


class NgspiceLog(unittest.TestCase):
    def test_operating_point_fallback_fails(self):
        problems = sram.log_problems((HERE / "cases" / "ngspice_op_fallback.log").read_text())
        self.assertEqual(problems, ["Note: Transient op started"])

    def test_gmin_stepping_that_converges_passes(self):
        self.assertEqual(sram.log_problems((HERE / "cases" / "ngspice_clean.log").read_text()), [])

    def test_singular_matrix_fails(self):
        self.assertTrue(sram.log_problems("Warning: singular matrix:  check node n1\n"))

    def test_ic_on_missing_node_fails(self):
        problems = sram.log_problems((HERE / "cases" / "ngspice_ic_missing.log").read_text())
        self.assertEqual(problems, ["Warning : IC on non-existent node - xdut.xcore.xarr.xr0c0.q, ignored"])



if __name__ == "__main__":
    unittest.main()
