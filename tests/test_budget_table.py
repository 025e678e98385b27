"""Tests of the simulation budget table: sums of each bench's ngspice runs from a made-up run folder."""

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "doc"))
import budget_table  # noqa: E402
from budget_table import BudgetError  # noqa: E402

CASE = HERE / "cases" / "budget_run"


class Budget(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASE, self.folder / "case")
        self.case = self.folder / "case"
        # the deck without a CPU time ran 90 s by its files
        deck = self.case / "run" / "spec" / "vref_settle" / "slow"
        os.utime(deck / "run.log.cmd", (1000.0, 1000.0))
        os.utime(deck / "run.log", (1090.0, 1090.0))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def lines(self):
        text = budget_table.table(self.case / "run", self.case / "core", "the test case")
        return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in text.splitlines()
                if line.startswith("| ") and not line.startswith("| Bench")}

    def test_known_sums(self):
        lines = self.lines()
        self.assertEqual(lines["march (trim at two temperatures, then six parts)"][:3], ["2", "30.0", "20.0"])
        self.assertEqual(lines["checkerboard, five corners, with trim runs"][:3], ["2", "17.0", "15.0"])
        self.assertEqual(lines["setup_hold, slow and fast"][:3], ["2", "4.0", "2.5"])

    def test_deck_timed_by_its_files(self):
        name = ("codes, powerup, trim_start, sense_trip, vref_settle, retention, write_margin"
                " (3 by wall-clock time)")
        # 300 + 240 + 180 + 30 s of CPU from the benches' lines, the plain decks retention and write_margin
        # 150 + 6 s by ngspice's rusage line, and 90 s by the files, longest 300 s
        self.assertEqual(self.lines()[name][:3], ["7", "16.6", "5.0"])

    def test_cpu_line_before_rusage(self):
        # each bench's log gives ngspice's rusage line at one and a half times its CPU line; the CPU line counts
        self.assertEqual(self.lines()["march (trim at two temperatures, then six parts)"][:3], ["2", "30.0", "20.0"])

    def test_total_and_longest(self):
        lines = self.lines()
        total = [value for key, value in lines.items() if key == "all ngspice runs"][0]
        self.assertEqual(total[0], "18")
        self.assertEqual(total[2], "20.0")

    def test_longest_in_either_order(self):
        march = self.case / "run" / "spec" / "march" / "typ"
        first, second = (march / "part0" / "part0.log"), (march / "part1" / "part1.log")
        text = first.read_text()
        first.write_text(second.read_text())
        second.write_text(text)
        self.assertEqual(self.lines()["march (trim at two temperatures, then six parts)"][:3], ["2", "30.0", "20.0"])

    def test_missing_bench_fails(self):
        shutil.rmtree(self.case / "run" / "spec" / "sense")
        with self.assertRaises(BudgetError):
            self.lines()

    def test_unlisted_bench_fails(self):
        (self.case / "run" / "spec" / "newbench").mkdir()
        with self.assertRaises(BudgetError):
            self.lines()

    def test_log_without_time_or_start_fails(self):
        (self.case / "run" / "spec" / "vref_settle" / "slow" / "run.log.cmd").unlink()
        with self.assertRaises(BudgetError):
            self.lines()

    def test_missing_faults_fail(self):
        shutil.rmtree(self.case / "run" / "faults")
        with self.assertRaises(BudgetError):
            self.lines()

    def test_walls(self):
        self.assertEqual(budget_table.walls(self.case / "ci.log"),
                         {"signoff/core.toml": 31, "signoff/wispram.toml": 3600})

    def test_walls_missing_fail(self):
        (self.case / "ci.log").write_text("nproc: 8\n")
        with self.assertRaises(BudgetError):
            budget_table.walls(self.case / "ci.log")


if __name__ == "__main__":
    unittest.main()
