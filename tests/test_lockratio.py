import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lockratio  # noqa: E402
import measure  # noqa: E402
import test_measure as signals  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORE = os.path.join(CASES, "lockratio", "core.spice")
VDD = signals.VDD
RELEASE = 20e-9
FIRST, LAST = measure.LOCKRATIO_CYCLES


# signal builders

def trial_signals(frequency, lag, feed=None):
    end = RELEASE + (LAST + 2) / frequency
    reference = signals.periodic_edges(frequency, 0.0, end)
    output = []
    cycle = 0
    while True:
        rise = RELEASE + (cycle + 0.3 + lag(cycle)) / frequency
        if rise + 0.5 / frequency >= end:
            break
        output += [rise, rise + 0.5 / frequency]
        cycle += 1
    waves = {
        "v(pd)": signals.step(RELEASE, VDD, 0.0),
        "v(ref)": signals.square_points(reference),
        "v(out)": signals.square_points(output),
    }
    if feed:
        waves[measure.LOCKRATIO_FEED[0]] = signals.constant(feed[0])
        waves[measure.LOCKRATIO_FEED[1]] = signals.constant(feed[1])
    return waves, end


def free_signals(frequency, early=None, feed=None):
    end = 2.1e-6
    edges = signals.periodic_edges(early or frequency, 0.2e-6, 1.0e-6)
    edges += signals.periodic_edges(frequency, 1.1e-6, end)
    waves = {"v(pd)": signals.step(RELEASE, VDD, 0.0), "v(out)": signals.square_points(edges)}
    if feed:
        waves[measure.LOCKRATIO_FEED[0]] = signals.constant(feed[0])
        waves[measure.LOCKRATIO_FEED[1]] = signals.constant(feed[1])
    return waves, end


def locked(cycle):
    return 0.0


def drifting(rate, start=FIRST):
    return lambda cycle: rate * max(0, cycle - start)


def plot_of(waves, end):
    folder = tempfile.mkdtemp()
    try:
        grid, columns = signals.build_plot(waves, end, 2e-9)
        signals.write_raw(os.path.join(folder, "run.raw"), grid, columns)
        return measure.run_file(folder, "run.raw")
    finally:
        shutil.rmtree(folder)


# lock trials

class LockTrial(unittest.TestCase):
    def test_constant_phase_holds(self):
        frequency, held, window = measure.lock_trial(plot_of(*trial_signals(16.5e6, locked)), VDD)
        self.assertAlmostEqual(frequency, 16.5e6, delta=1e3)
        self.assertTrue(held)
        self.assertAlmostEqual(window[0], (FIRST + 1) / 16.5e6, delta=2e-9)
        self.assertAlmostEqual(window[1], (LAST + 1) / 16.5e6, delta=2e-9)

    def test_drift_against_the_limit(self):
        cycles = LAST - FIRST
        limit = measure.LOCKRATIO_DRIFT
        for drift, expected in ((0.7 * limit, True), (1.3 * limit, False), (-0.7 * limit, True), (-1.3 * limit, False)):
            _, held, _ = measure.lock_trial(plot_of(*trial_signals(16e6, drifting(drift / cycles))), VDD)
            self.assertEqual(held, expected, drift)

    def test_pull_in_before_the_window_is_not_judged(self):
        def pull_in(cycle):
            return min(cycle, 40) * 0.03
        _, held, _ = measure.lock_trial(plot_of(*trial_signals(15e6, pull_in)), VDD)
        self.assertTrue(held)

    def test_wobble_inside_the_window_counts_peak_to_peak(self):
        def wobble(cycle):
            return 0.8 * measure.LOCKRATIO_DRIFT if cycle == (FIRST + LAST) // 2 else 0.0
        _, held, _ = measure.lock_trial(plot_of(*trial_signals(16e6, wobble)), VDD)
        self.assertTrue(held)

        def swing(cycle):
            return 0.8 * measure.LOCKRATIO_DRIFT * (1 if cycle == FIRST + 5 else -1 if cycle == LAST - 5 else 0)
        _, held, _ = measure.lock_trial(plot_of(*trial_signals(16e6, swing)), VDD)
        self.assertFalse(held)

    def test_slip_in_the_window_is_lost(self):
        def slip(cycle):
            return 1.0 if cycle > FIRST + 5 else 0.0
        _, held, _ = measure.lock_trial(plot_of(*trial_signals(15e6, slip)), VDD)
        self.assertFalse(held)

    def test_short_trial_fails(self):
        waves, end = trial_signals(16e6, locked)
        with self.assertRaises(measure.MeasureError):
            measure.lock_trial(plot_of(waves, end * 0.8), VDD)

    def test_missing_release_fails(self):
        waves, end = trial_signals(16e6, locked)
        waves["v(pd)"] = signals.constant(VDD)
        with self.assertRaises(measure.MeasureError):
            measure.lock_trial(plot_of(waves, end), VDD)


