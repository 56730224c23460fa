import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "psr_steps.log")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def replaced(text, name, value):
    """The log with one figure's value replaced."""
    lines = []
    for line in text.splitlines():
        if line.split("=")[0].strip() == name:
            line = f"{name} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def removed(text, name):
    return "\n".join(line for line in text.splitlines() if line.split("=")[0].strip() != name) + "\n"


class SupplyRejection(unittest.TestCase):
    def test_known_shifts(self):
        result = measure.supply_rejection(case_text())
        self.assertAlmostEqual(result["release_pct_per_mv"], 0.02, places=9)
        self.assertAlmostEqual(result["integrate_pct_per_mv"], -0.05, places=9)
        self.assertAlmostEqual(result["track_pct_per_mv"], 0.01, places=9)
        self.assertAlmostEqual(result["worst_pct_per_mv"], 0.05, places=9)
        self.assertAlmostEqual(result["repeat_pct"], 0.01, places=9)

    def test_step_size_divides(self):
        # the same shift for a 10 mV step is half as much per mV
        text = replaced(case_text(), "vdd_release", "1.210")
        self.assertAlmostEqual(measure.supply_rejection(text)["release_pct_per_mv"], 0.01, places=9)

    def test_worst_in_both_orders(self):
        text = replaced(replaced(case_text(), "out_release", "-0.0030"), "out_track", "0.0035")
        result = measure.supply_rejection(text)
        self.assertAlmostEqual(result["worst_pct_per_mv"], 0.16, places=9)
        text = replaced(replaced(case_text(), "out_release", "0.0035"), "out_track", "-0.0030")
        result = measure.supply_rejection(text)
        self.assertAlmostEqual(result["worst_pct_per_mv"], 0.16, places=9)

    def test_step_outside_its_window_fails(self):
        # the release step after FLIP, and the track step after TRACK has fallen
        for name, value in (("t_step_release", "2.320e-05"), ("t_step_track", "3.420e-05")):
            with self.assertRaises(measure.MeasureError):
                measure.supply_rejection(replaced(case_text(), name, value))

    def test_failed_measure_fails(self):
        text = case_text() + " meas tran t_held_after when v(xcol.track)=0.6 fall=1 td=3.75e-05 failed!\n"
        with self.assertRaises(measure.MeasureError):
            measure.supply_rejection(text)

    def test_missing_step_or_supply_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_rejection(replaced(case_text(), "vdd_integrate", "1.2"))
        with self.assertRaises(measure.MeasureError):
            measure.supply_rejection(replaced(case_text(), "vdd_after", "1.2005"))

    def test_missing_and_garbled_fail(self):
        for text in (removed(case_text(), "out_track"), removed(case_text(), "t_flip_integrate"),
                     replaced(case_text(), "out_none", "nan"), replaced(case_text(), "vdd_none", "1.2x"),
                     case_text() + "out_none = 0.001\n", ""):
            with self.assertRaises(measure.MeasureError):
                measure.supply_rejection(text)

    def test_command_line(self):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(measure.main(["psr", CASE]), 0)
        self.assertIn("worst_pct_per_mv = 0.05", output.getvalue())
        with redirect_stderr(io.StringIO()):
            self.assertEqual(measure.main(["psr", os.path.join(ROOT, "tests", "cases", "no_such.log")]), 1)
            self.assertEqual(measure.main(["psr", CASE, CASE]), 1)


if __name__ == "__main__":
    unittest.main()
