import io
import itertools
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run_main(arguments):
    output = io.StringIO()
    errors = io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = figures.main(arguments)
    return status, output.getvalue(), errors.getvalue()


class TimingReport(unittest.TestCase):
    def test_known_report(self):
        report = figures.timing_report(case("slow.log"))
        self.assertEqual(report["setup"], 38.9405)
        self.assertEqual(report["hold"], 0.309)
        self.assertAlmostEqual(report["leakage_w"], 4.225835e-10, delta=1e-16)

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(figures.timing_report(case("fast.log"))["hold"], -0.1177)

    def test_missing_hold_slack_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.timing_report(case("no_hold.log"))

    def test_warning_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.timing_report(case("warning.log"))

    def test_garbled_number_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.timing_report(case("garbled.log"))

    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.timing_report(case("absent.log"))


class Figures(unittest.TestCase):
    def result(self, timing):
        return figures.figures(timing, {"leakage_nw": case("slow.log")}, case("route.json"),
                               case("final.json"))

    def test_worst_of_both_corners_in_either_order(self):
        for timing in ([case("slow.log"), case("fast.log")], [case("fast.log"), case("slow.log")]):
            result = self.result(timing)
            self.assertEqual(result["setup_slack_ns"], 38.9405)
            self.assertEqual(result["hold_slack_ns"], -0.1177)

    def test_worst_of_three_corners_in_every_order(self):
        corners = [case("slow.log"), case("fast.log"), case("fast_cold.log")]
        for timing in itertools.permutations(corners):
            result = self.result(list(timing))
            self.assertEqual(result["setup_slack_ns"], 38.9405)
            self.assertEqual(result["hold_slack_ns"], -0.2031)

    def test_leakage_in_nanowatts(self):
        self.assertAlmostEqual(self.result([case("slow.log")])["leakage_nw"], 0.4225835, places=6)

    def test_route_violations_and_size(self):
        result = self.result([case("slow.log")])
        self.assertEqual(result["route_violations"], 3)
        self.assertEqual(result["cells"], 531)
        self.assertEqual(result["area_um2"], 4429.25)

    def test_missing_route_figure_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.figures([case("slow.log")], {}, case("route_missing.json"), case("final.json"))

    def test_garbled_json_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.figures([case("slow.log")], {}, case("slow.log"), case("final.json"))


class Main(unittest.TestCase):
    def arguments(self, route="route.json"):
        return ["--timing", case("slow.log"), case("fast.log"), case("fast_cold.log"), "--leakage", case("slow.log"),
                "--fast-leakage", case("fast.log"), "--route", case(route),
                "--final", case("final.json")]

    def test_prints_figures(self):
        status, output, _ = run_main(self.arguments())
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertIn("setup_slack_ns = 38.9405", lines)
        self.assertIn("hold_slack_ns = -0.2031", lines)
        self.assertIn("route_violations = 3", lines)
        self.assertIn("leakage_nw = 0.422584", lines)
        self.assertIn("leakage_fast_nw = 5144.7", lines)

    def test_failure_prints_no_figure(self):
        status, output, errors = run_main(self.arguments("route_missing.json"))
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("drc_errors", errors)


if __name__ == "__main__":
    unittest.main()
