"""Tests of the model bench: its fits, the trip, the read access and the model wrapper's output."""

import json
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "benches"))
import model  # noqa: E402
import sram  # noqa: E402
from sram import BenchError, Op  # noqa: E402

VDD = 1.2


def ramp_table(signals, times):
    """A table sampled at the given times from signals given as breakpoint lists [(time, level)]."""
    def at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * ((time - t0) / (t1 - t0) if t1 > t0 else 0)
        return points[-1][1] if time > points[-1][0] else points[0][1]
    table = {"time": list(times)}
    for name, points in signals.items():
        table[name] = [at(points, time) for time in times]
    return table


class Fit(unittest.TestCase):
    def test_line_through_points(self):
        zero, slope = model.line_fit([0, 3, 7], [0.5, 0.65, 0.85])
        self.assertAlmostEqual(zero, 0.5)
        self.assertAlmostEqual(slope, 0.05)

    def test_least_squares(self):
        zero, slope = model.line_fit([0, 1, 2], [0.0, 2.0, 1.0])
        self.assertAlmostEqual(slope, 0.5)
        self.assertAlmostEqual(zero, 0.5)

    def test_one_code_fails(self):
        with self.assertRaises(BenchError):
            model.line_fit([3, 3], [1.0, 2.0])


class Trip(unittest.TestCase):
    def test_midway(self):
        self.assertAlmostEqual(model.trip_margin([(130.0, True), (140.0, True), (150.0, False), (160.0, False)]), 145.0)

    def test_not_bracketed(self):
        with self.assertRaises(BenchError):
            model.trip_margin([(130.0, True), (140.0, True)])

    def test_crossed_decisions(self):
        with self.assertRaises(BenchError):
            model.trip_margin([(130.0, False), (150.0, True), (160.0, False)])


class ReadAccess(unittest.TestCase):
    """Three reads of word 0; every Q bit settles 1.5 ns, 1.6 ns and 1.8 ns after the edge, bit 5 last by 0.1 ns."""

    def setUp(self):
        self.ops = model.read_ops()
        self.settle = {0: 1.5e-9, 3: 1.6e-9, 7: 1.8e-9}
        self.table = self.build()

    def build(self, late=None):
        """late: {code: extra delay of bit 5 in that read}."""
        late = {code: 0.1e-9 for code in model.CODES} | (late or {})
        word = model.BACKGROUND[model.WORD]
        end = sram.edge_time(len(self.ops) + 1)
        clock = [(0.0, 0.0)]
        for cycle in range(len(self.ops) + 1):
            rise = sram.edge_time(cycle)
            clock += [(rise - 50e-12, 0.0), (rise + 50e-12, VDD), (rise + 5e-9 - 50e-12, VDD), (rise + 5e-9 + 50e-12, 0.0)]
        signals = {"v(clk)": clock + [(end, 0.0)]}
        reads = [(cycle, op.trim) for cycle, op in enumerate(self.ops) if op.kind == "r"]
        for bit in range(sram.BITS):
            level = 1 - (word >> bit & 1)
            points = [(0.0, level * VDD)]
            for cycle, code in reads:
                change = sram.edge_time(cycle) + self.settle[code] + (late[code] if bit == 5 else 0.0)
                points += [(change - 0.2e-9, level * VDD), (change, (1 - level) * VDD)]
                level = 1 - level
            signals[f"v(q{bit})"] = points + [(end, level * VDD)]
        times = sorted({t for points in signals.values() for t, _ in points} | {sram.edge_time(c) for c in range(8)})
        return ramp_table(signals, [t for t in times if t <= end])

    def test_known_access(self):
        found = model.read_access(self.table, self.ops, VDD, model.BACKGROUND)
        self.assertEqual(sorted(found), list(model.CODES))
        for code in model.CODES:
            # the last bit reaches 10 % of its final level 20 ps before it ends its ramp
            self.assertAlmostEqual(found[code], self.settle[code] + 0.1e-9 - 0.02e-9, delta=2e-12)

    def test_bit_past_the_cycle(self):
        # bit 5 of the code 3 read moves 11 ns after its edge, in the write cycle that follows
        table = self.build(late={3: 11e-9 - self.settle[3]})
        found = model.read_access(table, self.ops, VDD, model.BACKGROUND)
        self.assertIsNone(found[3])
        self.assertAlmostEqual(found[0], self.settle[0] + 0.08e-9, delta=2e-12)
        self.assertAlmostEqual(found[7], self.settle[7] + 0.08e-9, delta=2e-12)

    def test_bit_that_holds(self):
        # Q3 stays high, so it is wrong in the code 3 read and never moves in the other two
        self.table["v(q3)"] = [VDD] * len(self.table["time"])
        found = model.read_access(self.table, self.ops, VDD, model.BACKGROUND)
        self.assertEqual(found, {code: None for code in model.CODES})

    def test_bit_short_of_its_level(self):
        # Q3 ends the code 3 read at 20 % of VDD, outside the 10 % band around 0 V
        times, values = self.table["time"], self.table["v(q3)"]
        begin, end = sram.edge_time(2), sram.edge_time(3)
        self.table["v(q3)"] = [max(value, 0.2 * VDD) if begin < time <= end else value
                               for time, value in zip(times, values)]
        found = model.read_access(self.table, self.ops, VDD, model.BACKGROUND)
        self.assertIsNone(found[3])
        self.assertIsNotNone(found[0])

    def test_missing_bit_fails(self):
        del self.table["v(q9)"]
        with self.assertRaises(BenchError):
            model.read_access(self.table, self.ops, VDD, model.BACKGROUND)

    def test_no_clock_edge_fails(self):
        self.table["v(clk)"] = [0.0] * len(self.table["time"])
        with self.assertRaises(BenchError):
            model.read_access(self.table, self.ops, VDD, model.BACKGROUND)


