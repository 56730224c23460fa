import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import benchrun  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class LogFaults(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(benchrun.log_faults(case("ngspice_clean.log")), [])

    def test_failed_measure(self):
        faults = benchrun.log_faults(case("ngspice_meas_failed.log"))
        self.assertEqual(len(faults), 2)
        self.assertIn("t_residual", faults[0])
        self.assertTrue(faults[1].endswith("fall=9 td=5.0e-07 failed!"))

    def test_error_and_aborted_run(self):
        self.assertEqual(benchrun.log_faults(case("ngspice_error.log")), ['Error: RHS "v(nosuch)" invalid'])
        faults = benchrun.log_faults(case("ngspice_timestep.log"))
        self.assertEqual(len(faults), 2)
        self.assertIn("Timestep too small", faults[0])
        self.assertEqual(faults[1], "tran simulation(s) aborted")

    def test_figures_named_error_are_no_fault(self):
        self.assertEqual(benchrun.log_faults("error = 0\nerrors_max = 1\ncal_err = 0\n"), [])


class RunDecks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        patcher = mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder})
        patcher.start()
        self.addCleanup(patcher.stop)
        self.addCleanup(shutil.rmtree, self.folder)

    def test_good_run(self):
        logs = benchrun.run_decks([("good", case("benchrun_good.sp"))])
        self.assertEqual(logs, [os.path.join(self.folder, "good", "run.log")])
        # 1 ns ramp into 1 ns of RC from 10 ns: 0.368 V at the ramp's end, then half way 0.234 ns later
        self.assertAlmostEqual(measure.need(measure.read_figures(logs[0]), "t_half"), 11.234e-9, delta=0.02e-9)

    def test_failed_measure_fails_the_run(self):
        jobs = [("good", case("benchrun_good.sp")), ("late", case("benchrun_failed_meas.sp"))]
        with self.assertRaisesRegex(benchrun.BenchError, r"late/run\.log: .*t_half"):
            benchrun.run_decks(jobs)
        # the failed measure kept its old value, which the log still prints
        figures = measure.read_figures(os.path.join(self.folder, "late", "run.log"))
        self.assertAlmostEqual(measure.need(figures, "t_late"), measure.need(figures, "t_half"), delta=1e-13)

    def test_one_at_a_time_by_default(self):
        running, most = [0], [0]
        lock = threading.Lock()

        def fake_run(command, cwd, stdout, stderr):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1
            return subprocess.CompletedProcess(command, 0)

        with mock.patch.object(benchrun.subprocess, "run", fake_run):
            benchrun.run_decks([(f"run{k}", case("benchrun_good.sp")) for k in range(4)])
            self.assertEqual(most[0], 1)
            benchrun.run_decks([(f"run{k}", case("benchrun_good.sp")) for k in range(4)], at_once=2)
            self.assertEqual(most[0], 2)


if __name__ == "__main__":
    unittest.main()
