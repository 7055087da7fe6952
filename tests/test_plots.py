import io
import os
import shutil
import struct
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
sys.path.insert(0, HERE)
import chart  # noqa: E402
import plot_lock_range  # noqa: E402
import plot_pushing  # noqa: E402
import plot_trim  # noqa: E402
import plot_wake  # noqa: E402
import runs  # noqa: E402
from test_measure import build_plot, periodic_edges, square_points, step, write_raw  # noqa: E402

CASES = os.path.join(HERE, "cases")
CORNER_SUPPLIES = {"tt": (1.8, 27), "ss_cold": (1.62, -40), "ff_hot": (1.98, 85)}


def png_size(path):
    with open(path, "rb") as handle:
        data = handle.read(24)
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_folder(self, bench, corner, code=None):
        folder = os.path.join(self.folder, "spec", bench, corner)
        os.makedirs(folder)
        supply, temperature = CORNER_SUPPLIES[corner]
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(f"* run at {corner}\n.param vdd={supply}\n.temp {temperature}\n.include cells.spice\n")
        if code is not None:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(f"search_first = 1e-07\ntrimmed_code = {code}\n")
        return folder, supply


# run folders

class Decks(Folder):
    def test_supply_temperature_and_legend(self):
        folder, _ = self.run_folder("dac", "ss_cold")
        self.assertEqual(runs.supply(folder), 1.62)
        self.assertEqual(runs.temperature(folder), -40)
        self.assertEqual(runs.legend(folder, "ss_cold"), "ss_cold, 1.62 V, -40 C")

    def test_missing_supply_fails(self):
        folder, _ = self.run_folder("dac", "tt")
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("* run at tt\n.temp 27\n")
        with self.assertRaises(runs.RunError):
            runs.supply(folder)

    def test_repeated_supply(self):
        folder, _ = self.run_folder("dac", "ff_hot")
        with open(os.path.join(folder, "run.sp"), "a") as handle:
            handle.write(".param vdd=1.98\n")
        self.assertEqual(runs.supply(folder), 1.98)

    def test_two_supplies_fail(self):
        folder, _ = self.run_folder("dac", "tt")
        with open(os.path.join(folder, "run.sp"), "a") as handle:
            handle.write(".param vdd=1.98\n")
        with self.assertRaises(runs.RunError):
            runs.supply(folder)

    def test_missing_deck_and_corner_fail(self):
        with self.assertRaises(runs.RunError):
            runs.supply(self.folder)
        with self.assertRaises(runs.RunError):
            runs.corner_folder(self.folder, "dac", "tt")

    def test_trimmed_code(self):
        folder, _ = self.run_folder("pushing", "tt", code=27)
        self.assertEqual(runs.trimmed_code(folder), 27)

    def test_bad_trimmed_code_fails(self):
        folder, _ = self.run_folder("pushing", "tt")
        for text in ("", "trimmed_code = 40\n", "trimmed_code = x\n"):
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(text)
            with self.assertRaises(runs.RunError):
                runs.trimmed_code(folder)


# lock-range records

class LockRange(Folder):
    def test_rows_are_sorted_by_code(self):
        rows = runs.read_lock_range(os.path.join(CASES, "lock_range", "tt_lock_range.csv"))
        self.assertEqual([row[0] for row in rows], [15, 16, 17])
        self.assertEqual(rows[0][1:], (15.80, 14.60, 17.00))
        self.assertEqual(rows[2][1:], (16.10, 14.90, 17.30))

    def test_garbled_records_fail(self):
        folder = os.path.join(CASES, "lock_range_garbled")
        for name in sorted(os.listdir(folder)):
            with self.subTest(name=name), self.assertRaises(runs.RunError):
                runs.read_lock_range(os.path.join(folder, name))

    def test_missing_records_fail(self):
        with self.assertRaises(runs.RunError):
            runs.read_lock_range(os.path.join(self.folder, "tt_lock_range.csv"))

    def test_plot(self):
        png = os.path.join(self.folder, "lock_range.png")
        plot_lock_range.plot(os.path.join(CASES, "lock_range"), png)
        self.assertEqual(png_size(png)[0], 720)

    def test_plot_with_a_garbled_corner_fails(self):
        records = os.path.join(self.folder, "records")
        shutil.copytree(os.path.join(CASES, "lock_range"), records)
        shutil.copyfile(os.path.join(CASES, "lock_range_garbled", "tt_lock_range.csv"),
                        os.path.join(records, "tt_lock_range.csv"))
        with redirect_stderr(io.StringIO()) as errors:
            status = runs.run_main(plot_lock_range.plot, [records, os.path.join(self.folder, "x.png")], "")
        self.assertEqual(status, 1)
        self.assertIn("unreadable", errors.getvalue())
        self.assertFalse(os.path.exists(os.path.join(self.folder, "x.png")))


# charts

