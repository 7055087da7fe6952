import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comparator  # noqa: E402

CORE = os.path.join(ROOT, "tests", "cases", "comparator", "core.spice")


def core_text():
    with open(CORE) as file:
        return file.read()


def device_lines(subcircuit):
    return [line for line in subcircuit.splitlines() if line.startswith("x")]


class DrawnComparatorTest(unittest.TestCase):
    def test_comparator_1(self):
        subcircuit, wiring = comparator.drawn_comparator(core_text(), 1)
        self.assertEqual(len(device_lines(subcircuit)), 4)
        self.assertIn("x0 ina IN tail VDD sky130_fd_pr__pfet_01v8", subcircuit)
        self.assertIn("x3 TRIP_N stage VSS VSS sky130_fd_pr__nfet_01v8", subcircuit)
        self.assertNotIn(" q ", subcircuit)
        self.assertAlmostEqual(wiring["stage"], 6e-15, delta=1e-20)
        self.assertAlmostEqual(wiring["TRIP_N"], 2e-15, delta=1e-20)
        self.assertAlmostEqual(wiring["IN"], 6e-15, delta=1e-20)

    def test_comparator_2(self):
        subcircuit, wiring = comparator.drawn_comparator(core_text(), 2)
        self.assertEqual(len(device_lines(subcircuit)), 3)
        self.assertAlmostEqual(wiring["stage"], 4e-15, delta=1e-20)
        self.assertNotIn("TRIP_N", wiring)

    def test_other_nets_lumped_to_ground(self):
        subcircuit, _ = comparator.drawn_comparator(core_text(), 1)
        self.assertIn("c2 stage VSS 3e-15", subcircuit)
        self.assertIn("c3 IN VSS 6e-15", subcircuit)

    def test_missing_core(self):
        with self.assertRaises(comparator.BenchError):
            comparator.drawn_comparator(core_text().replace("assilo_core", "other_core"), 1)

    def test_garbled_capacitor(self):
        with self.assertRaises(comparator.BenchError):
            comparator.drawn_comparator(core_text().replace("xcompare1_stage VSS 1e-15", "xcompare1_stage VSS one"), 1)

    def test_missing_inverter(self):
        text = "\n".join(line for line in core_text().splitlines() if not line.startswith("X3 "))
        with self.assertRaises(comparator.BenchError):
            comparator.drawn_comparator(text, 1)

    def test_figures(self):
        log = "\n".join(f"{name} = {index + 0.5:.6e}" for index, name in enumerate(comparator.FIGURES))
        values = comparator.figures(log)
        self.assertEqual(values["delay_ns_1v62"], 0.5)
        self.assertEqual(values["tail_ua_1v98"], len(comparator.FIGURES) - 0.5)

    def test_missing_figure(self):
        log = "\n".join(f"{name} = 1.0" for name in comparator.FIGURES[1:])
        with self.assertRaises(comparator.BenchError):
            comparator.figures(log)

    def test_repeated_figure(self):
        log = "\n".join(f"{name} = 1.0" for name in comparator.FIGURES + ("delay_ns_1v62",))
        with self.assertRaises(comparator.BenchError):
            comparator.figures(log)

    def test_garbled_figure(self):
        log = "\n".join(f"{name} = {'nan' if name == 'offset_mv' else '1.0'}" for name in comparator.FIGURES)
        with self.assertRaises(comparator.BenchError):
            comparator.figures(log)


if __name__ == "__main__":
    unittest.main()
