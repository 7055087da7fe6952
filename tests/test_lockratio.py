import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import lockratio  # noqa: E402
import measure  # noqa: E402


class RunLog(unittest.TestCase):
    def simulate_with_log(self, text, status=0):
        folder = tempfile.mkdtemp()

        def fake_run(command, cwd, stdout, stderr):
            stdout.write(text)
            return subprocess.CompletedProcess(command, status)

        variables = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "/pdk"}
        with mock.patch.dict(os.environ, variables), mock.patch.object(lockratio.subprocess, "run", fake_run):
            lockratio.simulate(folder, "double", "upper")
        return folder

    def test_net_named_mirror_is_no_error(self):
        folder = self.simulate_with_log("xmacro.xcore.xcompare1_mirror         0.225272\n")
        with open(os.path.join(folder, "double_upper", "run.sp")) as deck:
            text = deck.read()
        self.assertIn(".csparam inner=1.06", text)
        self.assertIn(".csparam outer=1.16", text)
        self.assertIn(" assilo\n", text)

    def test_error_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log("Error: measure  out_b  (WHEN) : out of interval\n")

    def test_failed_measure_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log(" meas tran out_b failed!\n")

    def test_nonzero_exit_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.simulate_with_log("", status=1)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(measure.MeasureError):
                lockratio.simulate(tempfile.mkdtemp(), "single", "lower")


if __name__ == "__main__":
    unittest.main()