class FreeRun(unittest.TestCase):
    def test_frequency_read_after_the_feed_settles(self):
        frequency = measure.free_frequency(plot_of(*free_signals(16.1e6, early=15.0e6)), VDD)
        self.assertAlmostEqual(frequency, 16.1e6, delta=2e3)

    def test_too_few_periods_fail(self):
        waves, _ = free_signals(16.1e6)
        with self.assertRaises(measure.MeasureError):
            measure.free_frequency(plot_of(waves, 1.5e-6), VDD)

    def test_feed_error_both_signs(self):
        for output, expected in ((4.2e-6, 0.05), (3.8e-6, -0.05)):
            plot = plot_of(*free_signals(16e6, feed=(4.0e-6, output)))
            self.assertAlmostEqual(measure.feed_error(plot, (1.2e-6, 2.0e-6)), expected, delta=1e-6)

    def test_feed_without_input_current_fails(self):
        plot = plot_of(*free_signals(16e6, feed=(0.0, 4.0e-6)))
        with self.assertRaises(measure.MeasureError):
            measure.feed_error(plot, (1.2e-6, 2.0e-6))


# edges and ratio

class Bounds(unittest.TestCase):
    def test_bounds_in_both_orders_and_sides(self):
        for side in (+1, -1):
            trials = [(16e6 * (1 + side * 0.04), True), (16e6 * (1 + side * 0.05), False),
                      (16e6 * (1 + side * 0.02), True), (16e6 * (1 + side * 0.08), False)]
            for ordered in (trials, trials[::-1]):
                held, lost = measure.edge_bounds(16e6, ordered, side)
                self.assertAlmostEqual(held, 0.04, delta=1e-9)
                self.assertAlmostEqual(lost, 0.05, delta=1e-9)

    def test_missing_side_is_none(self):
        self.assertEqual(measure.edge_bounds(16e6, [(16.8e6, True)], +1)[1], None)
        self.assertEqual(measure.edge_bounds(16e6, [(16.8e6, False)], +1)[0], None)

    def test_lock_beyond_a_loss_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.edge_bounds(16e6, [(16.8e6, False), (17.0e6, True)], +1)

    def test_trial_on_the_wrong_side_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.edge_bounds(16e6, [(15.5e6, True)], +1)

    def test_ratio_bounds(self):
        edges = {"double": {"upper": (0.09, 0.10), "lower": (0.07, 0.08)},
                 "single": {"upper": (0.05, 0.06), "lower": (0.04, 0.05)}}
        ranges, (low, ratio, high) = measure.ratio_bounds(edges)
        self.assertAlmostEqual(ranges["double"][1], 0.17, delta=1e-12)
        self.assertAlmostEqual(low, 0.16 / 0.11, delta=1e-12)
        self.assertAlmostEqual(ratio, 0.17 / 0.10, delta=1e-12)
        self.assertAlmostEqual(high, 0.18 / 0.09, delta=1e-12)

    def test_unbounded_edge_fails(self):
        edges = {"double": {"upper": (0.09, None), "lower": (0.07, 0.08)},
                 "single": {"upper": (0.05, 0.06), "lower": (0.04, 0.05)}}
        with self.assertRaises(measure.MeasureError):
            measure.ratio_bounds(edges)


