import array
import bisect
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
EDGE = 0.1e-9


# signal builders

def square_points(edges, start_high=False, high=VDD, low=0.0):
    level = high if start_high else low
    points = [(0.0, level)]
    for moment in edges:
        points.append((moment, level))
        level = low if level == high else high
        points.append((moment + EDGE, level))
    return points


def periodic_edges(frequency, begin, end, phase=0.0):
    half = 0.5 / frequency
    edges = []
    moment = begin + phase
    while moment < end:
        edges.append(moment)
        moment += half
    return edges


def sample(points, grid):
    times = [point[0] for point in points]
    values = []
    for moment in grid:
        index = bisect.bisect_right(times, moment) - 1
        if index < 0:
            values.append(points[0][1])
        elif index + 1 >= len(points):
            values.append(points[-1][1])
        else:
            (left, low), (right, high) = points[index], points[index + 1]
            share = 0.0 if right == left else (moment - left) / (right - left)
            values.append(low + share * (high - low))
    return values


def build_plot(signals, end, step=1e-9):
    grid = set()
    moment = 0.0
    while moment <= end:
        grid.add(round(moment, 15))
        moment += step
    for points in signals.values():
        grid.update(point[0] for point in points if point[0] <= end)
    grid = sorted(grid)
    return grid, {name: sample(points, grid) for name, points in signals.items()}


def write_raw(path, grid, columns):
    names = ["time"] + list(columns)
    header = [
        "Title: test signal",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(grid)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    values = array.array("d")
    for index, moment in enumerate(grid):
        values.append(moment)
        for name in columns:
            values.append(columns[name][index])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(values.tobytes())


def constant(level):
    return [(0.0, level)]


def step(moment, before, after):
    return [(0.0, before), (moment, before), (moment + EDGE, after)]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, signals, end, step_size=1e-9):
        grid, columns = build_plot(signals, end, step_size)
        write_raw(os.path.join(self.folder, name), grid, columns)


# raw reader

