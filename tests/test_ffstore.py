"""Tests of the flip-flop store's bench: its netlist readers, the deck's subcircuit and the standby current."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "benches"))
import ffstore  # noqa: E402
from sram import BenchError  # noqa: E402


def store(netlist="ffstore_small.v", spef="ffstore_small.spef"):
    instances = ffstore.read_verilog(CASES / netlist)
    wires = ffstore.read_spef(CASES / spef) if spef else None
    return ffstore.subcircuit(instances, ffstore.cell_ports(CASES / "ffstore_cells.spice"), wires)


class Names(unittest.TestCase):
    def test_ports_take_the_macro_pin_names(self):
        self.assertEqual(ffstore.net_name("CLK"), "clk")
        self.assertEqual(ffstore.net_name("A[3]"), "a3")
        self.assertEqual(ffstore.net_name("Q[15]"), "q15")

    def test_inner_nets_are_made_safe(self):
        self.assertEqual(ffstore.net_name("\\ctl.hold "), "n_ctl_hold")
        self.assertEqual(ffstore.net_name("_0_"), "n__0_")


class Verilog(unittest.TestCase):
    def test_cells_and_pins(self):
        instances = ffstore.read_verilog(CASES / "ffstore_small.v")
        self.assertEqual(len(instances), 19)
        cell, name, pins = instances[0]
        self.assertEqual((cell, name), ("sg13g2_nand4_1", "_10_"))
        self.assertEqual(pins, {"A": "CLK", "B": "CE", "C": "WE", "D": "A[0]", "Y": "_0_"})
        self.assertEqual(instances[1][2]["Y"], "\\ctl.hold")

    def test_an_assign_fails(self):
        with self.assertRaisesRegex(BenchError, "unparsed statement"):
            ffstore.read_verilog(CASES / "ffstore_small_garbled.v")

    def test_a_constant_fails(self):
        with self.assertRaisesRegex(BenchError, "constant"):
            ffstore.read_verilog(CASES / "ffstore_small_tied.v")

    def test_another_module_fails(self):
        with self.assertRaisesRegex(BenchError, "no module"):
            ffstore.read_verilog(CASES / "ffstore_cells.spice")


class Spef(unittest.TestCase):
    def test_capacitance_in_farad(self):
        caps = ffstore.read_spef(CASES / "ffstore_small.spef")
        self.assertEqual(len(caps), 41)
        self.assertAlmostEqual(caps["n__0_"], 2e-15)
        self.assertAlmostEqual(caps["q15"], 1e-15)
        self.assertAlmostEqual(caps["n_ctl_hold"], 1e-15)

    def test_unit_scales(self):
        self.assertAlmostEqual(ffstore.read_spef(CASES / "ffstore_small_pf.spef")["n__0_"], 2e-12)

    def test_missing_unit_fails(self):
        with self.assertRaisesRegex(BenchError, "C_UNIT"):
            ffstore.read_spef(CASES / "ffstore_small_nounit.spef")

    def test_no_nets_fails(self):
        with self.assertRaisesRegex(BenchError, "no \\*D_NET"):
            ffstore.read_spef(CASES / "ffstore_cells.spice")


class Subcircuit(unittest.TestCase):
    def test_cells_wires_and_transistors(self):
        lines, kept, devices, nets, wiring = store()
        self.assertEqual(kept, 18)
        self.assertEqual(devices, {"sg13g2_nand4_1": 2, "sg13g2_buf_1": 16})
        self.assertEqual(nets, 41)
        self.assertAlmostEqual(wiring, 42e-15)
        self.assertEqual(ffstore.transistors(CASES / "ffstore_cells.spice", devices), 2 * 8 + 16 * 4)
        self.assertTrue(lines[0].startswith(".subckt ffstore clk ce we a0 a1 a2 a3 d0"))
        self.assertIn("x0 clk ce we a0 n__0_ vdd vss sg13g2_nand4_1", lines)
        self.assertEqual(lines[-1], ".ends ffstore")

    def test_without_spef_no_wires(self):
        lines, _, _, _, wiring = store(spef=None)
        self.assertEqual(wiring, 0.0)
        self.assertFalse([line for line in lines if line.startswith("cw")])

    def test_a_net_without_capacitance_fails(self):
        instances = ffstore.read_verilog(CASES / "ffstore_small.v")
        wires = ffstore.read_spef(CASES / "ffstore_small.spef")
        del wires["n__0_"]
        with self.assertRaisesRegex(BenchError, "no SPEF capacitance"):
            ffstore.subcircuit(instances, ffstore.cell_ports(CASES / "ffstore_cells.spice"), wires)

    def test_an_open_port_fails(self):
        instances = [entry for entry in ffstore.read_verilog(CASES / "ffstore_small.v") if entry[1] != "_35_"]
        with self.assertRaisesRegex(BenchError, "q15"):
            ffstore.subcircuit(instances, ffstore.cell_ports(CASES / "ffstore_cells.spice"), None)

    def test_an_unknown_cell_fails(self):
        instances = ffstore.read_verilog(CASES / "ffstore_small.v")
        instances[0] = ("sg13g2_nand4_2", *instances[0][1:])
        with self.assertRaisesRegex(BenchError, "not in the kit"):
            ffstore.subcircuit(instances, ffstore.cell_ports(CASES / "ffstore_cells.spice"), None)


class Standby(unittest.TestCase):
    def test_constant_current(self):
        table = {"time": [0.0, 100e-9, 500e-9], "i(vdd)": [-3e-6, -3e-6, -3e-6]}
        self.assertAlmostEqual(ffstore.mean_current_ua(table, 270e-9, 400e-9), 3.0)

    def test_mean_of_a_ramp(self):
        # 1 uA at 200 ns rising to 5 uA at 400 ns: 2 uA at 250 ns, 4 uA at 350 ns, so 3 uA on average
        table = {"time": [0.0, 200e-9, 400e-9], "i(vdd)": [-1e-6, -1e-6, -5e-6]}
        self.assertAlmostEqual(ffstore.mean_current_ua(table, 250e-9, 350e-9), 3.0)

    def test_a_pulse_counts_once(self):
        early = {"time": [0.0, 290e-9, 291e-9, 292e-9, 400e-9], "i(vdd)": [-1e-6, -1e-6, -101e-6, -1e-6, -1e-6]}
        late = {"time": [0.0, 390e-9, 391e-9, 392e-9, 400e-9], "i(vdd)": [-1e-6, -1e-6, -101e-6, -1e-6, -1e-6]}
        self.assertAlmostEqual(ffstore.mean_current_ua(early, 270e-9, 400e-9), 1.0 + 100 / 130)
        self.assertAlmostEqual(ffstore.mean_current_ua(late, 270e-9, 400e-9), 1.0 + 100 / 130)

    def test_window_outside_the_run_fails(self):
        table = {"time": [0.0, 300e-9], "i(vdd)": [-1e-6, -1e-6]}
        with self.assertRaisesRegex(BenchError, "outside the run"):
            ffstore.mean_current_ua(table, 270e-9, 400e-9)


if __name__ == "__main__":
    unittest.main()
