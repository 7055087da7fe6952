import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import parallel  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("xm"):
            values = dict(field.split("=") for field in fields[6:])
            found[(fields[1], fields[3], values["l"])] = {name: float(value) for name, value in values.items()}
    return found


class MergeTest(unittest.TestCase):
    def merged(self, name):
        with open(os.path.join(CASES, name)) as file:
            return parallel.merge(file.readlines())

    def test_parallel_fingers_become_one_device(self):
        found = devices(self.merged("parallel_fingers.spice"))
        self.assertEqual(set(found), {("OUT", "VDD", "8.4"), ("OUT", "VDD", "2.8")})
        leg = found[("OUT", "VDD", "8.4")]
        self.assertEqual((leg["m"], leg["mult"], leg["w"]), (3, 3, 3.33))
        self.assertAlmostEqual(leg["ad"], 0.7)
        self.assertAlmostEqual(leg["as"], 0.9)
        self.assertAlmostEqual(leg["pd"], 4.2)
        self.assertAlmostEqual(leg["ps"], 5.4)

    def test_single_device_keeps_no_multiplier(self):
        short = devices(self.merged("parallel_fingers.spice"))[("OUT", "VDD", "2.8")]
        self.assertNotIn("m", short)
        self.assertNotIn("mult", short)

    def test_other_elements_are_kept(self):
        lines = self.merged("parallel_fingers.spice")
        self.assertIn("X4 OUT VDD sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5", lines)
        self.assertIn("Cw0 OUT VDD 1.5e-15", lines)
        self.assertEqual(lines[0], ".subckt leg VDD OUT G")
        self.assertEqual(lines[-1], ".ends")

    def test_device_without_length_fails(self):
        with self.assertRaises(ValueError):
            self.merged("parallel_garbled.spice")

    def test_unknown_line_fails(self):
        with self.assertRaises(ValueError):
            parallel.merge([".subckt leg A B", "R0 A B 1k", ".ends"])

    def test_unfinished_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            parallel.merge([".subckt leg A B", "X0 A B A A sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1"])

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "parallel.py"),
                                  os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
