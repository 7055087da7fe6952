import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
RTL = ["rtl/acquire.sv", "rtl/clock_gate.sv", "rtl/reset_release.sv"]


def copy_project(folder, files):
    for name in files:
        os.makedirs(os.path.join(folder, os.path.dirname(name)), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), os.path.join(folder, name))


def reset_unknowns(folder):
    build = os.path.join(folder, "reset_test.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", build, "-s", "reset_test",
                    os.path.join(folder, "tests", "reset_test.sv")]
                   + [os.path.join(folder, name) for name in RTL], check=True)
    output = subprocess.run(["vvp", "-n", build], check=True, capture_output=True,
                            text=True).stdout
    figures = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    return [int(figure) for figure in figures]


class ResetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        copy_project(self.folder, RTL + ["tests/reset_test.sv"])

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_clean_logic_has_no_unknown_output(self):
        self.assertEqual(reset_unknowns(self.folder), [0])

    def test_trim_left_out_of_reset_is_counted(self):
        with open(os.path.join(CASES, "trim_without_reset.patch")) as patch:
            subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=self.folder, check=True)
        figures = reset_unknowns(self.folder)
        self.assertEqual(len(figures), 1)
        self.assertGreater(figures[0], 1000)


class LogicBench(unittest.TestCase):
    def test_missing_model_fails_without_a_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_project(folder, RTL + ["tests/reset_test.sv", "tests/acquire_test.sv",
                                        "tests/run_logic.sh"])
            result = subprocess.run([os.path.join(folder, "tests", "run_logic.sh")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures =", result.stdout)
            self.assertNotIn("reset_unknowns =", result.stdout)
            self.assertIn("model", result.stderr)

    def stub_run(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            copy_project(folder, RTL + ["tests/reset_test.sv", "tests/run_logic.sh", "model/assilo_model.sv",
                                        "model/corners.svh"])
            shown = "".join(f'    $display("{line}");\n' for line in lines)
            with open(os.path.join(folder, "tests", "acquire_test.sv"), "w") as handle:
                handle.write(f"module acquire_test;\n  initial begin\n{shown}    $finish;\n  end\nendmodule\n")
            return subprocess.run([os.path.join(folder, "tests", "run_logic.sh")], capture_output=True, text=True)

    def test_both_figures_are_printed(self):
        result = self.stub_run(["failures = 0", "misses = 2"])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("failures = 0\n", result.stdout)
        self.assertIn("misses = 2\n", result.stdout)

    def test_missing_misses_fails(self):
        result = self.stub_run(["failures = 0"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("misses", result.stderr)

    def test_garbled_misses_fails(self):
        result = self.stub_run(["failures = 0", "misses = two"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("misses", result.stderr)


if __name__ == "__main__":
    unittest.main()
