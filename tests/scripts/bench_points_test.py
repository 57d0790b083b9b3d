"""Unit tests of scripts/bench_points.py: the OpenSTA report, the corner and the load."""

import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_points  # noqa: E402
from flopbench import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bench_points")


def report():
    with open(os.path.join(CASES, "report_one_sharp.txt")) as text:
        return text.read()


class Report(unittest.TestCase):
    def test_figures(self):
        # tt_025, one latch, sharp CLK: the GATE rise at 0.080899 ns, the borrow limit 0.086743 ns,
        # the capture edge at 8.0 ns and the hold check's required time 0.178020 ns
        points = bench_points.pair_points(report())
        self.assertAlmostEqual(points["setup_rise"], 8.0 - (8.080899 + 0.086743), places=6)
        self.assertAlmostEqual(points["hold_rise"], 0.178020, places=6)
        self.assertLess(points["setup_fall"], 0)
        self.assertGreater(points["hold_fall"], 0)

    def test_no_borrow(self):
        text = re.sub(r"^max time borrow.*\n", "", report(), count=1, flags=re.MULTILINE)
        with self.assertRaisesRegex(BenchError, "setup rise: 0 max time borrow lines"):
            bench_points.pair_points(text)

    def test_no_path(self):
        parts = report().split("=== hold rise")
        text = parts[0].split("\n", 1)[0] + "\nNo paths found.\n=== hold rise" + parts[1]
        with self.assertRaisesRegex(BenchError, "setup rise: no path"):
            bench_points.pair_points(text)

    def test_missing_part(self):
        text = report().split("=== hold fall")[0] + "=== end\n"
        with self.assertRaisesRegex(BenchError, "no hold fall part"):
            bench_points.pair_points(text)

    def test_two_gate_lines(self):
        lines = report().splitlines(keepends=True)
        gate = next(index for index, line in enumerate(lines) if re.search(r"\^ latch0/GATE \(", line))
        text = "".join(lines[:gate + 1] + [lines[gate]] + lines[gate + 1:])
        with self.assertRaisesRegex(BenchError, "2 rising latch0/GATE lines"):
            bench_points.pair_points(text)

    def test_no_required_time(self):
        text = report().replace("data required time", "data wanted time")
        with self.assertRaisesRegex(BenchError, "no line of data required time"):
            bench_points.pair_points(text)


class Load(unittest.TestCase):
    def test_wire_at_limit(self):
        self.assertAlmostEqual(bench_points.wire_capacitance(0.0209, 0.0209 / 8, "case"), 0.0, places=12)

    def test_wire_just_past_limit(self):
        with self.assertRaisesRegex(BenchError, "exceed P's max_capacitance"):
            bench_points.wire_capacitance(0.0209, 0.0209 / 8 + 1e-9, "case")

    def test_greatest_capacitance(self):
        for rise, fall in (("0.00170", "0.00160"), ("0.00160", "0.00170")):
            cell = bench_points.read_cell(self.library(rise, fall), "ab_dlxtp_p_1")
            self.assertAlmostEqual(bench_points.pin_capacitance(cell, "GATE", "case"), 0.0017, places=9)

    def library(self, rise, fall):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "case.lib")
        with open(path, "w") as library:
            library.write('library (case) {\n  cell ("ab_dlxtp_p_1") {\n    pin ("GATE") {\n'
                          f'      capacitance : 0.00150;\n      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n'
                          "    }\n  }\n}\n")
        return path


class Corner(unittest.TestCase):
    def head(self, voltage, temperature, units=True):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "case.lib")
        unit_lines = '  time_unit : "1ns";\n  capacitive_load_unit (1.00000, "pf");\n' if units else ""
        with open(path, "w") as library:
            library.write(f"library (case) {{\n{unit_lines}  nom_voltage : {voltage};\n  nom_temperature : {temperature};\n}}\n")
        return path

    def test_each_corner(self):
        for name, voltage, temperature in bench_points.CORNERS:
            self.assertEqual(bench_points.corner_of(self.head(voltage, temperature)), name)

    def test_no_corner(self):
        with self.assertRaisesRegex(BenchError, "no corner of the benches at 1.7 V and 25 C"):
            bench_points.corner_of(self.head(1.70, 25))

    def test_units(self):
        with self.assertRaisesRegex(BenchError, "units are not 1ns and 1 pf"):
            bench_points.corner_of(self.head(1.80, 25, units=False))

    def test_expression(self):
        text = bench_points.expression([1.0, 2.0, 3.0, 4.0, 5.0])
        choices = re.findall(r"lib_corner == (\d+) \? (\S+) :", text)
        self.assertEqual([(int(corner), float(value)) for corner, value in choices], [(corner, float(corner)) for corner in range(1, 6)])
        self.assertTrue(text.endswith(": 0}"))


if __name__ == "__main__":
    unittest.main()
