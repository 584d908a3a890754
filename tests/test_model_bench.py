import importlib.util
import math
import pathlib
import shutil
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def sweep(gain=250.0, offset=0.002, vref=1.0, supply=3.3, slope=0.004):
    """An open-loop core whose delivered current is 1 mA at fb = vref + offset, ten times
    more for every slope volts lower, and whose gate is linear in fb."""
    rows = []
    for step in range(2500):
        fb = vref - 0.2 + 0.0001 * step
        current = 1e-3 * math.exp(-(fb - vref - offset) / slope * math.log(10))
        gate = supply - 0.7 + gain * (fb - vref - offset)
        rows.append((fb, current, gate))
    return rows


class Crossing(unittest.TestCase):
    def test_interpolates_every_column(self):
        rows = [(0.1 * step, 10 - step, 2 * 0.1 * step) for step in range(11)]
        fb, current, gate = bench.crossing(rows, 1, 4.5)
        self.assertAlmostEqual(fb, 0.55)
        self.assertAlmostEqual(current, 4.5)
        self.assertAlmostEqual(gate, 1.1)

    def test_value_out_of_reach_fails(self):
        rows = [(0.1 * step, 10 - step, 0.0) for step in range(11)]
        with self.assertRaises(bench.BenchError):
            bench.crossing(rows, 1, 11)


class CoreParameters(unittest.TestCase):
    def test_known_offset_and_gain(self):
        parameters = bench.core_parameters(sweep(gain=250.0, offset=0.002), 3.3, 1.0, 1.2, 50e-6)
        self.assertAlmostEqual(parameters["offset"], 0.002, places=6)
        self.assertAlmostEqual(parameters["gain"], 250.0, places=3)
        self.assertAlmostEqual(parameters["drive_mid"], 0.7, places=6)
        self.assertAlmostEqual(parameters["ron_mid"], 2.1 / 1.05e-3, places=3)

    def test_gain_and_offset_follow_the_sweep(self):
        parameters = bench.core_parameters(sweep(gain=500.0, offset=-0.003), 3.3, 1.0, 1.2, 50e-6)
        self.assertAlmostEqual(parameters["offset"], -0.003, places=6)
        self.assertAlmostEqual(parameters["gain"], 500.0, places=3)

    def test_floor_that_cannot_carry_full_load_fails(self):
        rows = [row for row in sweep() if row[1] < 4e-3]
        with self.assertRaises(bench.BenchError):
            bench.core_parameters(rows, 3.3, 1.0, 1.2, 50e-6)


class ReadSweep(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, lines):
        path = self.folder / "core_sweep.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_current_into_the_source_is_delivered_current_negated(self):
        lines = [f"{0.9 + 0.001 * step} {-1e-3 + 1e-6 * step} {0.9 + 0.001 * step} {2.5 + 0.01 * step}" for step in range(200)]
        rows = bench.read_sweep(self.write(lines))
        self.assertAlmostEqual(rows[0][1], 1e-3)
        self.assertAlmostEqual(rows[10][2], 2.6)

    def test_garbled_line_fails(self):
        lines = [f"{0.9 + 0.001 * step} {-1e-3} {0.9} {2.5}" for step in range(200)]
        lines[50] = "0.95 nonsense"
        with self.assertRaises(bench.BenchError):
            bench.read_sweep(self.write(lines))

    def test_rising_current_fails(self):
        lines = [f"{0.9 + 0.001 * step} {-1e-6 * step} {0.9} {2.5}" for step in range(200)]
        with self.assertRaises(bench.BenchError):
            bench.read_sweep(self.write(lines))

    def test_short_sweep_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_sweep(self.write(["1 -1e-3 1 2.5"] * 10))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            bench.read_sweep(self.folder / "absent.txt")


class LargestError(unittest.TestCase):
    def test_worst_point_in_both_orders(self):
        model = {(1.6, 1e-3): 1.200, (3.6, 1e-3): 1.190}
        circuit = {(1.6, 1e-3): 1.201, (3.6, 1e-3): 1.195}
        self.assertAlmostEqual(bench.largest_error(model, circuit), 0.005)
        self.assertAlmostEqual(bench.largest_error(circuit, model), 0.005)

    def test_sign_does_not_matter(self):
        self.assertAlmostEqual(bench.largest_error({1: 1.2}, {1: 1.193}), 0.007)
        self.assertAlmostEqual(bench.largest_error({1: 1.193}, {1: 1.2}), 0.007)

    def test_points_must_match(self):
        with self.assertRaises(bench.BenchError):
            bench.largest_error({1: 1.2, 2: 1.2}, {1: 1.2})
        with self.assertRaises(bench.BenchError):
            bench.largest_error({}, {})


class ModelEquation(unittest.TestCase):
    """The model at the bench's points with parameters whose output is known."""

    def run_model(self, **changes):
        parameters = {
            "vref_low_v": 1.0, "vref_high_v": 1.0, "divider_ratio": 0.8, "divider_resistance_ohm": 25e3,
            "offset_low_v": 0.0, "offset_high_v": 0.0, "gain_low": 200.0, "gain_high": 200.0,
        }
        # pass device points at the currents of 10 uA, 1 mA and 5 mA with the divider's 50 uA,
        # 10 mV of drive apart, so the load moves the output by 62.5 uV a step at a gain of 200
        for side, supply in (("low", 1.6), ("high", 3.6)):
            for name, current, drive in (("light", 60e-6, 0.79), ("mid", 1.05e-3, 0.8), ("full", 5.05e-3, 0.81),
                                         ("floor", 20e-3, 2.0)):
                parameters[f"drive_{name}_{side}_v"] = drive
                parameters[f"ron_{name}_{side}_ohm"] = (supply - 1.25) / current
        parameters.update(changes)
        with tempfile.TemporaryDirectory() as folder:
            return bench.run_model(pathlib.Path(folder), parameters)

    def test_output_is_reference_over_ratio(self):
        values = self.run_model()
        self.assertEqual(len(values), len(bench.POINTS))
        for value in values.values():
            self.assertAlmostEqual(value, 1.25, delta=0.0001)

    def test_offset_moves_the_output_by_offset_over_ratio(self):
        values = self.run_model(offset_low_v=0.01, offset_high_v=0.01)
        for value in values.values():
            self.assertAlmostEqual(value, 1.2625, delta=0.0001)

    def test_heavier_load_needs_more_drive_and_lowers_the_output(self):
        values = self.run_model(gain_low=20.0, gain_high=20.0)
        self.assertLess(values[(3.6, 5e-3)], values[(3.6, 10e-6)])


if __name__ == "__main__":
    unittest.main()