class RunFolder(unittest.TestCase):
    free = {"double": 16.0e6, "single": 16.2e6}
    edges = {("double", "upper"): 0.095, ("double", "lower"): 0.072,
             ("single", "upper"): 0.052, ("single", "lower"): 0.043}

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, variant, label, waves, end):
        os.makedirs(os.path.join(self.folder, variant, label), exist_ok=True)
        grid, columns = signals.build_plot(waves, end, 2e-9)
        signals.write_raw(os.path.join(self.folder, variant, label, "run.raw"), grid, columns)

    def write_folder(self, offsets, feeds=None):
        feeds = feeds or {}
        for variant, free in self.free.items():
            self.write(variant, "free", *free_signals(free))
        for (variant, edge), trials in offsets.items():
            side = lockratio.SIDES[edge]
            for number, offset in enumerate(trials, 1):
                held = offset < self.edges[(variant, edge)]
                feed = feeds.get((variant, edge, number), (4e-6, 4e-6)) if variant == "single" else None
                lag = locked if held else drifting(0.02)
                frequency = self.free[variant] * (1 + side * offset)
                self.write(variant, f"{edge}_{number}", *trial_signals(frequency, lag, feed))

    def test_known_ratio_and_bounds(self):
        self.write_folder({("double", "upper"): [0.09, 0.10], ("double", "lower"): [0.07, 0.08],
                           ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]})
        figures = measure.lockratio(self.folder, VDD)
        self.assertAlmostEqual(figures["free_double_mhz"], 16.0, delta=0.002)
        self.assertAlmostEqual(figures["free_single_mhz"], 16.2, delta=0.002)
        self.assertAlmostEqual(figures["upper_double_pct"], 9.5, delta=0.01)
        self.assertAlmostEqual(figures["range_double_pct"], 17.0, delta=0.02)
        self.assertAlmostEqual(figures["range_single_pct"], 10.0, delta=0.02)
        self.assertAlmostEqual(figures["ratio"], 1.7, delta=0.003)
        self.assertAlmostEqual(figures["ratio_low"], 16 / 11, delta=0.003)
        self.assertAlmostEqual(figures["ratio_high"], 2.0, delta=0.003)
        self.assertEqual(figures["trials"], 8)

    def test_worst_feed_in_both_orders(self):
        offsets = {("double", "upper"): [0.09, 0.10], ("double", "lower"): [0.07, 0.08],
                   ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]}
        for first, second in (((4e-6, 4.016e-6), (4e-6, 3.972e-6)), ((4e-6, 3.972e-6), (4e-6, 4.016e-6))):
            self.write_folder(offsets, {("single", "upper", 1): first, ("single", "lower", 2): second})
            self.assertAlmostEqual(measure.lockratio(self.folder, VDD)["feed_error_pct"], -0.7, delta=1e-4)

    def test_feed_off_its_mean_fails(self):
        offsets = {("double", "upper"): [0.09, 0.10], ("double", "lower"): [0.07, 0.08],
                   ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]}
        self.write_folder(offsets, {("single", "lower", 1): (4e-6, 4e-6 * (1 + 1.5 * measure.LOCKRATIO_FEED_LIMIT))})
        with self.assertRaises(measure.MeasureError):
            measure.lockratio(self.folder, VDD)

    def test_edge_without_a_lost_trial_fails(self):
        self.write_folder({("double", "upper"): [0.09], ("double", "lower"): [0.07, 0.08],
                           ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]})
        with self.assertRaises(measure.MeasureError):
            measure.lockratio(self.folder, VDD)
        self.assertEqual(measure.lock_edges(self.folder, VDD)["double"]["upper"][1], None)

    def test_missing_free_run_fails(self):
        self.write_folder({("double", "upper"): [0.09, 0.10], ("double", "lower"): [0.07, 0.08],
                           ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]})
        shutil.rmtree(os.path.join(self.folder, "single", "free"))
        with self.assertRaises(measure.MeasureError):
            measure.lockratio(self.folder, VDD)

    def test_garbled_trial_fails(self):
        self.write_folder({("double", "upper"): [0.09, 0.10], ("double", "lower"): [0.07, 0.08],
                           ("single", "upper"): [0.05, 0.06], ("single", "lower"): [0.04, 0.05]})
        shutil.copy(os.path.join(CASES, "garbled_waveform.dat"),
                    os.path.join(self.folder, "double", "lower_2", "run.raw"))
        with self.assertRaises(measure.MeasureError):
            measure.lockratio(self.folder, VDD)


