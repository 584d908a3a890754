import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bg_loop"
sys.path.insert(0, str(ROOT / "benches"))

import bg_loop  # noqa: E402

RUNNING = [("vref", 0.9, 1.1), ("kick", None, 0.1)]


def expected_margin():
    """Hand result for two_pole.spice: T = 2000 * 1k / (3k + 1k) / ((1 + s/p1) (1 + s/p2))."""
    gain, first, second = 500.0, 1 / (2 * math.pi * 1e3 * 159.1549e-9), 1 / (2 * math.pi * 1e3 * 159.1549e-12)
    # |T| = 1 gives a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


class LoopGain(unittest.TestCase):
    def measure(self, netlist, drivers=("rdriver",), node="out", bench="two_pole_bench.inc", limits=()):
        with tempfile.TemporaryDirectory() as folder:
            return bg_loop.run(CASES / netlist, CASES / "header.spice", folder, "loop", node, list(drivers),
                               CASES / bench, "xloop", "1", "1e9", limits)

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

    def test_running_state_accepted(self):
        frequency, phase = self.measure("two_pole.spice", bench="running_bench.inc", limits=RUNNING)
        crossing, margin = expected_margin()
        self.assertAlmostEqual(phase, margin, delta=0.5)

    def test_stopped_reference_refused(self):
        with self.assertRaisesRegex(bg_loop.LoopError, "vref is at 0 V"):
            self.measure("two_pole.spice", bench="stopped_bench.inc", limits=RUNNING)

    def test_kick_on_refused(self):
        with self.assertRaisesRegex(bg_loop.LoopError, "kick is at 1.5 V"):
            self.measure("two_pole.spice", bench="kicking_bench.inc", limits=RUNNING)

    def test_limits_hold_both_ends(self):
        for low, high in ((1.01, 1.1), (0.9, 0.99)):
            with self.assertRaises(bg_loop.LoopError):
                self.measure("two_pole.spice", bench="running_bench.inc", limits=[("vref", low, high)])

    def test_missing_state_node_fails(self):
        with self.assertRaises(bg_loop.LoopError):
            self.measure("two_pole.spice", bench="running_bench.inc", limits=[("nowhere", 0.9, 1.1)])

    def test_garbled_limits_fail(self):
        for text in ("vref=0.9", "vref=low:1.1", "=0.9:1.1", "vref=:"):
            with self.assertRaises(bg_loop.LoopError):
                bg_loop.parse_limits(text)
        self.assertEqual(bg_loop.parse_limits("vref=0.9:1.1,kick=:0.1"), RUNNING)

    def test_command_refuses_stopped_reference(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "bg_loop.py"), "--cell", "loop", "--node", "out",
                                   "--drivers", "rdriver", "--bench", str(CASES / "stopped_bench.inc"), "--path", "xloop",
                                   "--netlist", str(CASES / "two_pole.spice"), "--header", str(CASES / "header.spice"),
                                   "--folder", folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)
        self.assertIn("vref", done.stderr)

    def test_command_prints_running_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "bg_loop.py"), "--cell", "loop", "--node", "out",
                                   "--drivers", "rdriver", "--bench", str(CASES / "running_bench.inc"), "--path", "xloop",
                                   "--netlist", str(CASES / "two_pole.spice"), "--header", str(CASES / "header.spice"),
                                   "--folder", folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = float(re.search(r"(?m)^pm_deg = (\S+)$", done.stdout).group(1))
        self.assertAlmostEqual(printed, expected_margin()[1], delta=0.5)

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
