"""Unit tests of scripts/pairbench.py on made-up waveforms of an ideal pair."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import pairbench  # noqa: E402
from flopbench import NS, PS, BenchError, Waves, read_waves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "pairbench")
SUPPLY = 1.8
STEP = 2 * PS
EDGE = 20 * PS


def trapezoid(time, start, end, high, low=0.0):
    """low, then a 20 ps ramp from start to high, high until end, and a 20 ps ramp back."""
    if time <= start or time >= end + EDGE:
        return low
    if time < start + EDGE:
        return low + (high - low) * (time - start) / EDGE
    if time <= end:
        return high
    return high - (high - low) * (time - end) / EDGE


def step(time, at, before, after):
    """before, then a 20 ps ramp centred on at, then after."""
    if time <= at - EDGE / 2:
        return before
    if time >= at + EDGE / 2:
        return after
    return before + (after - before) * (time - at + EDGE / 2) / EDGE


def ideal_waves(stimulus, rise=100 * PS, width=80 * PS, peak=SUPPLY, chain=60 * PS, q_delay=50 * PS, q_stuck=False, chains=None):
    """Waveforms of an ideal pair on a stimulus: the CLK pin rises at each source edge, GATE
    pulses rise after CLK, the chain output falls chain after CLK (or chains[i] in cycle i),
    and every Q takes the cycle's value q_delay after GATE starts to rise, or stays low with q_stuck."""
    half = pairbench.PERIOD / 2
    stop = stimulus.edges[-1] + pairbench.PERIOD
    time = [index * STEP for index in range(int(stop / STEP) + 1)]
    clock, gate, chain_out, data, q = [], [], [], [], []
    cycles = stimulus.cycles
    for at in time:
        index = max(0, min(len(cycles) - 1, int((at - pairbench.START + pairbench.PERIOD / 4) // pairbench.PERIOD)))
        edge = stimulus.edges[index]
        delay = chains[index] if chains else chain
        value = cycles[index].value
        previous = 0 if index == 0 else cycles[index - 1].value
        clock.append(step(at, edge, 0, SUPPLY) if at < edge + half / 2 else step(at, edge + half, SUPPLY, 0))
        gate.append(trapezoid(at, edge + rise, edge + rise + width, peak))
        chain_out.append(step(at, edge + delay, SUPPLY, 0) if at < edge + delay + half / 2 else step(at, edge + delay + half, 0, SUPPLY))
        data.append(SUPPLY * value)
        if q_stuck:
            q.append(0.0)
        elif at >= edge:
            q.append(step(at, edge + rise + q_delay, SUPPLY * previous, SUPPLY * value))
        else:
            q.append(SUPPLY * previous)
    columns = {"v(clk)": clock, pairbench.GATE: gate, "v(xdut.gate1)": list(gate), pairbench.DATA: data, pairbench.CHAIN: chain_out}
    for name in pairbench.QS:
        columns[name] = list(q)
    return Waves(time, columns)


def settle():
    return pairbench.build(pairbench.settle_cycles())


def good_figures(**changes):
    figures = {"width_ps": 80.0, "peak_pct": 100.0, "captured": 1, "margin_ps": 20.0, "margin_pct": 25.0, "hold_ps": 100.0}
    figures.update(changes)
    return figures


class Pulse(unittest.TestCase):
    def test_width_and_delays_against_hand_values(self):
        stimulus = settle()
        pulse = pairbench.pulse_figures(ideal_waves(stimulus), stimulus, SUPPLY)
        # GATE crosses half supply 10 ps into each 20 ps ramp: at 110 ps and 190 ps after CLK.
        self.assertAlmostEqual(pulse.clock_p_rise / PS, 110, places=3)
        self.assertAlmostEqual(pulse.clock_p_fall / PS, 190, places=3)
        self.assertAlmostEqual(pulse.width / PS, 80, places=3)
        self.assertAlmostEqual(pulse.peak, SUPPLY)
        # Q crosses at GATE's start plus 50 ps, 40 ps after GATE's half-supply crossing.
        self.assertAlmostEqual(pulse.relaxed[1] / PS, 40, places=3)
        self.assertAlmostEqual(pulse.relaxed[0] / PS, 40, places=3)

    def test_pulse_below_90_percent_is_a_miss(self):
        stimulus = settle()
        pulse = pairbench.pulse_figures(ideal_waves(stimulus, peak=0.85 * SUPPLY), stimulus, SUPPLY)
        figures = pairbench.pulse_table(pulse, SUPPLY)
        figures.update(captured=1, margin_pct=25.0)
        self.assertAlmostEqual(figures["peak_pct"], 85, places=6)
        misses = pairbench.judge("tt_025", "sharp", figures)
        self.assertEqual(len(misses), 1)
        self.assertIn("peaks at 85 %", misses[0])

    def test_pulse_below_half_supply_has_no_width_and_no_capture(self):
        stimulus = settle()
        pulse = pairbench.pulse_figures(ideal_waves(stimulus, peak=0.4 * SUPPLY), stimulus, SUPPLY)
        self.assertIsNone(pulse.width)
        figures = pairbench.pulse_table(pulse, SUPPLY)
        misses = pairbench.judge("tt_025", "sharp", figures)
        self.assertEqual(len(misses), 2)
        self.assertIn("not captured", misses[1])

    def test_least_width_and_peak_of_unequal_cycles(self):
        # Of the relaxed cycles 1 to 4, one is 50 ps narrow and another peaks at 95 %, in both orders.
        stimulus = settle()
        for narrow, low in ((2, 4), (4, 2)):
            waves = ideal_waves(stimulus)
            gate = waves[pairbench.GATE]
            for index, at in enumerate(waves.time):
                for cycle, end, peak in ((narrow, 150 * PS, SUPPLY), (low, 180 * PS, 0.95 * SUPPLY)):
                    edge = stimulus.edges[cycle]
                    if edge <= at < edge + pairbench.PERIOD / 2:
                        gate[index] = trapezoid(at, edge + 100 * PS, edge + end, peak)
            pulse = pairbench.pulse_figures(waves, stimulus, SUPPLY)
            self.assertAlmostEqual(pulse.width / PS, 50, places=3)
            self.assertAlmostEqual(pulse.peak, 0.95 * SUPPLY)
            self.assertAlmostEqual(pulse.clock_p_fall / PS, 190, places=3)


class Capture(unittest.TestCase):
    def test_q_that_never_moves_fails(self):
        stimulus = settle()
        waves = ideal_waves(stimulus, q_stuck=True)
        edge = stimulus.edges[1]
        captured, _ = pairbench.capture(waves, edge, 1, SUPPLY, edge)
        self.assertFalse(captured)

    def test_q_that_returns_fails(self):
        stimulus = settle()
        waves = ideal_waves(stimulus)
        edge = stimulus.edges[1]
        q = waves["v(q3)"]
        for index, at in enumerate(waves.time):
            if edge + 300 * PS <= at < edge + 400 * PS:
                q[index] = 0.2 * SUPPLY
        captured, _ = pairbench.capture(waves, edge, 1, SUPPLY, edge)
        self.assertFalse(captured)
        captured, _ = pairbench.capture(ideal_waves(stimulus), edge, 1, SUPPLY, edge)
        self.assertTrue(captured)

    def test_failed_capture_is_a_miss(self):
        misses = pairbench.judge("ss_125", "slow", good_figures(captured=0, margin_pct=0.0))
        self.assertEqual(misses, ["ss_125, slow CLK: D applied at the latch's setup time is not captured"])


class Sweeps(unittest.TestCase):
    def points(self, passes):
        return [pairbench.Point(index * PS, passed) for index, passed in enumerate(passes)]

    def test_boundary_of_setup_and_hold(self):
        before, after = pairbench.boundary(self.points([True, True, False, False]), "setup", True)
        self.assertEqual((before.source, after.source), (1 * PS, 2 * PS))
        before, after = pairbench.boundary(self.points([False, True, True]), "hold", False)
        self.assertEqual((before.source, after.source), (0, 1 * PS))

    def test_first_failure_ends_a_sweep_that_passes_again(self):
        before, after = pairbench.boundary(self.points([True, False, True, False]), "setup", True)
        self.assertEqual((before.source, after.source), (0, 1 * PS))

    def test_unbracketed_sweeps_fail(self):
        for passes, passing_first in (([True, True], True), ([False, True], True), ([False, False], False), ([True, False], False), ([], True)):
            with self.assertRaises(BenchError):
                pairbench.boundary(self.points(passes), "sweep", passing_first)

    def test_between_stays_inside_the_bracket(self):
        points = pairbench.between(0.0, 17 * PS)
        self.assertEqual(len(points), pairbench.SWEEP)
        self.assertAlmostEqual(points[0] / PS, 1)
        self.assertAlmostEqual(points[-1] / PS, 16)

    def test_worse_hold_of_unequal_values_in_both_orders(self):
        self.assertEqual(pairbench.pair_hold(90 * PS, 130 * PS), 130 * PS)
        self.assertEqual(pairbench.pair_hold(130 * PS, 90 * PS), 130 * PS)

    def test_least_chain_loss_of_unequal_values_in_both_orders(self):
        nominal = 100 * PS
        self.assertAlmostEqual(pairbench.chain_loss(nominal, [70 * PS, 85 * PS]) / PS, 15)
        self.assertAlmostEqual(pairbench.chain_loss(nominal, [85 * PS, 70 * PS]) / PS, 15)

    def test_chain_loss_read_from_the_chain_output(self):
        # Cycle 3's chain falls 30 ps early; a hand reading gives 30 ps lost.
        stimulus = pairbench.build([pairbench.Cycle(0, role="init"), pairbench.Cycle(1),
                                    pairbench.Cycle(0, data_at=-200 * PS, force_at=10 * PS, role="margin")])
        waves = ideal_waves(stimulus, chains=[60 * PS, 60 * PS, 30 * PS])
        pulse = pairbench.Pulse(110 * PS, 190 * PS, 80 * PS, SUPPLY, 60 * PS, {0: 40 * PS, 1: 40 * PS})
        results = pairbench.sweep_results(waves, stimulus, "margin", 0, SUPPLY, pulse)
        self.assertEqual(len(results), 1)
        self.assertTrue(results[0].passed)
        self.assertAlmostEqual(pairbench.chain_loss(pulse.chain_fall, [results[0].chain]) / PS, 30, places=3)


class Limits(unittest.TestCase):
    def test_peak_just_inside_and_just_past(self):
        self.assertEqual(pairbench.judge("tt_025", "sharp", good_figures(peak_pct=90.0)), [])
        self.assertEqual(len(pairbench.judge("tt_025", "sharp", good_figures(peak_pct=89.9))), 1)

    def test_margin_just_inside_and_just_past(self):
        self.assertEqual(pairbench.judge("ss_m40", "slow", good_figures(margin_pct=10.0)), [])
        misses = pairbench.judge("ss_m40", "slow", good_figures(margin_pct=9.9))
        self.assertEqual(len(misses), 1)
        self.assertIn("9.9 %", misses[0])

    def test_hold_binds_at_ff_m40_only(self):
        self.assertEqual(pairbench.judge("ff_m40", "sharp", good_figures(hold_ps=120.0)), [])
        misses = pairbench.judge("ff_m40", "sharp", good_figures(hold_ps=120.1))
        self.assertEqual(len(misses), 1)
        self.assertIn("120 ps", misses[0])
        self.assertEqual(pairbench.judge("tt_025", "sharp", good_figures(hold_ps=300.0)), [])


class Missing(unittest.TestCase):
    def test_missing_measure_fails(self):
        for key in ("peak_pct", "captured", "margin_pct"):
            figures = good_figures()
            del figures[key]
            with self.assertRaises(BenchError):
                pairbench.judge("tt_025", "sharp", figures)
        figures = good_figures()
        del figures["hold_ps"]
        with self.assertRaises(BenchError):
            pairbench.judge("ff_m40", "sharp", figures)

    def test_chain_output_that_never_falls_fails(self):
        stimulus = settle()
        waves = ideal_waves(stimulus)
        waves.columns[pairbench.CHAIN] = [SUPPLY] * len(waves.time)
        with self.assertRaises(BenchError):
            pairbench.pulse_figures(waves, stimulus, SUPPLY)

    def test_clock_that_never_rises_fails(self):
        stimulus = settle()
        waves = ideal_waves(stimulus)
        waves.columns["v(clk)"] = [0.0] * len(waves.time)
        with self.assertRaises(BenchError):
            pairbench.pulse_figures(waves, stimulus, SUPPLY)

    def test_waveform_file_without_a_vector_fails(self):
        with self.assertRaises(BenchError):
            read_waves(os.path.join(CASES, "missing_vector.txt"), pairbench.VECTORS)

    def test_garbled_waveform_file_fails(self):
        with self.assertRaises(BenchError):
            read_waves(os.path.join(CASES, "garbled.txt"), pairbench.VECTORS)


if __name__ == "__main__":
    unittest.main()
