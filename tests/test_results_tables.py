"""Tests of the run reader and of the results tables, on the made-up run in tests/cases/results_run."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import results_tables  # noqa: E402
from run_figures import RunError, Values, printed  # noqa: E402

WISPRAM = results_tables.Config(ROOT / "signoff" / "wispram.toml")
CORE = results_tables.Config(ROOT / "signoff" / "core.toml")
PENDING = results_tables.read_pending(CASES / "results_pending")


def table_line(text, label):
    """The cells of the table line that starts with the label."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == label:
            return cells
    raise AssertionError(f"no line {label!r} in\n{text}")


class Copy:
    """A copy of the made-up run in a temporary folder, to break one thing in."""

    def __init__(self):
        self.work = Path(tempfile.mkdtemp())
        self.folder = self.work / "run"
        shutil.copytree(CASES / "results_run", self.folder)
        self.values = self.folder / "spec" / "values.csv"

    def lines(self):
        return self.values.read_text().splitlines()

    def write(self, lines):
        self.values.write_text("\n".join(lines) + "\n")

    def run(self):
        return results_tables.Run(self.folder, WISPRAM, PENDING)

    def tables(self):
        return results_tables.tables(self.run(), results_tables.Run(CASES / "results_core", CORE, PENDING), "the test case")

    def close(self):
        shutil.rmtree(self.work)


class Reader(unittest.TestCase):
    def test_printed(self):
        found = printed(CASES / "results_run" / "spec" / "checkerboard" / "slow" / "command.log")
        self.assertEqual({name: found[name] for name in ("access_ns", "energy_pj", "code", "stage_sae_ns")},
                         {"access_ns": 3.1, "energy_pj": 3.0, "code": 2.0, "stage_sae_ns": 1.9})
        self.assertEqual(len(found), 24)

    def test_name_not_printed_fails(self):
        found = printed(CASES / "results_run" / "spec" / "march" / "typ" / "command.log")
        with self.assertRaisesRegex(RunError, "no line 'access_ns = number'"):
            found["access_ns"]

    def test_garbled_log_fails(self):
        with self.assertRaisesRegex(RunError, r"results_garbled.log:3: '3..5' is not a number"):
            printed(CASES / "results_garbled.log")

    def test_missing_log_fails(self):
        with self.assertRaises(RunError):
            printed(CASES / "results_run" / "spec" / "checkerboard" / "corner" / "command.log")

    def test_values(self):
        values = Values(CASES / "results_run" / "spec" / "values.csv")
        self.assertEqual(values.at("write_margin", "slow"), [120.5, 250.5])
        self.assertEqual(len(values.at("function_mismatch", "typ")), 10)
        self.assertEqual(values.corners("dr4_code0"), ["slow", "sf"])
        self.assertEqual(values.single("retention", "fast"), 3.0)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(RunError, r"results_values_garbled.csv:3: '2O0.0' is not a number"):
            Values(CASES / "results_values_garbled.csv")

    def test_unread_place_fails(self):
        with self.assertRaisesRegex(RunError, r"results_values_where.csv:3: can't read"):
            Values(CASES / "results_values_where.csv")

    def test_missing_values_fail(self):
        with self.assertRaises(RunError):
            Values(CASES / "results_run" / "values.csv")


