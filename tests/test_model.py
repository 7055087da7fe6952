import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise  # noqa: E402
import write_corners  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import EDGE, build_plot, constant, periodic_edges, square_points, step  # noqa: E402

PARAMETERS = {
    "NominalSupply": 1.8, "RampNs": 26.0, "LoopDelayNs": 5.0, "TailCode0": 0.84, "TailBit0": 0.01,
    "TailBit1": 0.02, "TailBit2": 0.04, "TailBit3": 0.08, "TailBit4": 0.16, "InjectionRatio": 0.2,
    "IdleInjectionShare": 0.4, "PushingPerVolt": 0.03, "WakeNs": 300.0,
}


def plot_of(signals, end, step_size=1e-9):
    grid, columns = build_plot(signals, end, step_size)
    plot = dict(columns)
    plot["time"] = grid
    return plot


# free-running run

def ramp_points(starts, ends, slope):
    points = [(0.0, 0.0)]
    for start, end in zip(starts, ends):
        points.append((start, 0.0))
        points.append((end, slope * (end - start)))
        points.append((end + EDGE, 0.0))
    return points


def free_run_signals(vdd, stepped, wake, before_hz, after_hz, ramp, step_time=characterise.STEP_TIME, end=2.3e-6):
    release = 20e-9
    edges = periodic_edges(before_hz, release + wake, step_time)
    edges += periodic_edges(after_hz, edges[-1] + 0.5 / after_hz, end)
    slope = 0.5 / ramp
    return {
        "v(pd)": step(release, vdd, 0.0),
        "v(out)": square_points(edges),
        "v(vref)": constant(0.5),
        "v(vdd)": step(step_time, vdd, stepped),
        "v(xmacro.xcore.c1)": ramp_points(edges[0::2], edges[1::2], slope),
        "v(xmacro.xcore.c2)": ramp_points(edges[1::2], edges[2::2], slope),
    }


class FreeRun(unittest.TestCase):
    def test_known_run(self):
        plot = plot_of(free_run_signals(1.62, 1.98, 250e-9, 15e6, 15.6e6, 28e-9), 2.3e-6)
        figures = characterise.free_run_figures(plot, 1.62, 1.98)
        self.assertAlmostEqual(figures["wake_ns"], 250.0, delta=0.5)
        self.assertAlmostEqual(figures["frequency_mhz"], 15.0, delta=0.005)
        self.assertAlmostEqual(figures["half_period_ns"], 100.0 / 3, delta=0.02)
        self.assertAlmostEqual(figures["slope_ramp_ns"], 28.0, delta=0.1)
        self.assertAlmostEqual(figures["stepped_frequency_mhz"], 15.6, delta=0.005)
        self.assertAlmostEqual(figures["pushing_per_volt"], 0.04 / 0.36, delta=0.002)

    def test_falling_supply_gives_its_own_sign(self):
        plot = plot_of(free_run_signals(1.98, 1.62, 200e-9, 16e6, 15.5e6, 25e-9), 2.3e-6)
        figures = characterise.free_run_figures(plot, 1.98, 1.62)
        self.assertAlmostEqual(figures["pushing_per_volt"], (15.5 / 16 - 1) / -0.36, delta=0.002)
        self.assertGreater(figures["pushing_per_volt"], 0.0)

    def test_run_without_step(self):
        plot = plot_of(free_run_signals(1.8, 1.8, 300e-9, 13.5e6, 13.5e6, 30e-9, end=1.4e-6), 1.4e-6)
        figures = characterise.free_run_figures(plot, 1.8)
        self.assertAlmostEqual(figures["frequency_mhz"], 13.5, delta=0.005)
        self.assertNotIn("pushing_per_volt", figures)

    def test_missing_step_fails(self):
        plot = plot_of(free_run_signals(1.62, 1.62, 250e-9, 15e6, 15e6, 28e-9), 2.3e-6)
        with self.assertRaises(MeasureError):
            characterise.free_run_figures(plot, 1.62, 1.98)

    def test_missing_capacitor_fails(self):
        signals = free_run_signals(1.8, 1.62, 250e-9, 15e6, 15e6, 28e-9)
        del signals["v(xmacro.xcore.c2)"]
        with self.assertRaises(MeasureError):
            characterise.free_run_figures(plot_of(signals, 2.3e-6), 1.8, 1.62)

    def test_stopped_oscillator_fails(self):
        signals = free_run_signals(1.8, 1.62, 250e-9, 15e6, 15e6, 28e-9)
        signals["v(out)"] = constant(0.0)
        with self.assertRaises(MeasureError):
            characterise.free_run_figures(plot_of(signals, 2.3e-6), 1.8, 1.62)

    def test_step_supply(self):
        self.assertEqual(characterise.step_supply(1.62), 1.98)
        self.assertEqual(characterise.step_supply(1.8), 1.62)
        self.assertEqual(characterise.step_supply(1.98), 1.62)