class Charts(Folder):
    def test_ticks(self):
        self.assertEqual(chart.ticks(0, 31), [0, 5, 10, 15, 20, 25, 30])
        self.assertEqual(chart.ticks(12.3, 20.4), [13, 14, 15, 16, 17, 18, 19, 20])
        self.assertEqual(chart.ticks(15.81, 16.34, 5), [15.9, 16.0, 16.1, 16.2, 16.3])
        self.assertEqual(chart.ticks(-0.15, 2.15, 5), [0, 0.5, 1, 1.5, 2])
        with self.assertRaises(chart.ChartError):
            chart.ticks(2, 1)

    def test_line_that_is_not_finite_fails(self):
        panel = chart.Panel("y")
        with self.assertRaises(chart.ChartError):
            panel.line([0, 1], [0, float("nan")], "#000000")
        with self.assertRaises(chart.ChartError):
            panel.line([0, 1, 2], [0, 1], "#000000")

    def test_saved_image(self):
        panel = chart.Panel("y", title="a title")
        panel.line([0, 1, 2], [1, 3, 2], "#000000", legend="line", markers=True)
        png = os.path.join(self.folder, "figure.png")
        chart.Figure("x", [panel], panel_height=300).save(png, "note")
        self.assertEqual(png_size(png), (720, 354))
        with open(png, "rb") as handle:
            self.assertIn(b"note", handle.read())

    def test_missing_magick_fails(self):
        panel = chart.Panel("y")
        panel.line([0, 1], [0, 1], "#000000")
        with mock.patch.dict(os.environ, {"PATH": self.folder}), self.assertRaises(chart.ChartError):
            chart.Figure("x", [panel]).save(os.path.join(self.folder, "figure.png"), "note")


# plots from benches

class Plots(Folder):
    def test_trim(self):
        for corner, base in (("tt", 13.8e6), ("ss_cold", 12.5e6), ("ff_hot", 15.5e6)):
            folder, supply = self.run_folder("dac", corner)
            trims = {bit: [] for bit in range(5)}
            edges = []
            for code in range(32):
                begin = code * 1.1e-6
                for bit in range(5):
                    level = supply if code >> bit & 1 else 0.0
                    trims[bit] += [(begin, level), (begin + 1.1e-6 - 0.1e-9, level)]
                edges += periodic_edges(base * (1 + 0.011 * code), begin + 20e-9, begin + 1.09e-6)
            signals = {f"v(trim{bit})": trims[bit] for bit in range(5)}
            signals["v(out)"] = square_points(edges, high=supply)
            grid, columns = build_plot(signals, 32 * 1.1e-6, 2e-9)
            write_raw(os.path.join(folder, "dac.raw"), grid, columns)
        png = os.path.join(self.folder, "trim.png")
        plot_trim.plot(self.folder, png)
        self.assertEqual(png_size(png)[0], 720)

        shutil.rmtree(os.path.join(self.folder, "spec", "dac", "ff_hot"))
        with self.assertRaises(runs.RunError):
            plot_trim.plot(self.folder, png)

    def test_pushing(self):
        for corner in runs.CORNERS:
            folder, _ = self.run_folder("pushing", corner, code=16)
            for label, supply, frequency in (("1v62", 1.62, 15.9e6), ("1v80", 1.80, 16.0e6), ("1v98", 1.98, 16.1e6)):
                signals = {"v(out)": square_points(periodic_edges(frequency, 10e-9, 2e-6), high=supply)}
                grid, columns = build_plot(signals, 2e-6)
                write_raw(os.path.join(folder, f"pushing_{label}.raw"), grid, columns)
        png = os.path.join(self.folder, "pushing.png")
        plot_pushing.plot(self.folder, png)
        self.assertEqual(png_size(png)[0], 720)

    def test_wake(self):
        for corner in runs.CORNERS:
            folder, supply = self.run_folder("wake", corner, code=16)
            edges = periodic_edges(16e6, 400e-9, 1.4e-6)
            signals = {"v(pd)": step(100e-9, supply, 0.0), "v(out)": square_points(edges, high=supply)}
            grid, columns = build_plot(signals, 1.4e-6)
            write_raw(os.path.join(folder, "wake_16.0_0.raw"), grid, columns)
        png = os.path.join(self.folder, "wake.png")
        plot_wake.plot(self.folder, png)
        self.assertEqual(png_size(png)[0], 720)

    def test_wake_run_too_short_fails(self):
        for corner in runs.CORNERS:
            folder, supply = self.run_folder("wake", corner, code=16)
            edges = periodic_edges(16e6, 130e-9, 0.68e-6)
            signals = {"v(pd)": step(100e-9, supply, 0.0), "v(out)": square_points(edges, high=supply)}
            grid, columns = build_plot(signals, 0.69e-6)
            write_raw(os.path.join(folder, "wake_16.0_0.raw"), grid, columns)
        with self.assertRaises(runs.RunError):
            plot_wake.plot(self.folder, os.path.join(self.folder, "wake.png"))


if __name__ == "__main__":
    unittest.main()