class Ops(unittest.TestCase):
    def test_every_read_flips_every_bit(self):
        ops = model.read_ops()
        reads = sram.expected_reads(ops, model.BACKGROUND)
        self.assertEqual([ops[cycle].trim for cycle, _, _ in reads], list(model.CODES))
        words = [model.BACKGROUND[model.WORD] ^ 0xFFFF] + [word for _, _, word in reads]
        for before, after in zip(words, words[1:]):
            self.assertEqual(before ^ after, 0xFFFF)

    def test_write_then_read(self):
        self.assertEqual([op.kind for op in model.read_ops()], ["r", "w", "r", "w", "r"])


class Amplifier(unittest.TestCase):
    """Each slot fires SAE 4.4 ns in. A read 0 moves the latch node 0.30 ns after SAE and Q settles 0.23 ns later; a
    read 1 takes 0.35 ns and 0.32 ns. The trip levels read 0 at 140 and 130 mV and 1 from 120 mV down."""

    SWINGS = {0: 200.0, 3: 240.0, 7: 290.0}
    TRIPS = [140.0, 130.0, 120.0, 110.0, 100.0]

    def build(self, wrong_read=False):
        slots = model.amplifier_slots()
        starts = [10e-9 + index * model.AMPLIFIER_SLOT for index in range(len(slots))]
        sae, bl, q, qlb = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VDD)], [(0.0, 0.0)]
        level, trips = 1, iter(self.TRIPS)
        for start, (kind, figure) in zip(starts, slots):
            fire = start + model.AMPLIFIER_RELEASE + model.FIRE_AFTER_RELEASE
            sae += [(fire - 50e-12, 0.0), (fire + 50e-12, VDD), (fire + 2e-9, VDD), (fire + 2.1e-9, 0.0)]
            swing = self.SWINGS[figure] if kind == "read0" else next(trips) if kind == "trip" else 0.0
            bl += [(start + 3.4e-9, VDD), (start + 3.6e-9, VDD - swing / 1000), (fire + 1e-9, VDD - swing / 1000),
                   (fire + 1.5e-9, VDD)]
            new = 0 if kind == "read0" or (kind == "trip" and swing > 125) else 1
            if kind == "read0" and wrong_read:
                new = 1
            if new != level:
                latch, out = (0.30e-9, 0.20e-9) if new == 0 else (0.35e-9, 0.30e-9)
                qlb += [(fire + latch - 50e-12, 0.0 if level else VDD), (fire + latch + 50e-12, 0.0 if new else VDD)]
                q += [(fire + latch + 50e-12, level * VDD), (fire + latch + 50e-12 + out, new * VDD)]
                level = new
        end = starts[-1] + model.AMPLIFIER_SLOT
        signals = {"v(sae)": sae + [(end, 0.0)], "v(bl0)": bl + [(end, VDD)], "v(q)": q + [(end, level * VDD)],
                   "v(xsa.qlb)": qlb + [(end, 0.0 if level else VDD)]}
        times = sorted({time for points in signals.values() for time, _ in points})
        return ramp_table(signals, [time for time in times if time <= end]), slots, starts

    def test_known_answer(self):
        table, slots, starts = self.build()
        found = model.amplifier_times(table, slots, starts, VDD)
        for code in model.CODES:
            self.assertAlmostEqual(found["reached"][code], self.SWINGS[code], places=6)
            resolve, out = found["read0"][code]
            self.assertAlmostEqual(resolve, 0.30e-9, delta=1e-13)
            self.assertAlmostEqual(out, 0.05e-9 + 0.9 * 0.20e-9, delta=1e-13)
        resolve, out = found["read1"]
        self.assertAlmostEqual(resolve, 0.35e-9, delta=1e-13)
        self.assertAlmostEqual(out, 0.05e-9 + 0.9 * 0.30e-9, delta=1e-13)
        self.assertAlmostEqual(found["margin"], 125.0)

    def test_wrong_read_fails(self):
        table, slots, starts = self.build(wrong_read=True)
        with self.assertRaises(BenchError):
            model.amplifier_times(table, slots, starts, VDD)