class HalfPeriodSplit(unittest.TestCase):
    def test_known_split(self):
        ramp, delay = characterise.split_half_period((0.84, 26.0 / 0.84 + 5.0), (1.15, 26.0 / 1.15 + 5.0))
        self.assertAlmostEqual(ramp, 26.0, places=9)
        self.assertAlmostEqual(delay, 5.0, places=9)

    def test_swapped_codes_fail(self):
        with self.assertRaises(MeasureError):
            characterise.split_half_period((1.15, 26.0 / 1.15 + 5.0), (0.84, 26.0 / 0.84 + 5.0))

    def test_swapped_half_periods_fail(self):
        with self.assertRaises(MeasureError):
            characterise.split_half_period((0.84, 26.0 / 1.15 + 5.0), (1.15, 26.0 / 0.84 + 5.0))

    def test_negative_delay_fails(self):
        with self.assertRaises(MeasureError):
            characterise.split_half_period((0.84, 26.0 / 0.84 - 1.0), (1.15, 26.0 / 1.15 - 1.0))

    def test_tail_share(self):
        self.assertAlmostEqual(characterise.tail_share(PARAMETERS, 0), 0.84, places=9)
        self.assertAlmostEqual(characterise.tail_share(PARAMETERS, 16), 1.0, places=9)
        self.assertAlmostEqual(characterise.tail_share(PARAMETERS, 31), 1.15, places=9)
        self.assertAlmostEqual(characterise.tail_share(PARAMETERS, 5), 0.89, places=9)


# DC runs

