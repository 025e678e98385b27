"""Tests of the trip bench: its search, its stimulus, and its deck around a reduced array."""

import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import reduced  # noqa: E402
import sense_trip  # noqa: E402
from sense_trip import STEP  # noqa: E402
from sram import BenchError  # noqa: E402

CASE = HERE / "cases" / "reduced_array.spice"
BIT0 = {(0, 0), (1, 0), (2, 0)}


def threshold(trip_a, trip_b, runs):
    """A stand-in for the simulation: each test reads 1 above its trip level, and the level lands on its step."""
    def decide(name, step_a, step_b):
        runs.append((name, step_a, step_b))
        return {"a": (step_a * STEP, step_a * STEP > trip_a), "b": (step_b * STEP, step_b * STEP > trip_b)}
    return decide


def searched(trip_a, trip_b):
    runs, search = [], sense_trip.Search()
    search.run(threshold(trip_a, trip_b, runs))
    return search, runs


def pwl_points(text):
    words = text[len("pwl("):-1].split()
    return [(float(time[:-1]) * 1e-12, float(value)) for time, value in zip(words[::2], words[1::2])]


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


class Search(unittest.TestCase):
    def test_each_trip_found_to_half_a_step(self):
        for trips in [(-7.7e-3, 3.1e-3), (-32e-3, 12e-3), (0.2e-3, 0.2e-3), (-98e-3, 96e-3), (22e-3, -22e-3)]:
            search, _ = searched(*trips)
            for test, trip in zip(sense_trip.TESTS, trips):
                found, monotonic = search.trip(test)
                self.assertTrue(monotonic, trips)
                self.assertLessEqual(abs(found - trip), STEP / 2, trips)

    def test_runs_inside_the_window(self):
        _, runs = searched(-7.7e-3, 3.1e-3)
        self.assertEqual(runs[:2], [("bracket_low", -4, 4), ("bracket_high", 4, -4)])
        self.assertEqual(len(runs), 5)

    def test_runs_outside_the_window(self):
        _, runs = searched(-32e-3, 12e-3)
        self.assertLessEqual(len(runs), 7)
        self.assertEqual(len({name for name, _, _ in runs}), len(runs))

    def test_bracketed_test_repeats_its_zero(self):
        _, runs = searched(12e-3, 44e-3)
        self.assertEqual(runs[-1], ("search4", 2, 9))

    def test_line_reading_one_everywhere(self):
        search, runs = searched(-120e-3, 0)
        self.assertIn(-sense_trip.REACH, [step_a for _, step_a, _ in runs])
        with self.assertRaisesRegex(BenchError, "test a read 1 at every level down to -100 mV"):
            search.trip("a")

    def test_line_reading_zero_everywhere(self):
        search, _ = searched(0, 120e-3)
        with self.assertRaisesRegex(BenchError, "test b read 0 at every level up to 100 mV"):
            search.trip("b")

    def test_zero_above_one(self):
        search = sense_trip.Search()
        search.run(lambda name, step_a, step_b: {"a": (step_a * STEP, step_a < 0), "b": (step_b * STEP, step_b > 0)})
        trip, monotonic = search.trip("a")
        self.assertFalse(monotonic)
        self.assertAlmostEqual(trip, 0)
        self.assertTrue(search.trip("b")[1])


class Stimulus(unittest.TestCase):
    def setUp(self):
        self.preb, self.sae = (pwl_points(sense_trip.pwl(points)) for points in sense_trip.controls(1.2))
        self.current = pwl_points(sense_trip.pwl(sense_trip.line_current((1e-6, 2e-6, 3e-6))))

    def test_pulses_in_read0_and_both_tests(self):
        middle = (sense_trip.PULSE[1] + sense_trip.PULSE[2]) / 2
        found = [level(self.current, cycle * sense_trip.CYCLE + middle) for cycle in range(4)]
        self.assertEqual([round(value * 1e6, 9) for value in found], [1, 2, 0, 3])

    def test_pulse_charge(self):
        charge = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(self.current, self.current[1:]))
        self.assertAlmostEqual(charge / 6e-6, sense_trip.PULSE_CHARGE_TIME, delta=1e-15)

    def test_line_floats_from_release_to_sense(self):
        for cycle in range(4):
            start = cycle * sense_trip.CYCLE
            self.assertEqual(level(self.preb, start + sense_trip.PULSE[0]), 1.2)
            self.assertEqual(level(self.sae, start + sense_trip.PULSE[-1]), 0)
            self.assertAlmostEqual(level(self.sae, start + sense_trip.LEVEL_AT), 0)
            self.assertEqual(level(self.sae, start + 2.5e-9), 1.2)
            self.assertEqual(level(self.preb, start + sense_trip.Q_AT), 0)


class Deck(unittest.TestCase):
    def setUp(self):
        folder = Path(tempfile.mkdtemp())
        self.netlist = reduced.write(CASE, folder / "cells.spice", BIT0)
        self.ports, self.cells = sense_trip.bit_cells(self.netlist, BIT0)

    def test_cells_named_as_in_the_instance(self):
        self.assertEqual(self.cells[2, 0], ("xarray.xr2c0_q", "xarray.xr2c0_qb"))

    def test_other_bits_refused(self):
        with self.assertRaisesRegex(BenchError, "not bit 0's alone"):
            sense_trip.bit_cells(self.netlist, BIT0 | {(0, 1)})

    def test_array_instance(self):
        self.assertEqual(sense_trip.array_instance(self.ports), "xarray bl0 vdd vdd 0 0 0 0 0 0 vdd 0 array")

    def test_unknown_port(self):
        with self.assertRaisesRegex(BenchError, "port sense"):
            sense_trip.array_instance(self.ports + ["sense"])

    def test_deck(self):
        levels = {(word, 0): word % 2 for word in range(3)}
        text = sense_trip.deck("header.spice", self.netlist, self.ports, self.cells, levels, 1.2, (0, 1e-6, 1e-6))
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith("* "))
        self.assertEqual(lines[-2], ".end")
        self.assertIn(f'.include "{self.netlist}"', lines)
        self.assertIn(".ic v(xarray.xr1c0_q)=1.2 v(xarray.xr1c0_qb)=0", lines)
        self.assertIn(".ic v(xarray.xr2c0_q)=0 v(xarray.xr2c0_qb)=1.2", lines)
        self.assertIn("xsense bl0 vref preb sae q so vdd 0 senseamp", lines)
        self.assertIn("xcolumn bl0 preb 0 0 0 0 vdd 0 column", lines)


if __name__ == "__main__":
    unittest.main()
