"""Unit tests of tests/scripts/sta_pulse.py, run from the project's root."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, "tests/scripts")
sys.path.insert(0, "scripts")
import sta_pulse  # noqa: E402
from flopbench import BenchError  # noqa: E402
from liberty_check import parse  # noqa: E402

CASES = "tests/cases/sta_pulse"


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def checks(rise, fall):
    """A parsed pin D with a 2 by 2 setup_falling whose rise and fall rows are RISE and FALL."""
    def table(name, values):
        return f'''{name} ("template") {{
            index_1 ("0.01, 0.03");
            index_2 ("0.02, 0.04");
            values ("{values[0]}, {values[1]}", "{values[2]}, {values[3]}");
        }}'''
    text = f'''pin ("D") {{
        timing () {{
            related_pin : "GATE";
            timing_type : "setup_falling";
            {table("rise_constraint", rise)}
            {table("fall_constraint", fall)}
        }}
    }}'''
    return parse(text, "test").one("pin", "D").one("timing")


class Report(unittest.TestCase):
    def test_toy(self):
        figures = sta_pulse.read_report(case("report_toy.txt"))
        self.assertAlmostEqual(figures.capture, 2.12)
        self.assertAlmostEqual(figures.borrow, 0.15)
        self.assertAlmostEqual(figures.hold_edge, 0.30)
        self.assertEqual(figures.capture_clock, ("clock clk (rise edge)", 2.0))
        self.assertEqual(figures.hold_clock, ("clock clk' (fall edge)", 0.0))
        self.assertEqual((figures.d_edge, figures.d_slew, figures.gate_fall_slew), ("^", 0.02, 0.03))
        self.assertEqual((figures.rise_load, figures.fall_load), (0.0121, 0.012077))
        self.assertEqual(figures.setup.borrow["library setup time"], -0.03)
        self.assertEqual((figures.setup.slack, figures.hold.slack), (1.96, -0.15))

    def test_no_setup_path(self):
        figures = sta_pulse.read_report(case("report_single_arc.txt"))
        self.assertIsNone(figures.capture)
        self.assertIsNone(figures.borrow)
        self.assertAlmostEqual(figures.hold_edge, 1.30)
        self.assertEqual(figures.hold_clock, ("clock clk (fall edge)", 1.0))

    def assertUnread(self, text, message):
        with self.assertRaisesRegex(BenchError, message):
            sta_pulse.read_report(text)

    def test_garbled_number(self):
        self.assertUnread(case("report_toy.txt").replace("2.120000 ^ second/GATE", "2.12x000 ^ second/GATE", 1), "unreadable line of the path")

    def test_missing_part(self):
        self.assertUnread(case("report_toy.txt").replace("=== hold\n", ""), "no hold part")

    def test_missing_end(self):
        self.assertUnread(case("report_toy.txt").replace("=== end\n", ""), "no end part")

    def test_missing_borrow(self):
        text = "\n".join(line for line in case("report_toy.txt").splitlines() if not line.startswith("max time borrow"))
        self.assertUnread(text, "no max time borrow")

    def test_garbled_borrow(self):
        self.assertUnread(case("report_toy.txt").replace("max time borrow", "max time borrow ?", 1).replace("0.150000", "n/a", 1), "borrowing information")

    def test_cut_off(self):
        text = case("report_toy.txt")
        cut = text.index("                                       2.120000   data required time")
        self.assertUnread(text[:cut] + "=== hold\n=== end\n", "no arrival, required part or slack")

    def test_no_slack(self):
        self.assertUnread(case("report_toy.txt").replace("slack (VIOLATED)", "slack"), "no arrival, required part or slack")

    def test_empty_path(self):
        self.assertUnread("=== setup\n=== hold\n=== end\n", "no path and no 'No paths found.'")

    def test_rising_hold_edge(self):
        text = case("report_toy.txt")
        hold = text.index("=== hold")
        self.assertUnread(text[:hold] + text[hold:].replace("v second/GATE", "^ second/GATE"), "no single falling second/GATE")


class Judge(unittest.TestCase):
    def test_just_inside(self):
        for offset in (0.0004999, -0.0004999):
            self.assertTrue(sta_pulse.judge("capture edge", 2.12 + offset, 2.12, "", 0.0005)[1])

    def test_just_past(self):
        for offset in (0.0005001, -0.0005001):
            line, passed = sta_pulse.judge("capture edge", 2.12 + offset, 2.12, "", 0.0005)
            self.assertFalse(passed)
            self.assertTrue(line.startswith("FAILED"))

    def test_no_path(self):
        line, passed = sta_pulse.judge("borrow limit", None, 0.15, "no setup path", 0.0005)
        self.assertFalse(passed)
        self.assertIn("no setup path", line)


class Index(unittest.TestCase):
    def test_point(self):
        self.assertEqual(sta_pulse.index_point([0.0, 0.0084, 0.0121], 0.01205, 0.00005, "P load", "test"), 2)

    def test_just_past(self):
        for value in (0.0121 + 0.0000501, 0.0121 - 0.0000501):
            with self.assertRaisesRegex(BenchError, "is no point of the index"):
                sta_pulse.index_point([0.0, 0.0084, 0.0121], value, 0.00005, "P load", "test")

    def test_two_points(self):
        with self.assertRaisesRegex(BenchError, "is no point of the index"):
            sta_pulse.index_point([0.0121, 0.01215], 0.012125, 0.00005, "P load", "test")


class Liberty(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def sdc(self, text):
        path = os.path.join(self.folder.name, "pulse_pair.sdc")
        with open(path, "w") as sdc:
            sdc.write(text)
        return path

    def test_toy_delays(self):
        delays = sta_pulse.pulse_delays(f"{CASES}/toy.lib", sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc"))
        self.assertEqual((delays["rise"]["delay"], delays["fall"]["delay"]), (0.12, 0.30))
        self.assertAlmostEqual(delays["rise"]["load"], 0.0121)
        self.assertAlmostEqual(delays["fall"]["load"], 0.01207702)

    def test_single_arc(self):
        with self.assertRaisesRegex(BenchError, "0 negative_unate arcs from CLK with cell_fall"):
            sta_pulse.pulse_delays(f"{CASES}/toy_single_arc.lib", sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc"))

    def test_load_off_the_index(self):
        sdc = sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc")
        sdc["set_load"] += 0.00006
        with self.assertRaisesRegex(BenchError, "P load"):
            sta_pulse.pulse_delays(f"{CASES}/toy.lib", sdc)

    def test_slew_off_the_index(self):
        sdc = sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc")
        sdc["slew"] = 0.05
        with self.assertRaisesRegex(BenchError, "CLK transition"):
            sta_pulse.pulse_delays(f"{CASES}/toy.lib", sdc)

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "unbalanced braces"):
            sta_pulse.pulse_delays(f"{CASES}/garbled.lib", sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc"))

    def test_missing(self):
        with self.assertRaisesRegex(BenchError, "cannot read the Liberty"):
            sta_pulse.pulse_delays(f"{CASES}/none.lib", sta_pulse.read_sdc(f"{CASES}/pulse_pair.sdc"))

    def test_sdc_without_load(self):
        with self.assertRaisesRegex(BenchError, "0 lines with set_load on pulse"):
            sta_pulse.read_sdc(self.sdc("create_clock -name clk -period 2.0 [get_ports clk]\nset_input_transition 0.05855 [get_ports clk]\n"))

    def test_sdc_with_two_clocks(self):
        text = "create_clock -name clk -period 2.0 [get_ports clk]\n" * 2
        with self.assertRaisesRegex(BenchError, "2 lines with the clock's period"):
            sta_pulse.read_sdc(self.sdc(text + "set_input_transition 0.05855 [get_ports clk]\nset_load 0.001 [get_nets pulse]\n"))

    def test_missing_sdc(self):
        with self.assertRaisesRegex(BenchError, "cannot read the SDC"):
            sta_pulse.read_sdc(os.path.join(self.folder.name, "none.sdc"))

    def test_zero_checks(self):
        self.assertIsNone(sta_pulse.constraints(f"{CASES}/toy_no_checks.lib"))
        copy = os.path.join(self.folder.name, "zero.lib")
        sta_pulse.with_zero_checks(f"{CASES}/toy_no_checks.lib", copy)
        found = sta_pulse.constraints(copy)
        for kind in ("setup_falling", "hold_falling"):
            for edge in ("^", "v"):
                self.assertEqual(sta_pulse.constraint(found[kind], edge, 0.02, None, kind), 0.0)

    def test_setup_without_hold(self):
        text = case("toy.lib")
        start = text.index('                timing_type : "hold_falling";')
        path = os.path.join(self.folder.name, "setup_only.lib")
        with open(path, "w") as library:
            library.write(text[:start] + '                timing_type : "hold_rising";' + text[start + len('                timing_type : "hold_falling";'):])
        with self.assertRaisesRegex(BenchError, "no hold_falling from GATE"):
            sta_pulse.constraints(path)


class Constraint(unittest.TestCase):
    def test_edge_picks_the_table(self):
        arc = checks([0.03, 0.03, 0.03, 0.03], [0.04, 0.04, 0.04, 0.04])
        self.assertAlmostEqual(sta_pulse.constraint(arc, "^", 0.02, 0.03, "test"), 0.03)
        self.assertAlmostEqual(sta_pulse.constraint(arc, "v", 0.02, 0.03, "test"), 0.04)

    def test_edge_picks_the_table_swapped(self):
        arc = checks([0.04, 0.04, 0.04, 0.04], [0.03, 0.03, 0.03, 0.03])
        self.assertAlmostEqual(sta_pulse.constraint(arc, "^", 0.02, 0.03, "test"), 0.04)
        self.assertAlmostEqual(sta_pulse.constraint(arc, "v", 0.02, 0.03, "test"), 0.03)

    def test_interpolation(self):
        arc = checks([0.01, 0.02, 0.03, 0.05], [0.0, 0.0, 0.0, 0.0])
        # rows 0.01 and 0.03 ns of D, columns 0.02 and 0.04 ns of GATE: halfway both ways
        self.assertAlmostEqual(sta_pulse.constraint(arc, "^", 0.02, 0.03, "test"), (0.01 + 0.02 + 0.03 + 0.05) / 4)

    def test_outside(self):
        arc = checks([0.01, 0.02, 0.03, 0.05], [0.0, 0.0, 0.0, 0.0])
        with self.assertRaisesRegex(BenchError, "outside index_1"):
            sta_pulse.constraint(arc, "^", 0.031, 0.03, "test")

    def test_no_gate_slew(self):
        arc = checks([0.01, 0.02, 0.03, 0.05], [0.0, 0.0, 0.0, 0.0])
        with self.assertRaisesRegex(BenchError, "needs the GATE fall transition"):
            sta_pulse.constraint(arc, "^", 0.02, None, "test")


class Tool(unittest.TestCase):
    def test_missing_sta(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaisesRegex(BenchError, "no OpenSTA at"):
                sta_pulse.run_sta(os.path.join(work, "sta"), f"{CASES}/toy.lib", CASES, work)


if __name__ == "__main__":
    unittest.main()