class Figures(unittest.TestCase):
    def setUp(self):
        self.copy = Copy()

    def tearDown(self):
        self.copy.close()

    def test_known_answers(self):
        blocks = self.copy.tables()
        macro, review = blocks["README.md"]["macro"], blocks["README.md"]["review"]
        timing, swing = blocks["doc/datasheet.md"]["timing"], blocks["doc/datasheet.md"]["swing"]

        # a row's figures, printed ones in brackets, and dashes where no row judges
        self.assertEqual(table_line(macro, "swing_low: smallest read-0 swing, mV")[2:7],
                         ["200.0", "210.0", "220.0", "190.0", "180.0"])
        self.assertEqual(table_line(macro, "access: CLK to valid Q, ns")[1:],
                         ["at most 5 (stretch 3.5)", "(2.000)", "3.100", "(1.500)", "(2.500)", "(2.600)", "extracted",
                          "met, stretch met"])
        self.assertEqual(table_line(swing, "swing at code 0")[1:6], ["(195.0)", "190.0", "(205.0)", "185.0", "(175.0)"])
        self.assertEqual(table_line(timing, "tACC, short read at code 0 (model bench)")[1:6],
                         ["(1.900)", "(3.000)", "(1.400)", "(2.400)", "(2.500)"])
        self.assertEqual(table_line(timing, "tSU, setup of CE, WE, A, D")[1:6], ["-", "-0.050", "-0.020", "-", "-"])
        self.assertIn("Figures in brackets are printed by the bench", macro)

        # the code that the procedure chose, the march's cycles and the core run's figure in ns
        self.assertEqual(table_line(swing, "smallest read-0 swing at SAE, code 2")[1], "200.0")
        self.assertEqual(table_line(macro, "march_typ: March C- fails, whole array")[2], "0 (166 cycles in 6 parts)")
        self.assertEqual(table_line(timing, "replica bit line to half supply after RWL, code 0, replica column alone")[1:6],
                         ["0.120", "0.180", "0.090", "-", "-"])

        # energy by block: a read / a write at each corner, the blocks summed into their plan's line
        energy = blocks["README.md"]["energy"]
        self.assertEqual(table_line(energy, "timing, replica, SAE and PREB drivers")[1:3], ["0.35 / 0.35", "0.735 / 0.735"])
        self.assertEqual(table_line(energy, "total")[2:7],
                         ["3.500 / 3.500", "3.000 / 3.000", "4.500 / 4.500", "3.100 / 3.100", "3.200 / 3.200"])
        self.assertEqual(table_line(timing, "CLK to SAE at half supply")[1:6], ["(1.200)", "(1.900)", "(0.850)", "(1.700)", "(1.600)"])

        # several rows in one line, and each kind of status
        self.assertEqual(table_line(review, "dr6_idle, dr6_errors, dr6_states_set")[1:5], ["at most 0", "-", "0, 0, 0", "0, 0, 0"])
        self.assertEqual(table_line(review, "dr2_trip, mV")[1], "-10 to 10")
        self.assertEqual(table_line(macro, "retention: standby current, uA")[-1], "met, stretch missed")
        self.assertEqual(table_line(macro, "function: checkerboard errors (over 31 real cells)")[-1], "missed")
        self.assertEqual(table_line(review, "retention_periphery, uA")[-1], "missed, pending")
        self.assertIn("Row retention_periphery is pending in signoff/pending: test case: the periphery draws more than its line.",
                      review)

        # the standby table and the lines against the specification
        standby = blocks["doc/datasheet.md"]["standby"]
        self.assertEqual(table_line(standby, "total")[:2], ["total", "3.000"])
        specification = blocks["doc/datasheet.md"]["specification"]
        self.assertEqual(table_line(specification, "checkerboard at typical and every corner, March C- at typical")[1:],
                         ["at most 0 errors", "3 errors", "missed, extracted"])
        self.assertEqual(table_line(specification, "read-0 swing at SAE, every corner")[1:3], ["150 to 450 mV", "180.0 to 280.0 mV"])
        self.assertEqual(table_line(specification, "self-test bench, reset test, flow violations and slack")[2],
                         "0, 0, 0, 0.250 ns, 0.050 ns")

    def test_three_sigma_takes_the_first(self):
        run = self.copy.run()
        self.assertEqual(run.figure("write_margin", "slow"), 120.5)
        self.assertEqual(table_line(self.copy.tables()["README.md"]["macro"],
                                    "write_margin: mean - 3 sigma of 40 samples, mV")[3], "120.5")

    def test_three_sigma_upside_down_fails(self):
        lines = self.copy.lines()
        spread = [index for index, line in enumerate(lines) if line.startswith("write_margin,")]
        lines[spread[0]], lines[spread[1]] = lines[spread[1]], lines[spread[0]]
        self.copy.write(lines)
        with self.assertRaisesRegex(RunError, "mean - 3 sigma, then mean \\+ 3 sigma"):
            self.copy.run().figure("write_margin", "slow")

    def test_worst_sample_in_either_order(self):
        self.assertEqual(self.copy.run().figure("function_mismatch", "typ"), 2)
        lines = self.copy.lines()
        samples = [line for line in lines if line.startswith("function_mismatch,")]
        self.copy.write([line for line in lines if line not in samples] + samples[::-1])
        self.assertEqual(self.copy.run().figure("function_mismatch", "typ"), 2)
        self.assertEqual(table_line(self.copy.tables()["README.md"]["macro"],
                                    "function_mismatch: errors, 10 samples")[2:4], ["2, worst of 10", "-"])

    def test_equal_samples(self):
        self.copy.write([line.replace("typ sample 4,2.0", "typ sample 4,0.0") for line in self.copy.lines()])
        self.assertEqual(table_line(self.copy.tables()["README.md"]["macro"], "function_mismatch: errors, 10 samples")[2:4],
                         ["0 in each", "-"])

    def test_order_of_lines_does_not_matter(self):
        first = self.copy.tables()
        lines = self.copy.lines()
        spread = [line for line in lines if line.startswith("write_margin,")]
        others = [line for line in lines[1:] if line not in spread]
        self.copy.write([lines[0]] + others[::-1] + spread)
        self.assertEqual(self.copy.tables(), first)

    def test_missing_row_fails(self):
        self.copy.write([line for line in self.copy.lines() if not line.startswith("dr2_read1,")])
        with self.assertRaisesRegex(RunError, "has no row dr2_read1"):
            self.copy.tables()

    def test_row_without_a_line_fails(self):
        config = results_tables.Config(results_tables.ROOT / "signoff" / "wispram.toml")
        self.assertEqual(results_tables.unlisted(config, results_tables.MACRO + results_tables.REVIEW), [])
        short = [line for line in results_tables.REVIEW if "retention_wake_read" not in line.rows]
        self.assertEqual(results_tables.unlisted(config, results_tables.MACRO + short), ["retention_wake_read"])

    def test_missing_corner_fails(self):
        self.copy.write([line for line in self.copy.lines() if not line.startswith("swing_low,fs,")])
        with self.assertRaisesRegex(RunError, "holds row swing_low at typ, slow, fast, sf, and the configuration"):
            self.copy.tables()

    def test_garbled_value_fails(self):
        self.copy.write([line.replace("energy,typ,3.5,", "energy,typ,3.S,") for line in self.copy.lines()])
        with self.assertRaisesRegex(RunError, "'3.S' is not a number"):
            self.copy.tables()

    def test_missing_log_fails(self):
        (self.copy.folder / "spec" / "codes" / "fast" / "command.log").unlink()
        with self.assertRaisesRegex(RunError, "codes/fast/command.log"):
            self.copy.tables()

    def test_figure_not_printed_fails(self):
        log = self.copy.folder / "spec" / "checkerboard" / "fs" / "command.log"
        log.write_text(log.read_text().replace("energy_pj", "energy_fj"))
        with self.assertRaisesRegex(RunError, "no line 'energy_pj = number'"):
            self.copy.tables()

    def test_unit_changed_fails(self):
        self.copy.write([line.replace(",uA,", ",nA,") if line.startswith("retention_array,") else line
                         for line in self.copy.lines()])
        with self.assertRaisesRegex(RunError, "retention_array in 'nA'"):
            self.copy.tables()


