import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "tools"))
import stress_probes  # noqa: E402

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

DECK = """probe bench
.lib {models}/models/cornerMOSlv.lib mos_tt
.lib {models}/models/cornerRES.lib res_typ
.lib {models}/models/cornerHBT.lib hbt_typ
.include {cells}
vhi hi 0 pwl(0 {hi0} 1u {hi0} 1.1u {hipeak} 1.2u {hi0})
vmid mid 0 {mid}
vlo lo 0 {lo}
xdut hi mid lo probe_top
.control
tran 10n 3u
.endc
.include {include}
.end
"""


def spiceinit(folder):
    lines = ["set num_threads=1"]
    lines += [f"osdi {MODELS}/osdi/{name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_case(netlist, hi0, hipeak, mid, lo):
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        include = folder / "stress.inc"
        code = stress_probes.main(["--top", "probe_top", "--instance", "xdut",
                                   "--nets", "hi mid lo", "--output", str(include), str(netlist)])
        if code:
            return code, None, None
        spiceinit(folder)
        deck = folder / "probe.sp"
        deck.write_text(DECK.format(models=MODELS, cells=netlist, include=include,
                                    hi0=hi0, hipeak=hipeak, mid=mid, lo=lo))
        log = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                             text=True, timeout=120).stdout
        value = re.search(r"^vstress_max_v = (\S+)", log, re.M)
        where = re.search(r"^worst junction pair (\S+)", log, re.M)
        return 0, float(value.group(1)) if value else None, where.group(1) if where else None


class StressProbes(unittest.TestCase):
    def test_peak_of_drain_to_source(self):
        code, value, where = run_case(CASES / "cells.spice", 0.2, 1.3, 0.4, 0.0)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(value, 1.3, delta=0.01)
        self.assertIn(where.split(":")[1], ("d-s", "c-e"))

    def test_gate_to_source_when_source_is_low(self):
        code, value, where = run_case(CASES / "cells.spice", 0.2, 0.2, 0.4, -1.5)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(value, 1.9, delta=0.01)
        self.assertEqual(where, "xdut.xleaf.xm:g-s")

    def test_reverse_gate_to_drain(self):
        code, value, where = run_case(CASES / "cells.spice", -0.5, -0.5, 1.0, 0.0)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(value, 1.5, delta=0.01)
        self.assertEqual(where, "xdut.xleaf.xm:g-d")

    def test_garbled_netlist_fails(self):
        code, _, _ = run_case(CASES / "garbled.spice", 0, 0, 0, 0)
        self.assertEqual(code, 1)

    def test_unknown_cell_fails(self):
        code, _, _ = run_case(CASES / "unknown.spice", 0, 0, 0, 0)
        self.assertEqual(code, 1)

    def test_no_stressed_device_fails(self):
        code, _, _ = run_case(CASES / "hv_only.spice", 0, 0, 0, 0)
        self.assertEqual(code, 1)

    def test_missing_file_fails(self):
        code, _, _ = run_case(CASES / "absent.spice", 0, 0, 0, 0)
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