class OperatingPoint(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "point.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_point(self):
        path = self.write(" xdut.pdb         itail            iinj\n 1.8e+00  4.0e-05  8.5e-06\n")
        self.assertEqual(characterise.read_operating_point(path), {"itail": 4.0e-05, "iinj": 8.5e-06})

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_operating_point(os.path.join(self.folder, "absent.txt"))

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_operating_point(self.write("scale itail iinj\n1.8 4.0e-05 x8.5e-06\n"))

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_operating_point(self.write("scale itail\n1.8 4.0e-05\n"))

    def test_extra_row_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_operating_point(self.write("scale itail iinj\n1.8 4e-05 8e-06\n1.8 4e-05 8e-06\n"))

    def test_reversed_current_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_operating_point(self.write("scale itail iinj\n1.8 -4e-05 8e-06\n"))


class TailParameters(unittest.TestCase):
    currents = {0: 33.6, 1: 34.0, 2: 34.4, 4: 35.2, 8: 36.8, 16: 40.0}

    def points(self, currents):
        return {code: {"itail": value * 1e-6, "iinj": 0.2 * value * 1e-6} for code, value in currents.items()}

    def test_known_characteristic(self):
        parameters = characterise.tail_parameters(self.points(self.currents))
        self.assertAlmostEqual(parameters["TailCode0"], 0.84, places=9)
        for bit, share in enumerate((0.01, 0.02, 0.04, 0.08, 0.16)):
            self.assertAlmostEqual(parameters[f"TailBit{bit}"], share, places=9)
        self.assertAlmostEqual(parameters["InjectionRatio"], 0.2, places=9)

    def test_missing_code_fails(self):
        currents = dict(self.currents)
        del currents[8]
        with self.assertRaises(MeasureError):
            characterise.tail_parameters(self.points(currents))

    def test_dead_bit_fails(self):
        currents = dict(self.currents)
        currents[4] = 33.6
        with self.assertRaises(MeasureError):
            characterise.tail_parameters(self.points(currents))


class InjectionShare(unittest.TestCase):
    def test_known_share(self):
        points = [{"charging": charging, "reset": 8.0 - charging} for charging in (4.0, 3.6, 3.2, 2.8, 2.4)]
        self.assertAlmostEqual(characterise.idle_injection_share(points), 0.4, places=9)

    def test_missing_point_fails(self):
        with self.assertRaises(MeasureError):
            characterise.idle_injection_share([{"charging": 4.0, "reset": 4.0}] * 4)


# lock trials

def lock_signals(reference_hz, output_hz, phase, end):
    reference = periodic_edges(reference_hz, 0.0, end)
    return {
        "v(pd)": step(20e-9, 1.8, 0.0),
        "v(ref)": square_points(reference),
        "v(out)": square_points(periodic_edges(output_hz, 300e-9 + phase, end)),
    }


def settling_signals(reference_hz, settle_cycles, offset_cycles, end):
    """OUT locked to REF after its phase moves by offset_cycles over the first settle_cycles."""
    reference = periodic_edges(reference_hz, 0.0, end)
    half = 0.5 / reference_hz
    output = []
    for number, edge in enumerate(reference):
        cycle = number / 2
        phase = offset_cycles * min(cycle, settle_cycles) / settle_cycles
        moment = edge + 300e-9 + phase / reference_hz
        if moment < end:
            output.append(moment)
    return {
        "v(pd)": step(20e-9, 1.8, 0.0),
        "v(ref)": square_points(reference),
        "v(out)": square_points(output),
    }


# Half of the narrowest bisection bin, 0.4% of the frequency.
HALF_BIN = 0.002
TRIAL_END = 6.5e-6


class LockTrial(unittest.TestCase):
    def test_locked_trial(self):
        plot = plot_of(lock_signals(16e6, 16e6, 10e-9, TRIAL_END), TRIAL_END)
        self.assertTrue(characterise.trial_locked(plot, 1.8))

    def test_pull_in_before_the_judged_cycles_is_locked(self):
        plot = plot_of(settling_signals(16e6, 25, 0.4, TRIAL_END), TRIAL_END)
        self.assertTrue(characterise.trial_locked(plot, 1.8))

    def test_half_a_bin_fast_is_lost(self):
        plot = plot_of(lock_signals(16e6, 16e6 * (1 + HALF_BIN), 31.25e-9, TRIAL_END), TRIAL_END)
        self.assertFalse(characterise.trial_locked(plot, 1.8))

    def test_half_a_bin_slow_is_lost(self):
        plot = plot_of(lock_signals(16e6, 16e6 * (1 - HALF_BIN), 31.25e-9, TRIAL_END), TRIAL_END)
        self.assertFalse(characterise.trial_locked(plot, 1.8))

    def test_short_run_fails(self):
        plot = plot_of(lock_signals(16e6, 16e6, 10e-9, 5.0e-6), 5.0e-6)
        with self.assertRaises(MeasureError):
            characterise.trial_locked(plot, 1.8)

    def test_missing_reference_fails(self):
        signals = lock_signals(16e6, 16e6, 10e-9, TRIAL_END)
        del signals["v(ref)"]
        with self.assertRaises(MeasureError):
            characterise.trial_locked(plot_of(signals, TRIAL_END), 1.8)


class LockEdge(unittest.TestCase):
    def test_upper_edge_between_trials(self):
        trials = [(17.0e6, True), (17.5e6, False), (17.25e6, True)]
        for order in (trials, trials[::-1]):
            edge, bounded = characterise.edge_from_trials(16e6, order, (16.5e6, 18.5e6))
            self.assertAlmostEqual(edge, 17.375e6, delta=1.0)
            self.assertTrue(bounded)

    def test_lower_edge_between_trials(self):
        trials = [(15.0e6, False), (15.4e6, True)]
        for order in (trials, trials[::-1]):
            edge, bounded = characterise.edge_from_trials(16e6, order, (15.6e6, 14.6e6))
            self.assertAlmostEqual(edge, 15.2e6, delta=1.0)
            self.assertTrue(bounded)

    def test_every_trial_locked(self):
        edge, bounded = characterise.edge_from_trials(16e6, [(17.0e6, True), (17.5e6, True)], (16.5e6, 18e6))
        self.assertAlmostEqual(edge, 17.75e6, delta=1.0)
        self.assertFalse(bounded)

    def test_every_trial_lost(self):
        edge, bounded = characterise.edge_from_trials(16e6, [(15.2e6, False), (15.0e6, False)], (15.6e6, 14.6e6))
        self.assertAlmostEqual(edge, 15.4e6, delta=1.0)
        self.assertFalse(bounded)

    def test_lock_beyond_a_lost_trial_fails(self):
        with self.assertRaises(MeasureError):
            characterise.edge_from_trials(16e6, [(17.0e6, False), (17.5e6, True)], (16.5e6, 18e6))

    def test_trial_outside_bracket_fails(self):
        with self.assertRaises(MeasureError):
            characterise.edge_from_trials(16e6, [(18.2e6, True)], (16.5e6, 18e6))

    def test_trials_on_both_sides_fail(self):
        with self.assertRaises(MeasureError):
            characterise.edge_from_trials(16e6, [(17.0e6, True), (15.0e6, False)], (16.5e6, 18e6))

    def test_no_trial_fails(self):
        with self.assertRaises(MeasureError):
            characterise.edge_from_trials(16e6, [], (16.5e6, 18e6))

    def test_bracket_puts_the_limits_on_trial_points(self):
        inner, outer = characterise.bracket(16e6, 15e6)
        self.assertAlmostEqual(inner, 16e6 - 0.763889e6, delta=1.0)
        self.assertAlmostEqual(outer, 16e6 - 1.319444e6, delta=1.0)
        points = [inner + (outer - inner) * k / 8 for k in range(9)]
        self.assertAlmostEqual(points[1], 16e6 - 1e6 / 1.2, delta=1.0)
        self.assertAlmostEqual(points[7], 16e6 - 1e6 / 0.8, delta=1.0)


class EdgeError(unittest.TestCase):
    def test_error_is_relative_to_the_transistors(self):
        self.assertAlmostEqual(characterise.edge_error_pct(16e6, 15.04e6, 16e6, 14.8e6), 20.0, places=6)
        self.assertAlmostEqual(characterise.edge_error_pct(16e6, 14.8e6, 16e6, 15.04e6), 25.0, places=6)

    def test_offsets_from_each_free_running_frequency(self):
        self.assertAlmostEqual(characterise.edge_error_pct(15e6, 16.5e6, 16e6, 17.6e6), 0.0, places=6)

    def test_edge_on_free_running_fails(self):
        with self.assertRaises(MeasureError):
            characterise.edge_error_pct(16e6, 15e6, 16e6, 16e6)

    def test_worse_edge_in_both_orders(self):
        model = {"low": 15.04e6, "high": 17.2e6}
        low_ends = (15.5e6, 14.5e6)
        high_ends = (16.5e6, 18.5e6)
        for low_worse in (True, False):
            trials = {
                "low": (low_ends, [(14.9e6, True), (14.7e6, False)] if low_worse else [(15.1e6, True), (15.0e6, False)]),
                "high": (high_ends, [(17.2e6, True), (17.3e6, False)] if low_worse else [(17.9e6, True), (18.1e6, False)]),
            }
            figures, notes = characterise.lock_edge_figures(16e6, 16e6, model, trials)
            self.assertEqual(notes, [])
            worse = "low" if low_worse else "high"
            better = "high" if low_worse else "low"
            self.assertGreater(figures[f"{worse}_edge_error_pct"], figures[f"{better}_edge_error_pct"])
            self.assertEqual(figures["lock_edge_error_pct"], figures[f"{worse}_edge_error_pct"])
        self.assertAlmostEqual(figures["high_edge_error_pct"], 100.0 * (12.5 - 7.5) / 12.5, places=6)

    def test_unbounded_edge_is_noted(self):
        trials = {
            "low": ((15.5e6, 14.5e6), [(15.0e6, True), (14.9e6, True)]),
            "high": ((16.5e6, 18.5e6), [(17.0e6, True), (17.2e6, False)]),
        }
        figures, notes = characterise.lock_edge_figures(16e6, 16e6, {"low": 15.2e6, "high": 17.1e6}, trials)
        self.assertEqual(len(notes), 1)
        self.assertAlmostEqual(figures["transistor_low_offset_pct"], -100.0 * 1.3 / 16, places=6)


class CodeLockEdges(unittest.TestCase):
    model = {"low": 15.04e6, "high": 17.2e6}

    def code_entry(self, low_error):
        # a low edge whose offset lies low_error away from the model's 6%, bounded in the bisection
        edge = 16e6 * (1 - 0.06 * (1 + low_error))
        trials = {
            "low": ((15.5e6, 14.5e6), [(edge + 1e3, True), (edge - 1e3, False)]),
            "high": ((16.5e6, 18.5e6), [(17.19e6, True), (17.21e6, False)]),
        }
        return 16e6, 16e6, self.model, trials

    def test_worse_code_in_both_orders(self):
        for first, second in ((0.1, 0.05), (0.05, 0.1)):
            figures, notes = characterise.code_lock_edge_figures({16: self.code_entry(first), 3: self.code_entry(second)})
            self.assertEqual(notes, [])
            worse = 16 if first > second else 3
            self.assertEqual(figures["lock_edge_error_pct"], figures[f"code{worse}_lock_edge_error_pct"])
            self.assertAlmostEqual(figures["lock_edge_error_pct"], 100 * 0.1 / 1.1, delta=0.01)

    def test_no_code_fails(self):
        with self.assertRaises(MeasureError):
            characterise.code_lock_edge_figures({})

    def test_model_free_error(self):
        self.assertAlmostEqual(characterise.model_free_error_pct(16.16e6, 16e6), 1.0, places=9)
        self.assertAlmostEqual(characterise.model_free_error_pct(15.84e6, 16e6), 1.0, places=9)
        with self.assertRaises(MeasureError):
            characterise.model_free_error_pct(16e6, 0.0)


def search_result(reference, code, searched):
    return {"reference_mhz": reference, "searched_code": code, "searched_mhz": searched, "free_mhz": 16.0,
            "lock_low_mhz": 15.0, "lock_high_mhz": 17.5, "searched_lock_low_mhz": 15.0,
            "searched_lock_high_mhz": 17.5}


class Search(unittest.TestCase):
    def test_error_against_the_nominal_reference(self):
        self.assertAlmostEqual(characterise.search_error_pct(15.845), 0.96875, places=9)
        self.assertAlmostEqual(characterise.search_error_pct(16.08), 0.5, places=9)

    def test_worst_reference_in_each_place(self):
        for worst in characterise.REFERENCES_MHZ:
            results = {reference: search_result(reference, 16, 16.02) for reference in characterise.REFERENCES_MHZ}
            results[worst] = search_result(worst, 15, 15.84)
            figures = characterise.search_figures(results)
            self.assertAlmostEqual(figures["search_error_pct"], 1.0, places=9)
            self.assertAlmostEqual(figures[f"search_error_pct_{characterise.reference_label(worst)}"], 1.0, places=9)
        self.assertIn("search_error_pct_15p92", figures)
        self.assertIn("search_error_pct_16p08", figures)

    def test_missing_reference_fails(self):
        results = {reference: search_result(reference, 16, 16.0) for reference in characterise.REFERENCES_MHZ[:2]}
        with self.assertRaises(MeasureError):
            characterise.search_figures(results)

    def test_search_at_the_wrong_reference_fails(self):
        results = {reference: search_result(reference, 16, 16.0) for reference in characterise.REFERENCES_MHZ}
        results[15.92] = search_result(16.0, 16, 16.0)
        with self.assertRaises(MeasureError):
            characterise.search_figures(results)


class SearchRun(unittest.TestCase):
    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("Icarus Verilog is not installed")
        self.folder = tempfile.mkdtemp()
        self.elsewhere = tempfile.mkdtemp()
        self.previous = os.getcwd()

    def tearDown(self):
        os.chdir(self.previous)
        shutil.rmtree(self.folder)
        shutil.rmtree(self.elsewhere)

    def test_parameters_from_the_bench_folder_alone(self):
        with open(os.path.join(self.elsewhere, "model_parameters.svh"), "w") as handle:
            handle.write("`define ASSILO_SUPPLY 1.8\n`define ASSILO_MODEL #(.RampNs(1.0))\n")
        os.chdir(self.elsewhere)
        results = characterise.search(self.folder, PARAMETERS, 1.8)
        self.assertEqual(sorted(results), sorted(characterise.REFERENCES_MHZ))
        nominal = results[16.0]
        self.assertAlmostEqual(nominal["free_mhz"], 1000.0 / 62.0, delta=1e-5)
        self.assertAlmostEqual(nominal["searched_mhz"], 1000.0 / (2.0 * (26.0 / 0.99 + 5.0)), delta=1e-5)
        self.assertEqual(nominal["searched_code"], 15)
        for reference in characterise.REFERENCES_MHZ:
            self.assertAlmostEqual(results[reference]["reference_mhz"], reference, places=6)


# committed parameters

def corners_file(folder, lists):
    path = os.path.join(folder, "corners.svh")
    with open(path, "w") as handle:
        handle.write("// generated\n")
        for corner, parameters in lists.items():
            handle.write(f"`define ASSILO_MODEL_{corner.upper()} {characterise.parameter_list(parameters)}\n")
    return path


class CommittedParameters(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_reads_the_corner_asked_for(self):
        path = corners_file(self.folder, {"tt": PARAMETERS, "ss_cold": dict(PARAMETERS, RampNs=29.0)})
        self.assertEqual(characterise.committed_parameters(path, "ss_cold")["RampNs"], 29.0)
        self.assertEqual(characterise.committed_parameters(path, "tt")["RampNs"], 26.0)

    def test_missing_corner_fails(self):
        path = corners_file(self.folder, {"tt": PARAMETERS})
        with self.assertRaises(MeasureError):
            characterise.committed_parameters(path, "ff_hot")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            characterise.committed_parameters(os.path.join(self.folder, "absent.svh"), "tt")

    def test_garbled_value_fails(self):
        path = corners_file(self.folder, {"tt": PARAMETERS})
        with open(path) as handle:
            text = handle.read().replace(".RampNs(26)", ".RampNs(2x6)")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(MeasureError):
            characterise.committed_parameters(path, "tt")

    def test_written_unit(self):
        self.assertAlmostEqual(characterise.written_unit(26.8570246), 1e-7, places=15)
        self.assertAlmostEqual(characterise.written_unit(0.00982263397), 1e-11, places=18)

    def test_equal_as_written_is_not_stale(self):
        fresh = dict(PARAMETERS, RampNs=26.857024612, LoopDelayNs=4.432695248)
        committed = dict(PARAMETERS, RampNs=26.8570246, LoopDelayNs=4.43269525)
        self.assertEqual(characterise.stale_parameters(committed, fresh), [])

    def test_moved_parameters_in_either_direction(self):
        for sign in (1.0, -1.0):
            fresh = dict(PARAMETERS, RampNs=26.0 + sign * 2e-6, WakeNs=300.0 * (1 + sign * 0.01))
            self.assertEqual(characterise.stale_parameters(PARAMETERS, fresh), ["RampNs", "WakeNs"])

    def test_written_file_compares_equal(self):
        fresh = dict(PARAMETERS, RampNs=26.85702461234, TailBit0=0.009822633971234)
        path = corners_file(self.folder, {"tt": fresh})
        self.assertEqual(characterise.stale_parameters(characterise.committed_parameters(path, "tt"), fresh), [])

    def test_missing_parameter_fails(self):
        committed = dict(PARAMETERS)
        del committed["WakeNs"]
        with self.assertRaises(MeasureError):
            characterise.stale_parameters(committed, PARAMETERS)


# printed figures and parameters

class Figures(unittest.TestCase):
    def test_known_figures(self):
        text = "searched_code = 16\nnoise\nsearch_error_pct = 0.156\n"
        figures = characterise.read_figures(text, ("searched_code", "search_error_pct"))
        self.assertEqual(figures, {"searched_code": 16.0, "search_error_pct": 0.156})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_figures("searched_code = 16\n", ("searched_code", "search_error_pct"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_figures("search_error_pct = 0.1x\n", ("search_error_pct",))

    def test_not_a_number_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_figures("search_error_pct = nan\n", ("search_error_pct",))

    def test_parameter_list(self):
        text = characterise.parameter_list(PARAMETERS)
        self.assertTrue(text.startswith("#(.NominalSupply(1.8), .RampNs(26), "))
        self.assertEqual(len(re.findall(r"\.\w+\(", text)), len(PARAMETERS))

    def test_missing_parameter_fails(self):
        parameters = dict(PARAMETERS)
        del parameters["WakeNs"]
        with self.assertRaises(MeasureError):
            characterise.parameter_list(parameters)


class Corners(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, corner, text):
        folder = os.path.join(self.folder, "spec", "model", corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
            handle.write(text)

    def test_three_corners(self):
        for index, corner in enumerate(write_corners.CORNERS):
            parameters = dict(PARAMETERS, RampNs=26.0 + index)
            self.write(corner, f"`define ASSILO_SUPPLY 1.8\n`define ASSILO_MODEL {characterise.parameter_list(parameters)}\n")
        output = os.path.join(self.folder, "corners.svh")
        self.assertEqual(write_corners.main(["--run", self.folder, "--output", output]), 0)
        with open(output) as handle:
            text = handle.read()
        self.assertTrue(text.startswith("// Generated by model/write_corners.py"))
        self.assertIn("`define ASSILO_MODEL_SS_COLD #(.NominalSupply(1.8), .RampNs(27), ", text)
        self.assertIn("`define ASSILO_MODEL_FF_HOT #(.NominalSupply(1.8), .RampNs(28), ", text)

    def test_missing_corner_fails(self):
        self.write("tt", f"`define ASSILO_MODEL {characterise.parameter_list(PARAMETERS)}\n")
        with self.assertRaises(write_corners.CornerError):
            write_corners.read_parameters(os.path.join(self.folder, "spec", "model", "ss_cold", "model_parameters.svh"))

    def test_missing_parameter_fails(self):
        text = characterise.parameter_list(PARAMETERS).replace(", .WakeNs(300)", "")
        self.write("tt", f"`define ASSILO_MODEL {text}\n")
        with self.assertRaises(write_corners.CornerError):
            write_corners.read_parameters(os.path.join(self.folder, "spec", "model", "tt", "model_parameters.svh"))


# the model's own equations and behaviour

class Model(unittest.TestCase):
    def test_model_bench(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("Icarus Verilog is not installed")
        folder = tempfile.mkdtemp()
        try:
            program = os.path.join(folder, "model_test.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "model_test",
                            os.path.join(HERE, "model_test.sv"), os.path.join(ROOT, "model", "assilo_model.sv")],
                           check=True, capture_output=True, timeout=60)
            ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=60)
        finally:
            shutil.rmtree(folder)
        self.assertIn("checks = ", ran.stdout)
        self.assertIn("failures = 0\n", ran.stdout, ran.stdout)


if __name__ == "__main__":
    unittest.main()