class Documents(unittest.TestCase):
    def setUp(self):
        copy = Copy()
        self.blocks = copy.tables()
        copy.close()

    def test_documents_take_every_table(self):
        for document, blocks in self.blocks.items():
            text = (ROOT / document).read_text()
            written = results_tables.rewrite(text, blocks, document)
            for name, block in blocks.items():
                self.assertIn(f"<!-- results: {name} -->\n{block}<!-- end results -->", written)
            outside = results_tables.BLOCK.sub("", written)
            self.assertEqual(outside, results_tables.BLOCK.sub("", text))
            self.assertEqual(results_tables.rewrite(written, blocks, document), written)

    def test_markers_must_match(self):
        blocks = {"one": "\ntable\n", "two": "\ntable\n"}
        good = "<!-- results: one -->\nold\n<!-- end results -->\ntext\n<!-- results: two -->\n<!-- end results -->\n"
        self.assertIn("text", results_tables.rewrite(good, blocks))
        for broken in (good.replace("<!-- results: two -->\n<!-- end results -->\n", ""),
                       good.replace("results: two", "results: one"),
                       good.replace("old\n<!-- end results -->", "old"),
                       good + "<!-- results: three -->\n<!-- end results -->\n"):
            with self.assertRaises(RunError):
                results_tables.rewrite(broken, blocks)

    def test_script_fails_without_a_run(self):
        readme = (ROOT / "README.md").read_text()
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "results_tables.py"), str(CASES / "no_run"),
                               str(CASES / "results_core"), "the test case"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stderr, r"^results_tables: .*no_run/spec/values.csv")
        self.assertEqual((ROOT / "README.md").read_text(), readme)


if __name__ == "__main__":
    unittest.main()
