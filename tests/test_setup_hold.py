"""Known-answer tests of the setup and hold bench: offsets, flop checks, the search and the proof's edges."""

import json
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import setup_hold  # noqa: E402
import sram  # noqa: E402
from setup_hold import Test  # noqa: E402
from sram import BenchError, Op  # noqa: E402


def load_cycles(changed=None):
    """The case's signals sampled at every breakpoint, with some signals replaced or dropped (None)."""
    case = json.loads((HERE / "cases" / "setup_hold_cycles.json").read_text())
    signals = {name: points for name, points in {**case["signals"], **(changed or {})}.items() if points is not None}
    times = sorted({point[0] for points in signals.values() for point in points})
    table = {"time": [t * 1e-9 for t in times]}
    for name, points in signals.items():
        table[name] = [_between(points, t) for t in times]
    tests = [Test(pin, cycle, kind, kind_type, direction, 1e-9 * offset)
             for pin, cycle, kind, kind_type, direction, offset, _, _ in case["tests"]]
    expect = [(1e-9 * measured, passed) for *_, measured, passed in case["tests"]]
    return case["vdd"], table, tests, expect


def _between(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * ((t - t0) / (t1 - t0) if t1 > t0 else 0)
    return points[-1][1]


class Judge(unittest.TestCase):
    def setUp(self):
        self.vdd, self.table, self.tests, self.expect = load_cycles()

    def test_known_answers(self):
        results = setup_hold.judge(self.table, self.tests, self.vdd)
        for (test, offset, passed), (want, should) in zip(results, self.expect):
            with self.subTest(pin=test.pin, cycle=test.cycle):
                self.assertAlmostEqual(offset * 1e12, want * 1e12, delta=1)
                self.assertEqual(passed, should)

    def test_user_delays(self):
        delays = setup_hold.users(self.table, self.vdd)
        self.assertAlmostEqual(delays["a"] * 1e9, 0.8, delta=0.002)
        self.assertAlmostEqual(delays["d"] * 1e9, 1.0, delta=0.002)

    def test_hold_before_the_edge_is_negative(self):
        # a1 falls at 144.85 ns, 0.15 ns before CLK: the hold is -0.15 ns and the flop then takes the new level
        _, table, tests, _ = load_cycles({
            "v(a1)": [[0, 0], [139.95, 0], [140.05, 1.2], [144.8, 1.2], [144.9, 0], [156, 0]],
            "v(aq1)": [[0, 0], [135.3, 0], [135.5, 1.2], [145.3, 1.2], [145.5, 0], [156, 0]]})
        test, offset, passed = setup_hold.judge(table, [tests[4]], self.vdd)[0]
        self.assertAlmostEqual(offset * 1e9, -0.15, delta=0.001)
        self.assertFalse(passed)

    def test_setup_after_the_edge_is_negative(self):
        test, offset, passed = setup_hold.judge(self.table, [self.tests[1]], self.vdd)[0]
        self.assertLess(offset, 0)

    def test_late_output_fails(self):
        # dq3 reaches its level 0.1 ns after write phase 1 has started
        _, table, tests, _ = load_cycles({"v(dq3)": [[0, 0], [135.9, 0], [136.1, 1.2], [156, 1.2]]})
        self.assertFalse(setup_hold.judge(table, [tests[2]], self.vdd)[0][2])

    def test_runt_access_fails(self):
        # CE sampled high but the access latch only reaches 0.5 V, as when CEQ rises inside the start window
        _, table, tests, _ = load_cycles({"v(xtim.act)": [[0, 0], [125.4, 0], [125.6, 1.2], [129, 1.2], [129.1, 0],
                                                          [135.5, 0], [135.7, 0.5], [135.9, 0], [156, 0]]})
        self.assertFalse(setup_hold.judge(table, [tests[0]], self.vdd)[0][2])

    def test_missing_vector_fails(self):
        for name in ("v(xtim.act)", "v(dqb3)", "v(w0en)", "v(clk)"):
            _, table, tests, _ = load_cycles({name: None})
            with self.subTest(name=name), self.assertRaises(BenchError):
                setup_hold.judge(table, tests, self.vdd)

    def test_missing_edge_fails(self):
        _, table, tests, _ = load_cycles({"v(d3)": [[0, 0], [156, 0]]})
        with self.assertRaises(BenchError):
            setup_hold.judge(table, tests, self.vdd)

    def test_garbled_table_fails(self):
        for name in ("table_garbled.txt", "table_short_row.txt", "table_no_header.txt", "absent.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                sram.read_table(HERE / "cases" / name)


def results_for(limit, offsets, kind="d", case=("setup", "rise"), shift=5e-12):
    """Results of tests that pass from a limit up, with pin offsets a little above the source offsets."""
    return [(Test("d0", 1, kind, case[0], case[1], offset), offset + shift, offset >= limit) for offset in offsets]


class Search(unittest.TestCase):
    def test_bracket(self):
        results = results_for(0.12e-9, [-0.5e-9, 0.0, 0.5e-9, 1.0e-9]) + results_for(0.12e-9, [0.1e-9, 0.2e-9, 0.3e-9])
        self.assertEqual(setup_hold.narrow(results)[("d", ("setup", "rise"))], (0.1e-9, 0.2e-9))

    def test_converges_to_the_limit(self):
        for limit in (-0.31e-9, 0.0437e-9, 0.77e-9):
            brackets = {(kind, case): setup_hold.RANGE for kind in setup_hold.PINS for case in setup_hold.CASES}
            results = []
            for round_number in range(setup_hold.ROUNDS):
                tests = setup_hold.plan(brackets, setup_hold.CYCLES, first=round_number == 0)
                results += [(test, test.offset, test.offset >= limit) for test in tests]
                brackets = setup_hold.narrow(results)
            for (kind, case), (low, high) in brackets.items():
                with self.subTest(limit=limit, kind=kind, case=case):
                    self.assertLess(low, limit)
                    self.assertGreaterEqual(high, limit)
                    self.assertLess(high - low, 25e-12)

    def test_never_passes_or_never_fails(self):
        for limit in (2e-9, -2e-9):
            with self.subTest(limit=limit), self.assertRaises(BenchError):
                setup_hold.narrow(results_for(limit, [-0.5e-9, 0.0, 0.5e-9, 1.0e-9]))

    def test_pass_below_fail(self):
        results = results_for(0.0, [-0.5e-9, 0.0, 0.5e-9])
        results.append((Test("d1", 2, "d", "setup", "rise", 0.25e-9), 0.25e-9, False))
        with self.assertRaises(BenchError):
            setup_hold.narrow(results)

    def test_worst_direction_in_both_orders(self):
        for rise, fall in ((0.12e-9, 0.31e-9), (0.31e-9, 0.12e-9)):
            results = []
            for kind in setup_hold.PINS:
                for case in setup_hold.CASES:
                    limit = rise if case[1] == "rise" else fall
                    if case[0] == "hold":
                        limit = -limit
                    results += results_for(limit, [-0.5e-9, -0.31e-9, -0.12e-9, 0.0, 0.12e-9, 0.31e-9, 0.5e-9],
                                           kind, case)
            figures = setup_hold.limits(results, setup_hold.narrow(results))
            with self.subTest(rise=rise, fall=fall):
                self.assertAlmostEqual(figures["setup_d_ns"], 0.315, delta=1e-6)
                self.assertAlmostEqual(figures["hold_ce_ns"], -0.115, delta=1e-6)
                self.assertAlmostEqual(figures["setup_ns"], 0.315, delta=1e-6)
                self.assertAlmostEqual(figures["hold_ns"], -0.115, delta=1e-6)

    def test_every_case_gets_its_slots(self):
        for kind in setup_hold.PINS:
            found = setup_hold.slots(kind, 16)
            with self.subTest(kind=kind):
                self.assertEqual([len(places) for places in found.values()], [4, 4, 4, 4])
                cycles = sorted(cycle for places in found.values() for _, cycle in places)
                self.assertEqual(cycles, list(range(1, 17)))

    def test_grid(self):
        self.assertEqual(setup_hold.grid(0.0, 3.0, 4, ends=True), [0.0, 1.0, 2.0, 3.0])
        self.assertEqual(setup_hold.grid(0.0, 5.0, 4, ends=False), [1.0, 2.0, 3.0, 4.0])


class Stimulus(unittest.TestCase):
    def test_setup_and_hold_levels(self):
        self.assertEqual(Test("d0", 1, "d", "setup", "rise", 0).level, 1)
        self.assertEqual(Test("d0", 1, "d", "setup", "fall", 0).level, 0)
        self.assertEqual(Test("d0", 1, "d", "hold", "rise", 0).level, 0)
        self.assertEqual(Test("d0", 1, "d", "hold", "fall", 0).level, 1)

    def test_moved_edges(self):
        setup = Test("we", 2, "we", "setup", "rise", 0.3e-9)
        hold = Test("a2", 3, "a", "hold", "fall", -0.2e-9)
        changes = setup_hold.changes_of([setup, hold], {"we": 0, "a2": 0})
        self.assertEqual(changes["we"][1:], [(setup_hold.launch(2), 0), (setup_hold.edge(2) - 0.3e-9, 1)])
        self.assertEqual(changes["a2"][1:], [(setup_hold.launch(3), 1), (setup_hold.edge(3) - 0.2e-9, 0)])

    def test_offset_beyond_half_a_period_fails(self):
        with self.assertRaises(BenchError):
            setup_hold.changes_of([Test("d0", 1, "d", "setup", "rise", 4.9e-9)], {"d0": 0})

    def test_proof_moves_one_edge_a_cycle(self):
        offsets = {(kind, kind_type, direction): 0.5e-9 for kind in setup_hold.PINS
                   for kind_type, direction in setup_hold.CASES}
        offsets |= {("d", "setup", "rise"): 0.25e-9, ("d", "setup", "fall"): -0.15e-9,
                    ("d", "hold", "rise"): 0.05e-9, ("d", "hold", "fall"): 0.1e-9}
        changes = setup_hold.proof_changes([Op("w", 0, 0x0001), Op("w", 0, 0x0002)], offsets)
        first, second = setup_hold.edge(0), setup_hold.edge(1)
        # d0 moves its setup edge, d1 its hold edge; the other edge stays on the falling edge of CLK
        self.assertEqual(changes["d0"], [(setup_hold.launch(0), 0), (first - 0.25e-9, 1),
                                         (setup_hold.launch(1), 1), (second + 0.15e-9, 0)])
        self.assertEqual(changes["d1"], [(setup_hold.launch(0), 0), (first + 0.05e-9, 1),
                                         (setup_hold.launch(1), 1), (second + 0.1e-9, 0)])
        # CE moves its setup edge in even cycles and its hold edge in odd ones
        self.assertEqual(changes["ce"], [(setup_hold.launch(0), 0), (first - 0.5e-9, 1),
                                         (setup_hold.launch(1), 1), (second + 0.5e-9, 0)])

    def test_proof_meets_every_case(self):
        met = set()
        for cycle, op in enumerate(setup_hold.proof_ops()):
            for pin, level in setup_hold.sampled(op).items():
                kind = setup_hold.KIND[pin]
                # an idle cycle proves only CE, data counts only when written, and only word 0 has a whole row of cells
                if op.kind == "i" and kind != "ce" or kind == "d" and (op.kind != "w" or op.address != 0):
                    continue
                side = setup_hold.moved_side(pin, cycle)
                direction = ("rise" if level else "fall") if side == "setup" else ("fall" if level else "rise")
                met.add((kind, side, direction))
        self.assertEqual(met, {(kind, kind_type, direction) for kind in setup_hold.PINS
                               for kind_type, direction in setup_hold.CASES})

    def test_proof_offset_beyond_half_a_period_fails(self):
        offsets = {(kind, kind_type, direction): 4.9e-9 for kind in setup_hold.PINS
                   for kind_type, direction in setup_hold.CASES}
        with self.assertRaises(BenchError):
            setup_hold.proof_changes([Op("w", 0, 0)], offsets)

    def test_proof_samples(self):
        self.assertEqual(setup_hold.sampled(Op("i", 3, 0))["ce"], 0)
        self.assertEqual(setup_hold.sampled(Op("i", 3, 0))["we"], 1)
        self.assertEqual(setup_hold.sampled(Op("r", 3, 0))["we"], 0)
        self.assertEqual([setup_hold.sampled(Op("w", 5, 0))[f"a{n}"] for n in range(4)], [1, 0, 1, 0])
        reads = sram.expected_reads(setup_hold.proof_ops())
        self.assertEqual([(address, word) for _, address, word in reads], [(0, 0xAAAA), (15, 0xFFFF), (0, 0x5555)])


if __name__ == "__main__":
    unittest.main()
