import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bg_loop"
sys.path.insert(0, str(ROOT / "benches"))

import bg_loop  # noqa: E402


def expected_margin():
    """Hand result for two_pole.spice: T = 2000 * 1k / (3k + 1k) / ((1 + s/p1) (1 + s/p2))."""
    gain, first, second = 500.0, 1 / (2 * math.pi * 1e3 * 159.1549e-9), 1 / (2 * math.pi * 1e3 * 159.1549e-12)
    # |T| = 1 gives a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


class LoopGain(unittest.TestCase):
    def measure(self, netlist, drivers=("rdriver",), node="out"):
        with tempfile.TemporaryDirectory() as folder:
            return bg_loop.run(CASES / netlist, CASES / "header.spice", folder, "loop", node, list(drivers),
                               CASES / "two_pole_bench.inc", "xloop", "1", "1e9")

    def test_two_pole_loop(self):
        frequency, phase = self.measure("two_pole.spice")
        crossing, margin = expected_margin()
        self.assertAlmostEqual(frequency / crossing, 1, delta=0.01)
        self.assertAlmostEqual(phase, margin, delta=0.5)

    def test_positive_loop_fails(self):
        with self.assertRaises(bg_loop.LoopError):
            self.measure("positive.spice")

    def test_missing_node_fails(self):
        with self.assertRaises(bg_loop.LoopError):
            self.measure("two_pole.spice", node="nowhere")

    def test_missing_driver_fails(self):
        with self.assertRaises(bg_loop.LoopError):
            self.measure("two_pole.spice", drivers=("rnobody",))

    def test_garbled_netlist_fails(self):
        with self.assertRaises(bg_loop.LoopError):
            self.measure("garbled.spice")

    def test_command_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "bg_loop.py"), "--cell", "loop", "--node", "nowhere",
                                   "--drivers", "rdriver", "--bench", str(CASES / "two_pole_bench.inc"), "--path", "xloop",
                                   "--netlist", str(CASES / "two_pole.spice"), "--header", str(CASES / "header.spice"),
                                   "--folder", folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)


if __name__ == "__main__":
    unittest.main()
