import os
import pathlib
import random
import re
import struct
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
SCRIPT = ROOT / "tools" / "kit_rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOP = "kit_case"

LINE = re.compile(r"^(\S+) worst (\S+) um at \((\S+), (\S+)\), limit \S+ um: (ok|violation)$")
NO_CASE = re.compile(r"^(\S+) .*: no case$")

# case: exit status, then per rule the value and the box that must hold the place,
# or None where no case may apply
EXPECTED = {
    "lu_b_19": (0, {"LU.b": ("ok", 19.0, (19, 0, 19, 1))}),
    "lu_b_21": (1, {"LU.b": ("violation", 21.0, (21, 0, 21, 1))}),
    "lu_b_between": (1, {"LU.b": ("violation", 21.0, (21, 0, 21, 1))}),
    "lu_b_two_low": (1, {"LU.b": ("violation", 25.0, (25, 0, 25, 1))}),
    "lu_b_two_high": (1, {"LU.b": ("violation", 25.0, (25, 100, 25, 101))}),
    "lu_b_ring": (1, {"LU.b": ("violation", 22.0, (23, 23, 23, 23))}),
    "lu_b_both_implants": (0, {"LU.b": ("ok", 0.0, (0, 0, 30, 1))}),
    "lu_b_excluded": (0, {"LU.b": ("ok", 5.0, (5, 0, 5, 1))}),
    "lu_b_tie_in_nwell": (1, {"LU.b": ("violation", 35.0, (5, 0, 5, 1))}),
    "m1_e_021": (1, {"M1.e": ("violation", 0.21, (0.5, 1, 0.71, 4)), "M1.f": None}),
    "m1_e_023": (0, {"M1.e": ("ok", 0.23, (0.5, 1, 0.73, 4)), "M1.f": None}),
    "m1_e_not_counted": (0, {"M1.e": None}),
    "m1_e_shielded": (0, {"M1.e": None}),
    "m1_e_partly_shielded": (0, {"M1.e": ("ok", 0.56, (0.5, 2.8, 1.06, 5))}),
    "m1_e_two_left": (1, {"M1.e": ("violation", 0.20, (-0.2, 1, 0, 4))}),
    "m1_e_two_right": (1, {"M1.e": ("violation", 0.20, (0.5, 1, 0.7, 4))}),
    "mn_e_023": (1, {f"M{n}.e": ("violation", 0.23, (0.5, y + 1, 0.73, y + 4))
                     for n, y in ((2, 0), (3, 20), (4, 40), (5, 60))}),
    "mn_e_025": (0, {f"M{n}.e": ("ok", 0.25, (0.5, y + 1, 0.75, y + 4))
                     for n, y in ((2, 0), (3, 20), (4, 40), (5, 60))}),
    "mn_e_two_low": (1, {"M3.e": ("violation", 0.22, (0.5, 1, 0.72, 4)), "M2.e": None}),
    "mn_e_two_high": (1, {"M3.e": ("violation", 0.22, (0.5, 21, 0.72, 24)), "M2.e": None}),
    "wide_f_059": (1, {"M1.f": ("violation", 0.59, (12, 0, 12.59, 20)),
                       "M1.e": ("ok", 0.59, (12, 0, 12.59, 20)),
                       "M4.f": ("violation", 0.59, (12, 40, 12.59, 60))}),
    "wide_f_061": (0, {"M1.f": ("ok", 0.61, (12, 0, 12.61, 20)),
                       "M4.f": ("ok", 0.61, (12, 40, 12.61, 60))}),
    "wide_f_short_run": (0, {"M1.f": None, "M1.e": ("ok", 0.59, (12, 0, 12.59, 10))}),
    "tm2_49": (1, {"TM2.bR": ("violation", 4.9, (6, 0, 10.9, 60))}),
    "tm2_51": (0, {"TM2.bR": ("ok", 5.1, (6, 0, 11.1, 60))}),
    "tm2_not_counted": (0, {"TM2.bR": None}),
    "tm2_two_low": (1, {"TM2.bR": ("violation", 4.7, (6, 0, 10.7, 60))}),
    "tm2_two_high": (1, {"TM2.bR": ("violation", 4.7, (6, 100, 10.7, 160))}),
}