def model_output(name):
    return (CASES / name).read_text()


class ModelOutput(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(model.parse_model(model_output("model_reads.log")), {0: 1.8123, 3: 1.9012, 7: 2.05})

    def test_unknown_read(self):
        # low swing at code 0: the model notes it and Q goes X in the untimed read, so it stays X
        self.assertEqual(model.parse_model(model_output("model_reads_x.log")), {0: None, 3: 2.05, 7: 2.25})

    def test_late_reads(self):
        # Q does not move within the cycle at codes 3 and 7, so it holds the word before
        self.assertEqual(model.parse_model(model_output("model_reads_late.log")), {0: 4.6, 3: None, 7: None})

    def test_wrong_word(self):
        text = model_output("model_reads.log").replace("q=5555", "q=5575")
        self.assertEqual(model.parse_model(text), {0: 1.8123, 3: None, 7: 2.05})

    def test_garbled_line(self):
        with self.assertRaises(BenchError):
            model.parse_model(model_output("model_reads_garbled.log"))

    def test_garbled_note(self):
        text = "wispram_model_tb.dut: access at 1,45 ns: TRIM 000\n" + model_output("model_reads.log")
        with self.assertRaises(BenchError):
            model.parse_model(text)

    def test_held_word(self):
        # Q cannot hold the expected word unmoved, since every read flips every bit
        with self.assertRaises(BenchError):
            model.parse_model(model_output("model_reads.log").replace("ns=2.0500", "ns=none"))

    def test_missing_code(self):
        text = "\n".join(line for line in model_output("model_reads.log").splitlines() if "code=7" not in line)
        with self.assertRaises(BenchError):
            model.parse_model(text)

    def test_repeated_code(self):
        text = model_output("model_reads.log").replace("code=7", "code=3")
        with self.assertRaises(BenchError):
            model.parse_model(text)

    def test_unfinished(self):
        with self.assertRaises(BenchError):
            model.parse_model(model_output("model_reads.log").replace("model done", ""))


class ModelWindow(unittest.TestCase):
    """The wrapper in Icarus counts a read that settles after the falling edge but before the next rising edge, as
    the transistor bench does, and none that settles later."""

    def parameters(self, out):
        # access at code 0 is 1 + 1 + 1 + 1 + 1 + out ns, and each code adds 10 ps
        figures = {name: 1.0 for name in model.PARAMETERS}
        figures |= {"T_TRIM_STEP": 0.01, "T_OUT": out, "SWING0_MV": 300.0, "SWING_STEP_MV": 10.0,
                    "MARGIN_MV": 100.0, "T_SETUP": 0.0, "T_HOLD": 0.0}
        return figures

    def run_model(self, out):
        with tempfile.TemporaryDirectory() as folder:
            return model.run_model(self.parameters(out), Path(folder))

    def test_read_after_the_falling_edge(self):
        found = self.run_model(2.0)
        for code, expected in ((0, 7.0), (3, 7.03), (7, 7.07)):
            self.assertAlmostEqual(found[code], expected, places=3)

    def test_read_past_the_next_edge(self):
        self.assertEqual(self.run_model(6.0), {0: None, 3: None, 7: None})


class Agreement(unittest.TestCase):
    def setUp(self):
        self.cases = json.loads((CASES / "model_agreement.json").read_text())["cases"]

    def accesses(self, case):
        return ({int(code): value for code, value in case["transistors"].items()},
                {int(code): value for code, value in case["model"].items()})

    def test_known_answers(self):
        for name, case in self.cases.items():
            if case.get("fails"):
                continue
            with self.subTest(name):
                errors = model.agreement(*self.accesses(case))
                self.assertEqual(sorted(errors), [int(code) for code in case["errors"]])
                for code, value in case["errors"].items():
                    self.assertAlmostEqual(errors[int(code)], value, places=9)
                self.assertAlmostEqual(max(errors.values()), case["worst"], places=9)

    def test_nothing_to_compare(self):
        for name, case in self.cases.items():
            if not case.get("fails"):
                continue
            with self.subTest(name), self.assertRaises(BenchError):
                model.agreement(*self.accesses(case))

    def test_every_branch_covered(self):
        kinds = set()
        for case in self.cases.values():
            transistors, modelled = self.accesses(case)
            for code in set(transistors) & set(modelled):
                kinds.add((transistors[code] is None, modelled[code] is None))
        self.assertEqual(kinds, {(False, False), (False, True), (True, False), (True, True)})


if __name__ == "__main__":
    unittest.main()