# bisection

class Bisection(unittest.TestCase):
    def test_first_trial_in_the_middle_of_the_guess(self):
        self.assertAlmostEqual(lockratio.trial_offset(None, None, (0.04, 0.06)), 0.05)

    def test_steps_out_and_in_by_half_the_guess(self):
        self.assertAlmostEqual(lockratio.trial_offset(0.05, None, (0.04, 0.06)), 0.06)
        self.assertAlmostEqual(lockratio.trial_offset(None, 0.05, (0.04, 0.06)), 0.04)
        self.assertAlmostEqual(lockratio.trial_offset(None, 0.015, (0.04, 0.06)), 0.0075)

    def test_bisects_between_trials(self):
        self.assertAlmostEqual(lockratio.trial_offset(0.05, 0.06, (0.01, 0.02)), 0.055)

    def edges(self, double_upper, single_lower):
        return {"double": {"upper": double_upper, "lower": (0.07, 0.08)},
                "single": {"upper": (0.05, 0.06), "lower": single_lower}}

    def test_every_edge_until_all_are_bounded(self):
        self.assertEqual(lockratio.chosen_edges(self.edges((0.09, None), (0.04, 0.05))), list(lockratio.EDGES))

    def test_widest_bins_against_their_range_in_both_orders(self):
        wide, narrow = (0.040, 0.050), (0.045, 0.0453)
        chosen = lockratio.chosen_edges(self.edges((0.090, 0.0903), wide))
        self.assertIn(("single", "lower"), chosen)
        self.assertNotIn(("double", "upper"), chosen)
        chosen = lockratio.chosen_edges(self.edges((0.080, 0.110), narrow))
        self.assertIn(("double", "upper"), chosen)
        self.assertNotIn(("single", "lower"), chosen)

    def test_decided_either_way(self):
        def edges(double, single):
            return {"double": dict(zip(("upper", "lower"), double)), "single": dict(zip(("upper", "lower"), single))}
        above = edges(((0.094, 0.095), (0.075, 0.076)), ((0.045, 0.046), (0.040, 0.041)))
        below = edges(((0.090, 0.091), (0.070, 0.071)), ((0.050, 0.051), (0.045, 0.046)))
        wide = edges(((0.090, 0.100), (0.070, 0.080)), ((0.045, 0.050), (0.040, 0.045)))
        open_edge = edges(((0.094, None), (0.075, 0.076)), ((0.045, 0.046), (0.040, 0.041)))
        self.assertTrue(lockratio.decided(above, 1.8))
        self.assertTrue(lockratio.decided(below, 1.8))
        self.assertFalse(lockratio.decided(wide, 1.8))
        self.assertFalse(lockratio.decided(open_edge, 1.8))


# single-injection core