RULES = ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{c}" for n in range(2, 6) for c in "ef"] + ["TM2.bR"]

CURRENT = "5.05"
WIDTH = re.compile(r"^(\S+\.width) worst (\S+) um on (\S+) at \((\S+), (\S+)\), limit (\S+) um: (ok|violation)$")
VIAS = re.compile(r"^(\S+\.vias) worst (\d+) on (\S+) at \((\S+), (\S+)\), limit (\d+): (ok|violation)$")
NO_PART = re.compile(r"^(\S+\.(?:width|vias)) (no .*): (ok|violation)$")

# case: nets, exit status, then per path line the verdict, figure, layer and the box that must
# hold the place, or the verdict and the start of the line where the path has no such part
PATHS = {
    "path_narrow": (["vin"], 1, {"vin.width": ("violation", 2.52, "Metal3", (19, 2, 21.52, 40)),
                                 "vin.vias": ("ok", 20, "Via2", (19, 2, 21.52, 4.5))}),
    "path_wide": (["vin"], 0, {"vin.width": ("ok", 2.525, "Metal3", (19, 2, 21.525, 40)),
                               "vin.vias": ("ok", 13, "Via2", (19, 2, 21.525, 4.5))}),
    "path_few_vias": (["vin"], 1, {"vin.width": ("ok", 3.0, "Metal3", (19, 2, 22, 40)),
                                   "vin.vias": ("violation", 12, "Via2", (19, 2, 22, 4.5))}),
    "path_neck": (["vin"], 1, {"vin.width": ("violation", 2.4, "Metal3", (19, 20, 21.4, 22)),
                               "vin.vias": ("ok", 20, "Via2", (19, 2, 22, 4.5))}),
    "path_stub": (["vin"], 0, {"vin.width": ("ok", 3.0, "Metal3", (19, 2, 22, 40)),
                               "vin.vias": ("ok", 20, "Via2", (19, 2, 22, 4.5))}),
    "path_stack": (["vout"], 0, {"vout.width": ("ok", 4.5, "Metal4", (0, 5.2, 40, 9.7)),
                                 "vout.vias": ("ok", 32, "Via3", (10, 5.5, 12, 9.4))}),
    "path_two_stacks": (["vout"], 1, {"vout.width": ("ok", 4.5, "Metal4", (0, 5.2, 40, 9.7)),
                                      "vout.vias": ("violation", 8, "Via3", (20, 5.5, 20.86, 7.33))}),
    "path_metal1": (["vin"], 1, {"vin.width": ("violation", 4.0, "Metal1", (18, -30, 22, 4.5)),
                                 "vin.vias": ("ok", 20, "Via1", (18, 2, 22, 4.5))}),
    "path_no_route": (["vin"], 1, {"vin.width": ("violation", "no route"), "vin.vias": ("violation", "no route")}),
    "path_port_on_band": (["vin"], 0, {"vin.width": ("ok", "no wire"), "vin.vias": ("ok", "no via")}),
}

# cases that the script must refuse to judge, with the nets asked for
REFUSED = {"path_label_off_metal": ["vin"], "path_no_row": ["vin"], "path_no_band": ["vin"]}


def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return struct.pack(">Q", exponent << 56 | round(value * 2 ** 56))


