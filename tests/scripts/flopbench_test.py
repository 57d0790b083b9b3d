"""Unit tests of scripts/flopbench.py and scripts/liberty_check.py on made-up waveforms and a made-up Liberty."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flopbench  # noqa: E402
import liberty_check  # noqa: E402
from flopbench import FF, NS, PS, BenchError, Waves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flopbench")
SUPPLY = 1.8


def ramp_waves(times, levels):
    """A waveform of straight segments through (time, level) points, sampled every 5 ps."""
    step = 5 * PS
    samples = [times[0] + index * step for index in range(int((times[-1] - times[0]) / step) + 1)]
    values = []
    for at in samples:
        for index in range(len(times) - 1):
            if times[index] <= at <= times[index + 1]:
                share = (at - times[index]) / (times[index + 1] - times[index]) if times[index + 1] > times[index] else 0
                values.append(levels[index] + share * (levels[index + 1] - levels[index]))
                break
    return samples, values


def flop_waves(bench, delay=100 * PS, q_stuck=False, supply_current=1e-6, clock_charge=2 * FF * SUPPLY):
    """Waveforms of an ideal flop on a plan: Q follows the captured D after `delay`,
    VPWR draws a constant current and CLK takes `clock_charge` at each edge."""
    stop = bench.stop
    step = 5 * PS
    time = [index * step for index in range(int(stop / step) + 1)]

    def level(changes, at, ramp=flopbench.RAMP):
        value = 0.0
        for when, target in changes:
            if at >= when + ramp / 2:
                value = float(target)
            elif at > when - ramp / 2:
                share = (at - (when - ramp / 2)) / ramp
                value = value + (target - value) * share
                break
            else:
                break
        return value * SUPPLY

    clock_changes = flopbench.clock_changes(bench.clock)
    data_changes = sorted(bench.data)
    clock = [level(clock_changes, at) for at in time]
    data = [level(data_changes, at) for at in time]
    q_changes = []
    state = 0
    for edge, _ in bench.clock:
        captured = 1 if level(data_changes, edge) > SUPPLY / 2 else 0
        if captured != state and not q_stuck:
            q_changes.append((edge + delay, captured))
            state = captured
    q = [level(q_changes, at) for at in time]
    clock_current = []
    for at in time:
        current = 0.0
        for when, target in clock_changes:
            if abs(at - when) < flopbench.RAMP / 2:
                current = (clock_charge if target else -clock_charge) / flopbench.RAMP
        clock_current.append(current)
    columns = {
        "v(clk_f0)": clock,
        "v(d_f0)": data,
        "v(q_f0)": q,
        "i(vpwr_f0)": [-supply_current] * len(time),
        "i(vclk_f0)": clock_current,
        "i(vd_f0)": [0.0] * len(time),
    }
    return Waves(time, columns)


class Crossings(unittest.TestCase):
    def test_crossing_interpolates(self):
        time, values = ramp_waves([0, 1 * NS, 2 * NS], [0, 0, 1.8])
        waves = Waves(time, {"v": values})
        self.assertAlmostEqual(flopbench.crossing(waves, "v", 0.9, True, 0, 2 * NS) / NS, 1.5, places=6)
        self.assertIsNone(flopbench.crossing(waves, "v", 0.9, False, 0, 2 * NS))
        self.assertIsNone(flopbench.crossing(waves, "v", 0.9, True, 0, 1.4 * NS))

    def test_integral_of_a_constant(self):
        time, values = ramp_waves([0, 2 * NS], [1.0, 1.0])
        waves = Waves(time, {"i": values})
        self.assertAlmostEqual(flopbench.integral(waves, "i", 0.3 * NS, 1.3 * NS) / NS, 1.0, places=6)

    def test_integral_outside_the_run_fails(self):
        time, values = ramp_waves([0, 2 * NS], [1.0, 1.0])
        with self.assertRaisesRegex(BenchError, "outside the run"):
            flopbench.integral(Waves(time, {"i": values}), "i", 1 * NS, 3 * NS)


class LeastDToQ(unittest.TestCase):
    # (setup, D-to-Q) in ps, largest setup first, None for a miss
    SWEEP = [(300, 400), (250, 350), (200, 310), (150, 300), (100, 330), (50, None), (0, None)]

    def points(self, sweep):
        return [(setup * PS, None if value is None else value * PS) for setup, value in sweep]

    def test_least_in_the_middle(self):
        least, setup = flopbench.least_d_to_q(self.points(self.SWEEP), "case")
        self.assertAlmostEqual(least / PS, 300)
        self.assertAlmostEqual(setup / PS, 150)

    def test_either_sweep_order(self):
        least, setup = flopbench.least_d_to_q(self.points(list(reversed(self.SWEEP))), "case")
        self.assertAlmostEqual(least / PS, 300)
        self.assertAlmostEqual(setup / PS, 150)

    def test_unequal_values_in_both_orders(self):
        first = [(300, 400), (250, 305), (200, 310), (150, 300), (100, 330), (50, None)]
        second = [(300, 400), (250, 300), (200, 310), (150, 305), (100, 330), (50, None)]
        self.assertAlmostEqual(flopbench.least_d_to_q(self.points(first), "case")[1] / PS, 150)
        self.assertAlmostEqual(flopbench.least_d_to_q(self.points(second), "case")[1] / PS, 250)

    def test_least_at_the_largest_setup_is_undecided(self):
        sweep = [(300, 290), (250, 300), (200, 310), (150, None)]
        with self.assertRaisesRegex(BenchError, "not bracketed"):
            flopbench.least_d_to_q(self.points(sweep), "case")

    def test_least_at_the_smallest_setup_is_undecided(self):
        sweep = [(300, 400), (250, 350), (200, 310), (150, 300)]
        with self.assertRaisesRegex(BenchError, "not bracketed"):
            flopbench.least_d_to_q(self.points(sweep), "case")

    def test_a_miss_above_the_least_is_undecided(self):
        sweep = [(300, 400), (250, None), (200, 300), (150, 330), (100, None)]
        with self.assertRaisesRegex(BenchError, "not bracketed"):
            flopbench.least_d_to_q(self.points(sweep), "case")

    def test_no_capture(self):
        with self.assertRaisesRegex(BenchError, "no offset of the sweep captured"):
            flopbench.least_d_to_q(self.points([(100, None), (50, None)]), "case")


class Measure(unittest.TestCase):
    def test_ideal_flop(self):
        bench = flopbench.plan([])
        figures = flopbench.measure(flop_waves(bench), "f0", bench, SUPPLY, "toy", "tt")
        self.assertAlmostEqual(figures["clk_q_rise_ps"], 100, delta=0.5)
        self.assertAlmostEqual(figures["clk_q_fall_ps"], 100, delta=0.5)
        self.assertAlmostEqual(figures["clk_cap_ff"], 2.0, delta=0.05)
        # 1 uA for a 4 ns cycle at 1.8 V
        self.assertAlmostEqual(figures["energy_d0_fj"], 7.2, delta=0.01)
        self.assertAlmostEqual(figures["energy_d1_fj"], 7.2, delta=0.01)
        self.assertAlmostEqual(figures["clk_slew_q_rise_ps"], 30, delta=1)

    def test_rise_and_fall_are_told_apart(self):
        bench = flopbench.plan([])
        waves = flop_waves(bench)
        # delay only the rise of Q by 50 ps more
        q = waves["v(q_f0)"]
        shift = 10
        rise_at = bench.captures["rise"]
        first = next(index for index, at in enumerate(waves.time) if at > rise_at)
        last = next(index for index, at in enumerate(waves.time) if at > rise_at + 1 * NS)
        q[first:last] = [q[first]] * shift + q[first:last - shift]
        figures = flopbench.measure(waves, "f0", bench, SUPPLY, "toy", "tt")
        self.assertAlmostEqual(figures["clk_q_rise_ps"], 150, delta=0.5)
        self.assertAlmostEqual(figures["clk_q_fall_ps"], 100, delta=0.5)

    def test_q_that_never_moves_fails(self):
        bench = flopbench.plan([])
        with self.assertRaisesRegex(BenchError, "clock-to-Q rise does not resolve"):
            flopbench.measure(flop_waves(bench, q_stuck=True), "f0", bench, SUPPLY, "toy", "tt")

    def test_sweep_of_an_ideal_flop_is_undecided(self):
        # An ideal flop captures down to zero setup, so the least lies at the sweep's end.
        bench = flopbench.plan(flopbench.offsets(30, 10))
        with self.assertRaisesRegex(BenchError, "not bracketed"):
            flopbench.measure(flop_waves(bench), "f0", bench, SUPPLY, "toy", "tt")


class Inputs(unittest.TestCase):
    def test_missing_netlist(self):
        with self.assertRaisesRegex(BenchError, "no netlist at"):
            flopbench.subckt_ports(os.path.join(CASES, "no_such.spice"), "ab_dfxtp_tspc_1")

    def test_netlist_without_the_cell(self):
        with self.assertRaisesRegex(BenchError, "has no .subckt ab_dfxtp_tspc_1"):
            flopbench.subckt_ports(os.path.join(CASES, "no_subckt.spice"), "ab_dfxtp_tspc_1")

    def test_garbled_waves(self):
        with self.assertRaisesRegex(BenchError, "unreadable row"):
            flopbench.read_waves(os.path.join(CASES, "garbled_waves.txt"), ["v(a)", "v(b)"])

    def test_waves_with_too_few_vectors(self):
        with self.assertRaisesRegex(BenchError, "expected 3"):
            flopbench.read_waves(os.path.join(CASES, "garbled_waves.txt"), ["v(a)", "v(b)", "v(c)"])

    def test_missing_corner(self):
        with self.assertRaisesRegex(BenchError, "no corner file"):
            flopbench.corner_supply("nokit_025")


class Slower(unittest.TestCase):
    def results(self, first, second):
        figures = lambda value: {key: value for key in flopbench.DELAYS}
        a, b = flopbench.Flop("a", "", ""), flopbench.Flop("b", "", "")
        return [a, b], {"tt": {("a", flopbench.LOAD): figures(first), ("b", flopbench.LOAD): figures(second)}}

    def test_both_orders(self):
        flops, results = self.results(200, 210)
        self.assertEqual(flopbench.slower(["tt"], flops, results), [])
        flops, results = self.results(210, 200)
        self.assertEqual(len(flopbench.slower(["tt"], flops, results)), 4)


class Liberty(unittest.TestCase):
    def cell(self):
        return liberty_check.read_cell(os.path.join(CASES, "small.lib"), "toy_dff_1")

    def test_lookup_by_hand(self):
        arc = liberty_check.timing(self.cell().one("pin", "Q"), "CLK", "rising_edge", "Q")
        # halfway in both indices: (0.100 + 0.200 + 0.140 + 0.240) / 4
        self.assertAlmostEqual(liberty_check.lookup(arc.one("cell_rise"), "cell_rise", 0.055, 0.01), 0.17)
        self.assertAlmostEqual(liberty_check.lookup(arc.one("cell_fall"), "cell_fall", 0.01, 0.02), 0.25)

    def test_lookup_outside_the_index_fails(self):
        arc = liberty_check.timing(self.cell().one("pin", "Q"), "CLK", "rising_edge", "Q")
        with self.assertRaisesRegex(BenchError, "lies outside index_2"):
            liberty_check.lookup(arc.one("cell_rise"), "cell_rise", 0.05, 0.5)

    def test_expected_figures(self):
        figures = {"clk_slew_q_rise_ps": 10, "clk_slew_q_fall_ps": 10, "clk_fall_slew_ps": 10, "d_slew_ps": 10,
                   "d_q_rise_ps": 0, "d_q_fall_ps": 0}
        expected = liberty_check.expected(self.cell(), figures, 10 * FF)
        self.assertAlmostEqual(expected["clk_q_rise_ps"], 150)
        self.assertAlmostEqual(expected["clk_q_fall_ps"], 200)
        self.assertAlmostEqual(expected["setup_rise_ps"], 50)
        self.assertAlmostEqual(expected["setup_fall_ps"], 100)
        self.assertAlmostEqual(expected["d_q_fall_ps"], 300)
        self.assertAlmostEqual(expected["energy_d0_fj"], 40)
        self.assertAlmostEqual(expected["clk_cap_ff"], 2.0)
        self.assertAlmostEqual(expected["d_cap_ff"], 1.5)

    def test_garbled_liberty(self):
        with self.assertRaisesRegex(BenchError, r"garbled.lib \(cell toy_dff_1\):50: unexpected '\('"):
            liberty_check.read_cell(os.path.join(CASES, "garbled.lib"), "toy_dff_1")

    def test_missing_cell(self):
        with self.assertRaisesRegex(BenchError, "no cell nokit_dff_1"):
            liberty_check.read_cell(os.path.join(CASES, "small.lib"), "nokit_dff_1")

    def test_missing_liberty(self):
        with self.assertRaisesRegex(BenchError, "cannot read the Liberty"):
            liberty_check.read_cell(os.path.join(CASES, "no_such.lib"), "toy_dff_1")

    def test_limits_just_past_and_just_inside(self):
        inside, ok = liberty_check.judge({"clk_q_rise_ps": 109.9}, {"clk_q_rise_ps": 100.0}, 10 * FF)
        self.assertTrue(ok)
        past, ok = liberty_check.judge({"clk_q_rise_ps": 110.1}, {"clk_q_rise_ps": 100.0}, 10 * FF)
        self.assertFalse(ok)
        past, ok = liberty_check.judge({"clk_q_rise_ps": 89.9}, {"clk_q_rise_ps": 100.0}, 10 * FF)
        self.assertFalse(ok)
        past, ok = liberty_check.judge({"setup_rise_ps": 125.1}, {"setup_rise_ps": 100.0}, 10 * FF)
        self.assertFalse(ok)
        inside, ok = liberty_check.judge({"energy_d0_fj": 119.9}, {"energy_d0_fj": 100.0}, 10 * FF)
        self.assertTrue(ok)
        past, ok = liberty_check.judge({"clk_cap_ff": 2.41}, {"clk_cap_ff": 2.0}, 10 * FF)
        self.assertFalse(ok)


if __name__ == "__main__":
    unittest.main()
