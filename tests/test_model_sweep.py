import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_sweep  # noqa: E402

VOLTS_PER_AMP = 1e-6 / 10.56e-12


def linearity_table(extra_a, dark_v=(0.003, -0.002), order=1):
    """Two weights, drops 0, 0.1 and 0.2 V, a gain of 0.8 and extra current at some points."""
    lines = ["weight_s,drop_v,result_v,code,cal_err"]
    rows = []
    for weight, dark in zip((1e-6, 2e-6), dark_v):
        for drop in (0.0, 0.1, 0.2):
            current = 0.8 * (4 * weight * drop + extra_a.get((weight, drop), 0.0))
            rows.append(f"{weight:.6e},{drop:.6e},{current * VOLTS_PER_AMP + dark:.9e},21,0")
    return "\n".join(lines + rows[::order]) + "\n"


def calsweep_table(rows, order=1):
    lines = ["offset_lsb,code,cal_done,cal_err,residual_v"]
    lines += [",".join(str(value) for value in row) for row in rows[::order]]
    return "\n".join(lines) + "\n"


SWEEP = [(-1.0, 0, 1, 1, -0.008), (-0.5, 0, 1, 1, -0.0055), (0.3, 0, 1, 0, -0.001),
         (1.3, 1, 1, 0, 0.004), (2.3, 2, 1, 0, -0.002), (2.8, 2, 1, 0, 0.0026),
         (3.5, 3, 1, 1, 0.009)]


class Linearity(unittest.TestCase):
    def test_known_gain_and_error(self):
        # 1 %FS (52.8 nA) more at 2 uS and 0.2 V, before the gain of 0.8
        rows = model_sweep.read_table(linearity_table({(2e-6, 0.2): 52.8e-9}), "linearity")
        summary, detail = model_sweep.linearity(rows)
        self.assertAlmostEqual(summary["gain_pct"], 81.6896, places=3)
        self.assertAlmostEqual(summary["worst_err_pct"], 0.352554, places=5)
        self.assertAlmostEqual(summary["lin_err_max_pct"], 0.352554, places=5)
        self.assertEqual(summary["worst_weight_us"], 2.0)
        self.assertEqual(summary["worst_drop_v"], 0.2)
        self.assertEqual(len(detail), 4)
        errors = {(weight, drop): error for weight, drop, error in detail}
        self.assertAlmostEqual(errors[(1e-6, 0.1)], -0.156667, places=4)

    def test_worst_in_both_orders(self):
        # +0.5 %FS at one point and -1 %FS at another: the worst is the negative one, either order
        extra = {(1e-6, 0.2): 26.4e-9, (2e-6, 0.1): -52.8e-9}
        for order in (1, -1):
            rows = model_sweep.read_table(linearity_table(extra, order=order), "linearity")
            summary, _ = model_sweep.linearity(rows)
            self.assertLess(summary["worst_err_pct"], -0.9)
            self.assertEqual(summary["worst_weight_us"], 2.0)
            self.assertEqual(summary["worst_drop_v"], 0.1)

    def test_garbled_table_fails(self):
        text = linearity_table({})
        for case in (text.replace("result_v", "out_v"), text.replace(",21,0\n", ",21\n", 1),
                     text.replace("21,0", "21,x", 1), "weight_s,drop_v,result_v,code,cal_err\n", ""):
            with self.assertRaises(model_sweep.SweepError):
                model_sweep.linearity(model_sweep.read_table(case, "linearity"))

    def test_weight_without_dark_read_fails(self):
        text = linearity_table({}).replace("1.000000e-06,0.000000e+00,", "1.000000e-06,5.000000e-02,")
        with self.assertRaises(model_sweep.SweepError):
            model_sweep.linearity(model_sweep.read_table(text, "linearity"))


class CalibrationSweep(unittest.TestCase):
    def test_known_summary(self):
        summary = model_sweep.calsweep(model_sweep.read_table(calsweep_table(SWEEP), "calsweep"))
        self.assertEqual(summary["in_range_low_lsb"], 0.3)
        self.assertEqual(summary["in_range_high_lsb"], 2.8)
        self.assertEqual(summary["holes_in_range"], 0)
        self.assertEqual((summary["flagged_below"], summary["points_below"]), (2, 2))
        self.assertEqual((summary["flagged_above"], summary["points_above"]), (1, 1))
        self.assertAlmostEqual(summary["residual_max_pct"], 0.8, places=9)
        self.assertEqual(summary["residual_worst_at_lsb"], 1.3)
        self.assertEqual(summary["code_reversals"], 0)

    def test_worst_residual_in_both_orders(self):
        rows = list(SWEEP)
        rows[4] = (2.3, 2, 1, 0, -0.005)
        for order in (1, -1):
            summary = model_sweep.calsweep(model_sweep.read_table(calsweep_table(rows, order), "calsweep"))
            self.assertAlmostEqual(summary["residual_worst_pct"], -1.0, places=9)
            self.assertEqual(summary["residual_worst_at_lsb"], 2.3)

    def test_hole_and_reversal(self):
        rows = list(SWEEP)
        rows[3] = (1.3, 1, 1, 1, 0.004)
        rows[5] = (2.8, 1, 1, 0, 0.0026)
        summary = model_sweep.calsweep(model_sweep.read_table(calsweep_table(rows), "calsweep"))
        self.assertEqual(summary["holes_in_range"], 1)
        self.assertEqual(summary["code_reversals"], 1)

    def test_garbled_or_empty_fails(self):
        text = calsweep_table(SWEEP)
        for case in (text.replace("residual_v", "residual"), text.replace("0.004", "0.0o4"),
                     text.replace("-0.008", "inf"), "offset_lsb,code,cal_done,cal_err,residual_v\n"):
            with self.assertRaises(model_sweep.SweepError):
                model_sweep.calsweep(model_sweep.read_table(case, "calsweep"))
        flagged = calsweep_table([row[:3] + (1,) + row[4:] for row in SWEEP])
        with self.assertRaises(model_sweep.SweepError):
            model_sweep.calsweep(model_sweep.read_table(flagged, "calsweep"))


if __name__ == "__main__":
    unittest.main()