def name(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(case, path):
    boxes, labels = case
    stamp = struct.pack(">12h", *[0] * 12)
    out = [record(0x0002, struct.pack(">h", 600)), record(0x0102, stamp),
           record(0x0206, name("kit")), record(0x0305, real8(1e-3) + real8(1e-9)),
           record(0x0502, stamp), record(0x0606, name(TOP))]
    for layer, datatype, x1, y1, x2, y2 in boxes:
        corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in corners)
        out += [record(0x0800), record(0x0D02, struct.pack(">h", layer)),
                record(0x0E02, struct.pack(">h", datatype)), record(0x1003, xy), record(0x1100)]
    for layer, texttype, text, x, y in labels:
        out += [record(0x0C00), record(0x0D02, struct.pack(">h", layer)),
                record(0x1602, struct.pack(">h", texttype)),
                record(0x1003, struct.pack(">ii", round(x * 1000), round(y * 1000))),
                record(0x1906, name(text)), record(0x1100)]
    out += [record(0x0700), record(0x0400)]
    path.write_bytes(b"".join(out))


def read_case(path):
    """lines of a layer and a box, a box and its columns, rows and pitch, or a text and its place"""
    boxes, labels = [], []
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        layer, *fields = line.split()
        number, datatype = map(int, layer.split("/"))
        if not fields[0][0].isdigit() and fields[0][0] not in "-.":
            labels.append((number, datatype, fields[0], float(fields[1]), float(fields[2])))
            continue
        x1, y1, x2, y2 = map(float, fields[:4])
        columns, rows, pitch = (int(fields[4]), int(fields[5]), float(fields[6])) if len(fields) > 4 else (1, 1, 0.0)
        for column in range(columns):
            for row in range(rows):
                dx, dy = column * pitch, row * pitch
                boxes.append((number, datatype, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    return boxes, labels


class KitRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.scratch.name)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def run_script(self, gds, top=TOP, options=()):
        # a missing interpreter or klayout must fail the test, never skip it
        self.assertTrue(os.access(PYTHON_EXE, os.X_OK), f"no interpreter at {PYTHON_EXE}")
        probe = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True)
        self.assertEqual(probe.returncode, 0, f"{PYTHON_EXE} cannot import klayout.db")
        return subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), top, *options], capture_output=True,
                              text=True, timeout=120)

    def path_options(self, nets):
        return [option for net in nets for option in ("--path", net)] + ["--current", CURRENT]

    def gds_of(self, case):
        gds = self.folder / f"{case}.gds"
        write_gds(read_case(CASES / f"{case}.txt"), gds)
        return gds

    def check_case(self, case):
        status, rules = EXPECTED[case]
        result = self.run_script(self.gds_of(case))
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertEqual(len(lines), len(RULES) + 1, result.stdout)
        self.assertRegex(lines[-1], r"^kit rules: ok$" if status == 0 else r"^kit rules: \d+ violations?$")
        reported = {}
        for line in lines[:-1]:
            match = LINE.match(line)
            if match:
                reported[match.group(1)] = (match.group(5), *map(float, match.group(2, 3, 4)))
            else:
                empty = NO_CASE.match(line)
                self.assertIsNotNone(empty, line)
                reported[empty.group(1)] = None
        self.assertEqual(sorted(reported), sorted(RULES))
        for rule, expected in rules.items():
            if expected is None:
                self.assertIsNone(reported[rule], f"{case} {rule}")
                continue
            self.assertIsNotNone(reported[rule], f"{case} {rule}")
            verdict, value, x, y = reported[rule]
            self.assertEqual(verdict, expected[0], f"{case} {rule}")
            self.assertAlmostEqual(value, expected[1], delta=0.002, msg=f"{case} {rule}")
            x1, y1, x2, y2 = expected[2]
            self.assertTrue(x1 - 0.002 <= x <= x2 + 0.002 and y1 - 0.002 <= y <= y2 + 0.002,
                            f"{case} {rule} at ({x}, {y})")

    def check_path_case(self, case):
        nets, status, lines = PATHS[case]
        result = self.run_script(self.gds_of(case), options=self.path_options(nets))
        output = result.stdout.splitlines()
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertEqual(len(output), len(RULES) + 2 * len(nets) + 1, result.stdout)
        self.assertRegex(output[-1], r"^kit rules: ok$" if status == 0 else r"^kit rules: \d+ violations?$")
        reported = {}
        for line in output[len(RULES):-1]:
            match = WIDTH.match(line) or VIAS.match(line)
            if match:
                rule, figure, layer, x, y, _, verdict = match.groups()
                reported[rule] = (verdict, float(figure), layer, float(x), float(y))
            else:
                empty = NO_PART.match(line)
                self.assertIsNotNone(empty, line)
                reported[empty.group(1)] = (empty.group(3), empty.group(2))
        self.assertEqual(sorted(reported), sorted(lines))
        for rule, expected in lines.items():
            got = reported[rule]
            self.assertEqual(got[0], expected[0], f"{case} {rule}")
            if isinstance(expected[1], str):
                self.assertEqual(len(got), 2, f"{case} {rule}")
                self.assertTrue(got[1].startswith(expected[1]), f"{case} {rule}: {got[1]}")
                continue
            self.assertEqual(len(got), 5, f"{case} {rule}")
            self.assertAlmostEqual(got[1], expected[1], delta=0.0005, msg=f"{case} {rule}")
            self.assertEqual(got[2], expected[2], f"{case} {rule}")
            x1, y1, x2, y2 = expected[3]
            self.assertTrue(x1 - 0.002 <= got[3] <= x2 + 0.002 and y1 - 0.002 <= got[4] <= y2 + 0.002,
                            f"{case} {rule} at ({got[3]}, {got[4]})")

    def test_every_case_file_has_an_answer(self):
        files = {path.stem for path in CASES.glob("*.txt")}
        answered = set(EXPECTED) | set(PATHS) | set(REFUSED)
        self.assertEqual(files - answered, {"lu_b_no_tie", "no_layers"})
        self.assertEqual(answered - files, set())

    def test_paths_are_left_out_unless_asked(self):
        result = self.run_script(self.gds_of("path_narrow"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn(".width", result.stdout)

    def test_path_needs_a_current(self):
        result = self.run_script(self.gds_of("path_wide"), options=["--path", "vin"])
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")

    def test_path_without_its_label(self):
        self.assert_refused(self.run_script(self.gds_of("path_wide"), options=self.path_options(["vdd"])))

    def test_path_refusals(self):
        for case, nets in REFUSED.items():
            with self.subTest(case=case):
                self.assert_refused(self.run_script(self.gds_of(case), options=self.path_options(nets)))

    def test_no_tie(self):
        result = self.run_script(self.gds_of("lu_b_no_tie"))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"(?m)^LU\.b .*no substrate tie: violation$")

    def assert_refused(self, result):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_missing_gds(self):
        self.assert_refused(self.run_script(self.folder / "absent.gds"))

    def test_garbled_gds(self):
        gds = self.folder / "garbled.gds"
        gds.write_bytes(random.Random(7).randbytes(4096))
        self.assert_refused(self.run_script(gds))

    def test_garbled_records(self):
        gds = self.folder / "garbled_records.gds"
        gds.write_bytes(self.gds_of("m1_e_021").read_bytes()[:6] + random.Random(11).randbytes(4096))
        self.assert_refused(self.run_script(gds))

    def test_truncated_gds(self):
        whole = self.gds_of("m1_e_021").read_bytes()
        gds = self.folder / "truncated.gds"
        gds.write_bytes(whole[: len(whole) // 2])
        self.assert_refused(self.run_script(gds))

    def test_missing_top_cell(self):
        self.assert_refused(self.run_script(self.gds_of("m1_e_021"), top="no_such_cell"))

    def test_no_checked_layers(self):
        self.assert_refused(self.run_script(self.gds_of("no_layers")))


for case_name in EXPECTED:
    setattr(KitRules, f"test_{case_name}", lambda self, case=case_name: self.check_case(case))
for case_name in PATHS:
    setattr(KitRules, f"test_{case_name}", lambda self, case=case_name: self.check_path_case(case))


if __name__ == "__main__":
    unittest.main()