class SingleCore(unittest.TestCase):
    def setUp(self):
        with open(CORE) as handle:
            self.text = handle.read()

    def test_moves_both_fingers_and_nothing_else(self):
        core = lockratio.single_injection_core(self.text, 6.0)
        lines = core.splitlines()
        self.assertEqual(lines[0].split()[:2], [".subckt", "assilo_core_single"])
        self.assertEqual(lines[0].split()[-2:], ["inject2", "c2"])
        self.assertEqual(lines[-1], ".ends assilo_core_single")
        moved = [line.split()[0] for line in lines if "inject2" in line.split()[1:4]]
        self.assertEqual(moved, ["X97", "X133"])
        self.assertIn("X17 c2 xsteer_gate2 ITAIL ITAIL", core)
        self.assertIn("X9 c2 VSS", core)
        self.assertIn("Cw42 IINJ c2", core)
        self.assertNotIn("tail_dac", core)

    def test_width_against_the_schematic(self):
        self.assertEqual(lockratio.schematic_width(), 6.0)
        with self.assertRaises(lockratio.NetlistError):
            lockratio.single_injection_core(self.text, 3.0)

    def test_missing_finger_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("X133"))
        with self.assertRaises(lockratio.NetlistError):
            lockratio.single_injection_core(text, 6.0)

    def test_missing_or_repeated_core_fails(self):
        for text in (self.text.replace("assilo_core", "other_core"), self.text + self.text):
            with self.assertRaises(lockratio.NetlistError):
                lockratio.single_injection_core(text, 6.0)

    def test_renamed_nets_fail(self):
        for old, new in (("xinject_g2 ", "xinject_gate2 "), (" c2", " cap2"), ("IINJ", "INJ")):
            with self.assertRaises(lockratio.NetlistError):
                lockratio.single_injection_core(self.text.replace(old, new), 6.0)

    def test_taken_net_fails(self):
        text = self.text.replace("X9 c2 VSS", "X9 c2 inject2")
        with self.assertRaises(lockratio.NetlistError):
            lockratio.single_injection_core(text, 6.0)

    def test_other_device_on_the_gate_fails(self):
        text = self.text.replace(".ends assilo_core", "X200 c1 xinject_g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                 ".ends assilo_core")
        with self.assertRaises(lockratio.NetlistError):
            lockratio.single_injection_core(text, 6.0)


class RowLimit(unittest.TestCase):
    def test_limit_of_the_locked_row(self):
        self.assertEqual(lockratio.row_limit(), 1.8)

    def test_missing_row_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "limits.toml")
        with open(path, "w") as handle:
            handle.write('[[spec]]\nname = "other"\nfigure = "other.ratio"\nmin = 1\n')
        with self.assertRaises(measure.MeasureError):
            lockratio.row_limit(path)
        shutil.rmtree(folder)


# run log

class RunLog(unittest.TestCase):
    def simulate_with_log(self, text, status=0, variant="double", raw=True):
        folder = tempfile.mkdtemp()

        def fake_run(command, cwd, stdout, stderr):
            stdout.write(text)
            if raw:
                open(os.path.join(cwd, "run.raw"), "w").close()
            return subprocess.CompletedProcess(command, status)

        variables = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "/pdk"}
        with mock.patch.dict(os.environ, variables), mock.patch.object(lockratio.subprocess, "run", fake_run):
            lockratio.simulate(folder, variant, "upper_1", 1, 17.5e6, 3.6e-6, "/run/single_core.spice")
        return folder

    def deck(self, folder, variant):
        with open(os.path.join(folder, variant, "upper_1", "run.sp")) as deck:
            return deck.read()

    def test_net_named_mirror_is_no_error(self):
        text = self.deck(self.simulate_with_log("xmacro.xcore.xcompare1_mirror         0.225272\n"), "double")
        self.assertIn(".param fref=17500000\n", text)
        self.assertIn(".param injection=1\n", text)
        self.assertIn(" assilo\n", text)
        self.assertIn("set num_threads=1", text)
        self.assertNotIn(".ic", text)

    def test_single_deck_starts_the_feed_and_saves_its_currents(self):
        text = self.deck(self.simulate_with_log("", variant="single"), "single")
        self.assertIn(" single_macro\n", text)
        self.assertIn(".include /run/single_core.spice", text)
        self.assertIn(f".ic v(xmacro.inject2)={lockratio.FEED_START['trial']:g}", text)
        self.assertIn("@m.xmacro.xfeed.xinput.msky130_fd_pr__nfet_01v8[id]", text)

    def test_error_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log("Error: measure  out_b  (WHEN) : out of interval\n")

    def test_failed_measure_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log(" meas tran out_b failed!\n")

    def test_nonzero_exit_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log("", status=1)

    def test_missing_raw_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log("", raw=False)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(measure.MeasureError):
                lockratio.simulate(tempfile.mkdtemp(), "single", "lower_1", 1, 15e6, 4e-6, "core.spice")


if __name__ == "__main__":
    unittest.main()