class RawReader(Folder):
    def test_ngspice_binary_and_ascii(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        deck = os.path.join(CASES, "pulse.cir")
        subprocess.run(["ngspice", "-b", deck], cwd=self.folder, check=True, capture_output=True, timeout=60)
        for name in ("pulse_binary.raw", "pulse_ascii.raw"):
            plot = measure.read_raw(os.path.join(self.folder, name))[-1]
            time, level = plot["time"], plot["v(a)"]
            rises = measure.crossings(time, level, 0.9, "rise")
            falls = measure.crossings(time, level, 0.9, "fall")
            self.assertAlmostEqual(rises[0], 10.5e-9, delta=1e-12)
            self.assertAlmostEqual(falls[0], 30.5e-9, delta=1e-12)
            self.assertAlmostEqual(measure.mean_period(rises), 62.5e-9, delta=1e-12)

    def test_truncated_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(os.path.join(CASES, "truncated_waveform.dat"))

    def test_garbled_header_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(os.path.join(CASES, "garbled_waveform.dat"))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(os.path.join(self.folder, "absent.raw"))

    def test_missing_vector_fails(self):
        self.write("wake.raw", {"v(pd)": step(10e-9, VDD, 0.0)}, 100e-9)
        with self.assertRaises(measure.MeasureError):
            measure.wake_run(measure.run_file(self.folder, "wake.raw"), VDD, 16e6)


# edges

class Edges(unittest.TestCase):
    def test_rise_and_fall_are_told_apart(self):
        time = [0.0, 1.0, 2.0, 3.0]
        level = [0.0, 1.0, 1.0, 0.0]
        self.assertEqual(measure.crossings(time, level, 0.25, "rise"), [0.25])
        self.assertEqual(measure.crossings(time, level, 0.25, "fall"), [2.75])

    def test_period_of_16_mhz(self):
        edges = periodic_edges(16e6, 0.0, 2e-6)[::2]
        self.assertAlmostEqual(measure.mean_period(edges), 62.5e-9, delta=1e-15)


# system search

def search_signals(windows, ready_at, injection_from=None):
    signals = {}
    trims = {bit: [] for bit in range(5)}
    output_edges = []
    for begin, end, code, frequency in windows:
        for bit in range(5):
            trims[bit].append((begin, VDD if code >> bit & 1 else 0.0))
            trims[bit].append((end - EDGE, VDD if code >> bit & 1 else 0.0))
        output_edges += periodic_edges(frequency, begin + 20e-9, end)
    for bit in range(5):
        signals[f"v(trim{bit})"] = trims[bit]
    signals["v(out)"] = square_points(output_edges)
    signals["v(ready)"] = step(ready_at, 0.0, VDD)
    signals["v(inj_en)"] = constant(0.0) if injection_from is None else step(injection_from, 0.0, VDD)
    return signals


class Search(unittest.TestCase):
    def figures(self, windows, ready_at, injection_from=None):
        end = windows[-1][1]
        grid, columns = build_plot(search_signals(windows, ready_at, injection_from), end, 5e-9)
        plot = dict(columns)
        plot["time"] = grid
        return measure.search_figures(plot, VDD)

    def test_stored_code_in_last_window(self):
        windows = [
            (0.0, 8e-6, 20, 16.9e6),
            (8e-6, 30e-6, 19, 16.4e6),
        ]
        figures = self.figures(windows, 24e-6)
        self.assertEqual(figures["searched_code"], 19)
        self.assertAlmostEqual(figures["search_error_pct"], 2.5, delta=0.01)

    def test_stored_code_in_earlier_window(self):
        windows = [
            (0.0, 8e-6, 18, 15.8e6),
            (8e-6, 16e-6, 19, 16.3e6),
            (16e-6, 30e-6, 18, 16.8e6),
        ]
        figures = self.figures(windows, 16e-6)
        self.assertEqual(figures["searched_code"], 18)
        self.assertAlmostEqual(figures["search_error_pct"], 1.25, delta=0.01)

    def test_injection_in_window_fails(self):
        windows = [(0.0, 8e-6, 18, 15.8e6), (8e-6, 20e-6, 18, 16.0e6)]
        with self.assertRaises(measure.MeasureError):
            self.figures(windows, 12e-6, injection_from=6e-6)

    def test_ready_missing_fails(self):
        windows = [(0.0, 8e-6, 18, 15.8e6)]
        with self.assertRaises(measure.MeasureError):
            self.figures(windows, 9e-6)


# lock

def wobbling_edges(frequency, begin, count, amplitude_deg, peak_cycle, offset_deg=30.0):
    period = 1.0 / frequency
    edges = []
    for cycle in range(count):
        wobble = amplitude_deg * math.exp(-((cycle - peak_cycle) / 3.0) ** 2)
        edges.append(begin + (cycle + (offset_deg + wobble) / 360.0) * period)
    return edges


class Lock(unittest.TestCase):
    def reference(self, frequency=16e6):
        return [cycle / frequency for cycle in range(200)]

    def test_known_span_both_orders(self):
        for peak in (70, 130):
            span, slips = measure.lock_phase(self.reference(), wobbling_edges(16e6, 0.0, 200, 12.0, peak), 0.0)
            self.assertAlmostEqual(span, 12.0, delta=0.01)
            self.assertEqual(slips, 0)

    def test_negative_wobble(self):
        span, slips = measure.lock_phase(self.reference(), wobbling_edges(16e6, 0.0, 200, -7.0, 90), 0.0)
        self.assertAlmostEqual(span, 7.0, delta=0.01)

    def test_early_cycles_are_not_judged(self):
        span, slips = measure.lock_phase(self.reference(), wobbling_edges(16e6, 0.0, 200, 90.0, 20), 0.0)
        self.assertLess(span, 0.01)

    def test_free_running_output_slips(self):
        output = [0.2e-9 + cycle / 16.2e6 for cycle in range(210)]
        span, slips = measure.lock_phase(self.reference(), output, 0.0)
        self.assertEqual(slips, 1)
        self.assertGreater(span, 360.0)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_phase(self.reference()[:100], wobbling_edges(16e6, 0.0, 100, 0.0, 0), 0.0)


# wake

class Wake(Folder):
    def run_wake(self, edges):
        signals = {"v(pd)": step(100e-9, VDD, 0.0), "v(out)": square_points(edges)}
        self.write("wake.raw", signals, edges[-1] + 100e-9, 0.05e-9)
        return measure.wake_run(measure.run_file(self.folder, "wake.raw"), VDD, 16e6)

    def test_known_wake_and_pulse(self):
        edges = periodic_edges(16e6, 400e-9, 1.8e-6)
        figures = self.run_wake(edges)
        self.assertAlmostEqual(figures["wake_ns"], 300.04, delta=0.01)
        self.assertAlmostEqual(figures["min_pulse_pct"], 50.0, delta=0.01)

    def test_short_pulse_both_orders(self):
        for index in (1, 12):
            edges = periodic_edges(16e6, 400e-9, 1.8e-6)
            edges[index] -= 10e-9
            figures = self.run_wake(edges)
            self.assertAlmostEqual(figures["min_pulse_pct"], 100.0 * 21.25e-9 * 16e6, delta=0.01)

    def test_no_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_wake([5e-6])


# power-down and power

def powerdown_signals(sleep, current, first=0.03, second=0.01, edges_before=None):
    output = periodic_edges(16.6e6, 0.2e-6, sleep - 20e-9)
    output = output[:2 * (len(output) // 2 if edges_before is None else edges_before)]
    return {
        "v(ref)": square_points(periodic_edges(16.6e6, 0.0, 3.2e-6)),
        "v(pd)": step(sleep, 0.0, VDD),
        "i(vmacro)": step(sleep, -150e-6, current),
        "v(out)": square_points(output, low=0.004),
        "v(c1)": step(sleep, 0.4, first),
        "v(c2)": step(sleep, 0.4, second),
    }


class Currents(Folder):
    def test_powerdown_known_values_both_orders(self):
        for first, second in ((0.03, 0.01), (0.01, 0.03)):
            self.write("powerdown.raw", powerdown_signals(1.5e-6, -220e-9, first, second), 3.2e-6, 0.5e-9)
            figures = measure.powerdown(self.folder, VDD)
            self.assertAlmostEqual(figures["current_na"], 220.0, delta=0.01)
            self.assertAlmostEqual(figures["out_mv"], 4.0, delta=0.001)
            self.assertAlmostEqual(figures["cap_mv"], 30.0, delta=0.001)

    def test_powerdown_read_before_settling_fails(self):
        self.write("powerdown.raw", powerdown_signals(2.4e-6, -220e-9), 3.2e-6, 0.5e-9)
        with self.assertRaisesRegex(measure.MeasureError, "after PD rose"):
            measure.powerdown(self.folder, VDD)

    def test_powerdown_without_running_macro_fails(self):
        self.write("powerdown.raw", powerdown_signals(1.5e-6, -220e-9, edges_before=4), 3.2e-6, 0.5e-9)
        with self.assertRaisesRegex(measure.MeasureError, "before power-down"):
            measure.powerdown(self.folder, VDD)

    def test_powerdown_still_settling_fails(self):
        signals = powerdown_signals(1.5e-6, -220e-9)
        signals["i(vmacro)"] = [(0.0, -150e-6), (1.5e-6, -150e-6), (1.5e-6 + 1e-9, -400e-9), (3.2e-6, -200e-9)]
        self.write("powerdown.raw", signals, 3.2e-6, 0.5e-9)
        with self.assertRaisesRegex(measure.MeasureError, "still moves"):
            measure.powerdown(self.folder, VDD)

    def test_powerdown_without_pd_rise_fails(self):
        signals = powerdown_signals(1.5e-6, -220e-9)
        signals["v(pd)"] = constant(0.0)
        self.write("powerdown.raw", signals, 3.2e-6, 0.5e-9)
        with self.assertRaisesRegex(measure.MeasureError, "PD never rose"):
            measure.powerdown(self.folder, VDD)

    def test_average_over_whole_cycles(self):
        edges = periodic_edges(16e6, 0.0, 5e-6)
        pulse = []
        for moment in edges[::2]:
            pulse += [(moment, -40e-6), (moment + 1e-9, -240e-6), (moment + 2e-9, -240e-6), (moment + 3e-9, -40e-6)]
        signals = {
            "v(ref)": square_points(edges),
            "v(out)": square_points(periodic_edges(16e6, 0.1e-6, 5e-6, phase=12e-9)),
            "i(vmacro)": [(0.0, -40e-6)] + pulse,
        }
        self.write("power.raw", signals, 5e-6, 0.25e-9)
        figures = measure.power(self.folder, VDD)
        expected = (40e-6 + 200e-6 * 2e-9 * 16e6) * VDD * 1e6
        self.assertAlmostEqual(figures["supply_uw"], expected, delta=0.05)


# frequency benches

class Frequencies(Folder):
    def test_pushing_both_orders(self):
        for frequencies in ((15.9e6, 16.0e6, 16.08e6), (16.08e6, 16.0e6, 15.9e6)):
            for label, supply, frequency in zip(("1v62", "1v80", "1v98"), (1.62, 1.80, 1.98), frequencies):
                signals = {"v(out)": square_points(periodic_edges(frequency, 10e-9, 2e-6), high=supply)}
                self.write(f"pushing_{label}.raw", signals, 2e-6)
            figures = measure.pushing(self.folder, VDD)
            self.assertAlmostEqual(figures["change_pct"], 100.0 * 0.18 / 16.0, delta=0.001)

    def test_ripple_known_deviation(self):
        edges = []
        moment = 1e-6
        for cycle in range(120):
            period = 62.5e-9 + (0.9e-9 if cycle == 40 else 0.0) - (0.6e-9 if cycle == 75 else 0.0)
            edges += [moment, moment + period / 2]
            moment += period
        reference = square_points(periodic_edges(16e6, 0.9e-6, moment + 0.1e-6))
        self.write("ripple.raw", {"v(out)": square_points(edges), "v(ref)": reference}, moment + 0.1e-6)
        figures = measure.ripple(self.folder, VDD, 1e-6, moment)
        self.assertAlmostEqual(figures["period_dev_pct"], 100.0 * 1.5e-9 / 62.5e-9, delta=0.01)

    def dac_signals(self, frequency_of, settling=None):
        trims = {bit: [] for bit in range(5)}
        output_edges = []
        slot = 0.8e-6
        for code in range(32):
            begin = code * slot
            for bit in range(5):
                trims[bit] += [(begin, VDD if code >> bit & 1 else 0.0), (begin + slot - EDGE, VDD if code >> bit & 1 else 0.0)]
            if settling is None:
                output_edges += periodic_edges(frequency_of(code), begin + 20e-9, begin + slot - 10e-9)
            else:
                early = periodic_edges(settling(code), begin + 20e-9, begin + 0.27e-6)
                output_edges += early + periodic_edges(frequency_of(code), early[-1] + 0.5 / settling(code), begin + slot - 10e-9)
        signals = {f"v(trim{bit})": trims[bit] for bit in range(5)}
        signals["v(out)"] = square_points(output_edges)
        return signals, 32 * slot

    def test_dac_known_steps_both_orders(self):
        for wide in (3, 27):
            def frequency_of(code):
                return 13.5e6 * (1 + 0.011 * code + (0.006 if code > wide else 0.0))
            signals, end = self.dac_signals(frequency_of)
            self.write("dac.raw", signals, end, 2e-9)
            figures = measure.dac(self.folder, VDD)
            expected = 100.0 * (frequency_of(wide + 1) - frequency_of(wide)) / frequency_of(wide)
            self.assertAlmostEqual(figures["max_step_pct"], expected, delta=0.002)
            self.assertAlmostEqual(figures["f_code0_mhz"], 13.5, delta=0.001)
            self.assertAlmostEqual(figures["f_code31_mhz"], frequency_of(31) / 1e6, delta=0.001)
            self.assertAlmostEqual(figures["f_code2_mhz"], frequency_of(2) / 1e6, delta=0.001)
            self.assertAlmostEqual(figures["f_code29_mhz"], frequency_of(29) / 1e6, delta=0.001)
            self.assertAlmostEqual(figures["untrimmed_error_pct"], 100.0 * abs(frequency_of(16) - 16e6) / 16e6, delta=0.002)

    def test_dac_frequency_at_every_code(self):
        def frequency_of(code):
            return 12.5e6 + 0.15e6 * code + (0.07e6 if code % 3 == 1 else 0.0)
        signals, end = self.dac_signals(frequency_of)
        self.write("dac.raw", signals, end, 2e-9)
        frequencies = measure.dac_frequencies(self.folder, VDD)
        self.assertEqual(sorted(frequencies), list(range(32)))
        for code in range(32):
            self.assertAlmostEqual(frequencies[code], frequency_of(code), delta=1e3)

    def test_dac_spare_codes_are_not_their_neighbours(self):
        def frequency_of(code):
            return 13.0e6 + 0.1e6 * code + (0.05e6 if code in (2, 29) else 0.0)
        signals, end = self.dac_signals(frequency_of)
        self.write("dac.raw", signals, end, 2e-9)
        figures = measure.dac(self.folder, VDD)
        self.assertAlmostEqual(figures["f_code2_mhz"], 13.25, delta=0.001)
        self.assertAlmostEqual(figures["f_code29_mhz"], 15.95, delta=0.001)

    def test_dac_reads_after_settling(self):
        def frequency_of(code):
            return 13.5e6 * (1 + 0.011 * code)

        def settling(code):
            return frequency_of(code) * (1.05 if code % 2 else 0.95)
        signals, end = self.dac_signals(frequency_of, settling)
        self.write("dac.raw", signals, end, 2e-9)
        frequencies = measure.dac_frequencies(self.folder, VDD)
        for code in range(32):
            self.assertAlmostEqual(frequencies[code], frequency_of(code), delta=2e3)

    def test_dac_slow_code_reads_its_last_periods(self):
        def frequency_of(code):
            return 10.5e6 if code == 1 else 13.5e6 * (1 + 0.011 * code)

        def settling(code):
            return frequency_of(code) * 1.2
        signals, end = self.dac_signals(frequency_of, settling)
        self.write("dac.raw", signals, end, 2e-9)
        frequencies = measure.dac_frequencies(self.folder, VDD)
        self.assertAlmostEqual(frequencies[1], 10.5e6, delta=2e3)

    def test_dac_code_without_enough_periods_fails(self):
        def frequency_of(code):
            return 8e6 if code == 5 else 13.5e6 * (1 + 0.011 * code)
        signals, end = self.dac_signals(frequency_of)
        self.write("dac.raw", signals, end, 2e-9)
        with self.assertRaisesRegex(measure.MeasureError, "output edges between"):
            measure.dac(self.folder, VDD)

    def test_dac_missing_code_fails(self):
        def frequency_of(code):
            return 13.5e6 * (1 + 0.011 * code)
        signals, end = self.dac_signals(frequency_of)
        signals["v(trim1)"] = [(0.0, 0.0)]
        self.write("dac.raw", signals, end, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.dac(self.folder, VDD)

    def test_dac_backward_step(self):
        def frequency_of(code):
            return 13.5e6 * (1 + 0.011 * code - (0.03 if code > 9 else 0.0))
        signals, end = self.dac_signals(frequency_of)
        self.write("dac.raw", signals, end, 2e-9)
        figures = measure.dac(self.folder, VDD)
        self.assertAlmostEqual(figures["min_step_pct"], 100.0 * (frequency_of(10) / frequency_of(9) - 1), delta=0.002)
        self.assertAlmostEqual(figures["max_step_pct"], -figures["min_step_pct"], delta=0.002)


# OUT that stops or slips in a locked window

class StoppedOutput(Folder):
    def test_ripple_output_stopping_mid_window_fails(self):
        reference = periodic_edges(16e6, 0.0, 10.2e-6)
        output = [edge + 9e-9 for edge in reference if edge < 6e-6]
        self.write("ripple.raw", {"v(out)": square_points(output), "v(ref)": square_points(reference)}, 10.2e-6, 2e-9)
        with self.assertRaisesRegex(measure.MeasureError, "does not run across"):
            measure.ripple(self.folder, VDD, 5e-6, 10e-6)

    def test_ripple_output_starting_late_fails(self):
        reference = periodic_edges(16e6, 0.0, 10.2e-6)
        output = [edge + 9e-9 for edge in reference if edge > 5.2e-6]
        self.write("ripple.raw", {"v(out)": square_points(output), "v(ref)": square_points(reference)}, 10.2e-6, 2e-9)
        with self.assertRaisesRegex(measure.MeasureError, "does not run across"):
            measure.ripple(self.folder, VDD, 5e-6, 10e-6)

    def test_pushing_output_stopping_fails(self):
        for label, supply in (("1v62", 1.62), ("1v80", 1.80), ("1v98", 1.98)):
            end = 1.2e-6 if label == "1v80" else 2e-6
            signals = {"v(out)": square_points(periodic_edges(16e6, 10e-9, end), high=supply)}
            self.write(f"pushing_{label}.raw", signals, 2e-6)
        with self.assertRaisesRegex(measure.MeasureError, "pushing_1v80.raw: OUT does not run across"):
            measure.pushing(self.folder, VDD)

    def test_power_output_stopping_fails(self):
        reference = periodic_edges(16e6, 0.0, 6e-6)
        output = periodic_edges(16e6, 0.1e-6, 4e-6, phase=12e-9)
        signals = {"v(ref)": square_points(reference), "v(out)": square_points(output), "i(vmacro)": constant(-100e-6)}
        self.write("power.raw", signals, 6e-6, 1e-9)
        with self.assertRaisesRegex(measure.MeasureError, "does not run across"):
            measure.power(self.folder, VDD)

    def test_power_without_output_fails(self):
        reference = periodic_edges(16e6, 0.0, 6e-6)
        self.write("power.raw", {"v(ref)": square_points(reference), "i(vmacro)": constant(-100e-6)}, 6e-6, 1e-9)
        with self.assertRaisesRegex(measure.MeasureError, "v\\(out\\) is missing"):
            measure.power(self.folder, VDD)

    def test_powerdown_output_stopping_before_sleep_fails(self):
        signals = powerdown_signals(1.5e-6, -220e-9)
        signals["v(out)"] = square_points(periodic_edges(16.6e6, 0.2e-6, 1.3e-6))
        self.write("powerdown.raw", signals, 3.2e-6, 0.5e-9)
        with self.assertRaisesRegex(measure.MeasureError, "does not run across"):
            measure.powerdown(self.folder, VDD)


class SlippingOutput(Folder):
    def test_locked_output_with_wobble_passes(self):
        reference = [cycle / 16e6 for cycle in range(100)]
        output = wobbling_edges(16e6, 0.0, 100, 150.0, 50)
        measure.check_locked(reference, output, 0.0, 99 / 16e6)

    def test_half_cycle_excursion_slips(self):
        reference = [cycle / 16e6 for cycle in range(100)]
        for amplitude in (190.0, -190.0):
            output = wobbling_edges(16e6, 0.0, 100, amplitude, 50)
            with self.assertRaisesRegex(measure.MeasureError, "slip count 1$"):
                measure.check_locked(reference, output, 0.0, 99 / 16e6)

    def test_lost_edge_slips(self):
        reference = [cycle / 16e6 for cycle in range(100)]
        output = wobbling_edges(16e6, 0.0, 100, 0.0, 50)
        del output[40]
        with self.assertRaisesRegex(measure.MeasureError, "slipped"):
            measure.check_locked(reference, output, 0.0, 99 / 16e6)

    def test_ripple_free_running_output_fails(self):
        reference = periodic_edges(16e6, 0.0, 10.2e-6)
        output = periodic_edges(16.2e6, 5e-9, 10.2e-6)
        self.write("ripple.raw", {"v(out)": square_points(output), "v(ref)": square_points(reference)}, 10.2e-6, 2e-9)
        with self.assertRaisesRegex(measure.MeasureError, "slipped"):
            measure.ripple(self.folder, VDD, 5e-6, 10e-6)

    def test_power_free_running_output_fails(self):
        reference = periodic_edges(16e6, 0.0, 6e-6)
        output = periodic_edges(15.7e6, 0.1e-6, 6e-6)
        signals = {"v(ref)": square_points(reference), "v(out)": square_points(output), "i(vmacro)": constant(-100e-6)}
        self.write("power.raw", signals, 6e-6, 1e-9)
        with self.assertRaisesRegex(measure.MeasureError, "slipped"):
            measure.power(self.folder, VDD)

    def test_powerdown_free_running_output_fails(self):
        signals = powerdown_signals(2.2e-6, -220e-9)
        signals["v(out)"] = square_points(periodic_edges(17.8e6, 0.2e-6, 2.2e-6))
        self.write("powerdown.raw", signals, 8.6e-6, 1e-9)
        with self.assertRaisesRegex(measure.MeasureError, "slipped"):
            measure.powerdown(self.folder, VDD)


# first edge after wake and the release sweep

def wake_points(wake_at, frequency=16e6, end=1.2e-6, shorten=None, runt=None):
    edges = periodic_edges(frequency, wake_at, end)
    if shorten is not None:
        index, amount = shorten
        edges[index] -= amount
    points = square_points(edges)
    if runt is not None:
        moment, level = runt
        points = [(0.0, 0.0), (moment, 0.0), (moment + 2e-9, level), (moment + 28e-9, level),
                  (moment + 30e-9, 0.0)] + [point for point in points if point[0] > moment + 60e-9]
    return points


class Runt(Folder):
    def run_wake(self, points, end=1.2e-6):
        self.write("wake.raw", {"v(pd)": step(100e-9, VDD, 0.0), "v(out)": points}, end, 0.1e-9)
        return measure.wake_run(measure.run_file(self.folder, "wake.raw"), VDD, 16e6)

    def test_runt_to_two_thirds_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "runt"):
            self.run_wake(wake_points(400e-9, runt=(260e-9, 0.67 * VDD)))

    def test_glitch_below_half_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "runt"):
            self.run_wake(wake_points(400e-9, runt=(260e-9, 0.3 * VDD)))

    def test_full_swing_first_edge_passes(self):
        figures = self.run_wake(wake_points(260e-9))
        self.assertAlmostEqual(figures["wake_ns"], 160.04, delta=0.01)

    def test_late_short_pulse_is_judged(self):
        figures = self.run_wake(wake_points(260e-9, shorten=(27, 6e-9)))
        self.assertAlmostEqual(figures["min_pulse_pct"], 100.0 * 25.25e-9 * 16e6, delta=0.01)

    def test_run_ending_during_pull_in_fails(self):
        edges = periodic_edges(16e6, 260e-9, 1.2e-6)
        edges = edges[:24] + [edge - 0.6e-9 * (index + 1) for index, edge in enumerate(edges[24:])]
        with self.assertRaisesRegex(measure.MeasureError, "not settled"):
            self.run_wake(square_points(edges))

    def test_no_edge_after_wake_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "never rose"):
            self.run_wake([(0.0, 0.0)])


class WakeSweep(Folder):
    def write_sweep(self, special=None):
        special = special or {}
        for reference_mhz in measure.WAKE_REFERENCES_MHZ:
            for eighth in range(measure.WAKE_PHASES):
                name = measure.wake_file(reference_mhz, eighth)
                settings = {"wake_at": 350e-9, "frequency": float(reference_mhz) * 1e6}
                settings.update(special.get(name, {}))
                points = wake_points(**settings)
                self.write(name, {"v(pd)": step(100e-9, VDD, 0.0), "v(out)": points}, 1.2e-6, 0.25e-9)

    def test_worst_pulse_both_orders(self):
        for first, second in (("wake_15.4_2.raw", "wake_16.6_7.raw"), ("wake_16.6_7.raw", "wake_15.4_2.raw")):
            self.write_sweep({first: {"shorten": (3, 8e-9)}, second: {"shorten": (9, 4e-9)}})
            figures = measure.wake(self.folder, VDD)
            frequency = 15.4e6 if first == "wake_15.4_2.raw" else 16.6e6
            self.assertAlmostEqual(figures["min_pulse_pct"], 100.0 * (0.5 / frequency - 8e-9) * 16e6, delta=0.01)
            self.assertEqual((figures["shortest_pulse_ref_mhz"], figures["shortest_pulse_eighth"]),
                             (15.4, 2) if first == "wake_15.4_2.raw" else (16.6, 7))
            self.assertAlmostEqual(figures["wake_ns"], 250.04, delta=0.01)

    def test_slowest_wake_both_orders(self):
        for first, second in (("wake_16.0_0.raw", "wake_16.6_5.raw"), ("wake_16.6_5.raw", "wake_16.0_0.raw")):
            self.write_sweep({first: {"wake_at": 420e-9}, second: {"wake_at": 390e-9}})
            figures = measure.wake(self.folder, VDD)
            self.assertAlmostEqual(figures["wake_ns"], 320.04, delta=0.01)
            self.assertEqual((figures["slowest_wake_ref_mhz"], figures["slowest_wake_eighth"]),
                             (16.0, 0) if first == "wake_16.0_0.raw" else (16.6, 5))
            self.assertAlmostEqual(figures["min_pulse_pct"], 100.0 * 0.5 / 16.6e6 * 16e6, delta=0.01)

    def test_missing_run_fails(self):
        self.write_sweep()
        os.remove(os.path.join(self.folder, "wake_16.6_3.raw"))
        with self.assertRaisesRegex(measure.MeasureError, "wake_16.6_3.raw"):
            measure.wake(self.folder, VDD)

    def test_runt_in_one_run_fails(self):
        self.write_sweep({"wake_15.4_6.raw": {"wake_at": 400e-9, "runt": (260e-9, 0.67 * VDD)}})
        with self.assertRaisesRegex(measure.MeasureError, "wake_15.4_6.raw: .*runt"):
            measure.wake(self.folder, VDD)

    def test_short_run_fails(self):
        self.write_sweep({"wake_16.0_4.raw": {"end": 0.6e-6}})
        with self.assertRaisesRegex(measure.MeasureError, "wake_16.0_4.raw: .*edges after wake"):
            measure.wake(self.folder, VDD)


# command line

class CommandLine(Folder):
    def test_garbled_input_exits_nonzero(self):
        shutil.copy(os.path.join(CASES, "garbled_waveform.dat"), os.path.join(self.folder, "wake_15.4_0.raw"))
        error = io.StringIO()
        with redirect_stderr(error), redirect_stdout(io.StringIO()):
            status = measure.main(["wake", "--dir", self.folder, "--vdd", "1.8"])
        self.assertEqual(status, 1)
        self.assertIn("measure wake", error.getvalue())

    def test_missing_folder_exits_nonzero(self):
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            status = measure.main(["power", "--dir", os.path.join(self.folder, "absent"), "--vdd", "1.8"])
        self.assertEqual(status, 1)

    def test_prints_name_equals_number(self):
        for reference_mhz in measure.WAKE_REFERENCES_MHZ:
            edges = periodic_edges(float(reference_mhz) * 1e6, 400e-9, 1.5e-6)
            signals = {"v(pd)": step(100e-9, VDD, 0.0), "v(out)": square_points(edges)}
            grid, columns = build_plot(signals, 1.5e-6, 0.5e-9)
            for eighth in range(measure.WAKE_PHASES):
                write_raw(os.path.join(self.folder, measure.wake_file(reference_mhz, eighth)), grid, columns)
        output = io.StringIO()
        with redirect_stdout(output):
            status = measure.main(["wake", "--dir", self.folder, "--vdd", "1.8"])
        self.assertEqual(status, 0)
        lines = output.getvalue().splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines],
                         ["wake_ns", "min_pulse_pct", "slowest_wake_ref_mhz", "slowest_wake_eighth",
                          "shortest_pulse_ref_mhz", "shortest_pulse_eighth"])


# spare trim codes

class TrimSpare(Folder):
    def spare_signals(self, codes, frequency_of, first=1.05e-6, slot=0.75e-6, early=1.3):
        trims = {bit: [] for bit in range(5)}
        output_edges = []
        begin = 0.0
        for index, code in enumerate(codes):
            end = first if index == 0 else begin + slot
            for bit in range(5):
                level = VDD if code >> bit & 1 else 0.0
                trims[bit] += [(begin, level), (end - EDGE, level)]
            settled = end - 0.45e-6
            output_edges += periodic_edges(early * frequency_of(code), begin + 20e-9, settled - 20e-9)
            output_edges += periodic_edges(frequency_of(code), settled - 10e-9, end - 10e-9)
            begin = end
        signals = {f"v(trim{bit})": trims[bit] for bit in range(5)}
        signals["v(out)"] = square_points(output_edges)
        return signals, begin

    def test_known_frequencies_in_both_orders(self):
        def frequency_of(code):
            return 12.4e6 * (1 + 0.0107 * code) + (0.05e6 if code == 29 else 0.0)
        for codes in ((0, 2, 29, 31), (31, 29, 2, 0)):
            signals, end = self.spare_signals(codes, frequency_of)
            self.write("trim_spare.raw", signals, end, 1e-9)
            figures = measure.trim_spare(self.folder, VDD)
            self.assertEqual(sorted(figures), ["f_code0_mhz", "f_code29_mhz", "f_code2_mhz", "f_code31_mhz"])
            for code in codes:
                self.assertAlmostEqual(figures[f"f_code{code}_mhz"], frequency_of(code) / 1e6, delta=0.002)

    def test_missing_code_fails(self):
        signals, end = self.spare_signals((0, 2, 29, 31), lambda code: 14e6)
        signals["v(trim1)"] = [(0.0, 0.0)]
        self.write("trim_spare.raw", signals, end, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.trim_spare(self.folder, VDD)

    def test_short_hold_fails(self):
        signals, end = self.spare_signals((0, 2, 29, 31), lambda code: 14e6, slot=0.6e-6)
        self.write("trim_spare.raw", signals, end, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.trim_spare(self.folder, VDD)

    def test_stopped_output_fails(self):
        signals, end = self.spare_signals((0, 2, 29, 31), lambda code: 14e6)
        signals["v(out)"] = [point for point in signals["v(out)"] if point[0] < 2.2e-6]
        self.write("trim_spare.raw", signals, end, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.trim_spare(self.folder, VDD)

    def test_garbled_run_fails(self):
        shutil.copy(os.path.join(CASES, "garbled_waveform.dat"), os.path.join(self.folder, "trim_spare.raw"))
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            status = measure.main(["trim_spare", "--dir", self.folder, "--vdd", "1.8"])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
