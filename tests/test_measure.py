import csv
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402


def load_patterns():
    with open(os.path.join(ROOT, "tests", "cases", "patterns.csv")) as handle:
        rows = list(csv.DictReader(handle))
    patterns = {}
    for row in rows:
        patterns.setdefault(int(row["pattern"]), []).append(
            (float(row["weight_us"]) * 1e-6, float(row["drop_v"])))
    return patterns


def synthetic_logs(patterns, gain, extra_a, vddd=1.2, short=1.0, dark=(0.002,) * 4):
    """Column logs as the bench prints them, one for each pattern, with a known gain and extra current,
    every achieved drop short by the factor short and each dark read as given."""
    logs = []
    for number, pixels in patterns.items():
        lines = []
        ideal = sum(g * d * short for g, d in pixels)
        out_v = gain * (ideal + extra_a[number - 1]) * 1e-6 / 10.56e-12
        for k, (weight, drop) in enumerate(pixels, 1):
            lines.append(f"weight{k} = {weight:.6e}")
            lines.append(f"pd{k}_release = 0.75")
            lines.append(f"pd{k}_read = {0.75 - drop * short:.6f}")
            lines.append(f"pattern_drop{k} = {drop}")
        code = 21
        for bit in range(6):
            lines.append(f"trim{bit} = {vddd if code >> bit & 1 else 0.0}")
        lines += [f"vddd = {vddd}", f"cal_done = {vddd}", f"cal_err = 0",
                  f"out_offset = 0.12", f"out_residual = 0.001",
                  f"out_read = {out_v:.9f}", f"out_dark = {dark[number - 1]}",
                  f"i_vdd              =  -4.000000e-05 from=  1.7e-05 to=  1.85e-05",
                  f"i_vddd = -2e-6", f"i_vcol = 0",
                  f"i_vcolp = 1e-6", f"i_vtop = -3e-6", f"i_vrst = 0",
                  f"i_bias = -1e-6"]
        lines.append("t_cal = 5e-07")
        lines.append("t_cal = 5e-07")
        logs.append("\n".join(lines) + "\n")
    return logs


class GainFit(unittest.TestCase):
    ideal = [2.31e-6, 2.10e-6, 3.16e-6, 1.47e-6]

    def test_known_gain(self):
        self.assertAlmostEqual(measure.fit_gain([0.8 * i for i in self.ideal], self.ideal), 0.8, places=12)
        self.assertAlmostEqual(measure.fit_gain([2.0 * i for i in self.ideal], self.ideal), 2.0, places=12)

    def test_known_errors(self):
        # pattern 3 carries 1% of full scale more than its ideal, before a gain of 0.8
        measured = [0.8 * (i + d) for i, d in zip(self.ideal, [0, 0, 52.8e-9, 0])]
        gain = measure.fit_gain(measured, self.ideal)
        self.assertAlmostEqual(gain, 0.8060969643, places=9)
        errors = measure.errors_pct(measured, self.ideal, gain)
        expected = [-0.33090583, -0.30082348, 0.53976872, -0.21057644]
        for got, want in zip(errors, expected):
            self.assertAlmostEqual(got, want, places=6)

    def test_negative_gain_fails(self):
        measured = [-0.8 * i for i in self.ideal]
        gain = measure.fit_gain(measured, self.ideal)
        self.assertLess(gain, 0)
        with self.assertRaises(measure.MeasureError):
            measure.errors_pct(measured, self.ideal, gain)

    def test_empty_or_unequal_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.fit_gain([], [])
        with self.assertRaises(measure.MeasureError):
            measure.fit_gain([1.0], [1.0, 2.0])
        with self.assertRaises(measure.MeasureError):
            measure.fit_gain([1.0], [0.0])


class Picks(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.5, -1.2, 0.3]), -1.2)
        self.assertEqual(measure.worst([0.3, -1.2, 0.5]), -1.2)
        self.assertEqual(measure.worst([1.1, -0.4]), 1.1)
        self.assertEqual(measure.worst([-0.4, 1.1]), 1.1)

    def test_code_bit_order(self):
        self.assertEqual(measure.decode_code([1.2, 0, 1.2, 0, 0, 1.2], 1.2), 37)
        self.assertEqual(measure.decode_code([1.2, 0, 0, 1.2, 0, 1.2], 1.2), 41)
        self.assertEqual(measure.decode_code([0.7, 0.5, 0, 0, 0, 0], 1.2), 1)
        with self.assertRaises(measure.MeasureError):
            measure.decode_code([1.2] * 5, 1.2)


class IdealSum(unittest.TestCase):
    def test_patterns_from_cases(self):
        patterns = load_patterns()
        sums = {number: measure.ideal_sum([g for g, _ in pixels], [0.75] * 4, [0.75 - d for _, d in pixels])
                for number, pixels in patterns.items()}
        for number, want in {1: 2.31e-6, 2: 2.10e-6, 3: 3.16e-6, 4: 1.47e-6}.items():
            self.assertAlmostEqual(sums[number], want, delta=1e-12)

    def test_drawn_weight_moves_ideal(self):
        # pixel 2 of pattern 3 drawn 2% high and 2% low moves the ideal by 26.4 nA either way
        pixels = load_patterns()[3]
        release = [0.75] * 4
        read = [0.75 - d for _, d in pixels]
        nominal = measure.ideal_sum([g for g, _ in pixels], release, read)
        for factor, shift in ((1.02, 26.4e-9), (0.98, -26.4e-9)):
            weights = [g for g, _ in pixels]
            weights[1] *= factor
            self.assertAlmostEqual(measure.ideal_sum(weights, release, read) - nominal, shift, delta=1e-13)

    def test_drop_sign(self):
        # a photodiode that rose instead of falling counts against the sum
        self.assertAlmostEqual(measure.ideal_sum([1e-6] * 4, [0.70, 0.75, 0.75, 0.75], [0.75] * 4), -50e-9,
                               delta=1e-15)


class Calibration(unittest.TestCase):
    def figures(self, residual_v, error=0.0, done=1.2):
        text = "\n".join([f"trim{k} = {1.2 if k in (0, 2, 4) else 0}" for k in range(6)] +
                         ["vddd = 1.2", f"cal_done = {done}", f"cal_err = {error}",
                          "out_offset = 0.125", f"out_residual = {residual_v}"])
        return measure.calibration(measure.parse_figures(text))

    def test_residual_limits_both_signs(self):
        inside = self.figures(0.009)
        self.assertEqual(inside["code"], 21)
        self.assertAlmostEqual(inside["residual_pct"], 1.8)
        self.assertAlmostEqual(inside["offset_precal_pct"], 25.0)
        self.assertEqual((inside["resid_ok"], inside["resid_ok_1pct"], inside["in_range"]), (1, 0, 1))
        outside = self.figures(-0.011)
        self.assertAlmostEqual(outside["residual_pct"], -2.2)
        self.assertEqual(outside["resid_ok"], 0)
        small = self.figures(-0.004)
        self.assertEqual((small["resid_ok"], small["resid_ok_1pct"]), (1, 1))

    def test_flags(self):
        self.assertEqual(self.figures(0.001, error=1.2)["in_range"], 0)
        not_done = self.figures(0.001, done=0.0)
        self.assertEqual((not_done["in_range"], not_done["resid_ok"]), (0, 0))

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.calibration(measure.parse_figures("vddd = 1.2\nout_offset = 0.1\n"))
        text = "\n".join([f"trim{k} = 0" for k in range(6)] +
                         ["vddd = 1.2", "cal_done = 1.2", "cal_err = 0", "out_offset = 0.1", "out_residual = abc"])
        with self.assertRaises(measure.MeasureError):
            measure.calibration(measure.parse_figures(text))
        with self.assertRaises(measure.MeasureError):
            measure.calibration(measure.parse_figures(text.replace("abc", "nan")))
        with self.assertRaises(measure.MeasureError):
            measure.calibration(measure.parse_figures(text.replace("abc", "0.001\nout_residual = 0.002")))


class Column(unittest.TestCase):
    def test_known_column(self):
        logs = synthetic_logs(load_patterns(), 0.75, [0, 0, 52.8e-9, 0])
        result = measure.column([measure.parse_figures(log) for log in logs])
        self.assertAlmostEqual(result["gain_pct"], 75.571590, places=4)
        self.assertAlmostEqual(result["err_max_pct"], 0.539769, places=4)
        self.assertAlmostEqual(result["err_pct_p3"], 0.539769, places=4)
        self.assertAlmostEqual(result["idd_ua"], 47.0, places=6)
        self.assertAlmostEqual(result["ideal_ua_p1"], 2.31, places=9)
        self.assertAlmostEqual(result["pattern_sum_ua_p1"], 2.31, places=9)
        self.assertAlmostEqual(result["product3_ua_p1"], 0.97, places=9)
        self.assertEqual(result["code_p2"], 21)
        self.assertLess(result["drop_err_max_pct"], 1e-3)
        # dark read 1 mV over the residual frame's 1 mV
        self.assertAlmostEqual(result["read_shift_max_pct"], 0.2, places=9)

    def test_short_drops(self):
        # every drop 10% short: the ideal sums follow the achieved drops, the products the patterns'
        result = measure.column([measure.parse_figures(log) for log in
                                 synthetic_logs(load_patterns(), 0.75, [0] * 4, short=0.9)])
        self.assertAlmostEqual(result["drop_err_max_pct"], 10.0, delta=0.01)
        self.assertAlmostEqual(result["drop1_err_pct_p4"], -10.0, delta=0.01)
        self.assertAlmostEqual(result["ideal_ua_p1"], 2.079, places=6)
        self.assertAlmostEqual(result["pattern_product3_ua_p1"], 0.97, places=9)
        self.assertLess(result["err_max_pct"], 1e-3)

    def test_worst_read_shift_in_both_orders(self):
        # shifts of -0.3 and +0.1 %FS against a 1 mV residual, in both orders
        for dark in ((-0.0005, 0.0015, 0.001, 0.001), (0.0015, 0.001, 0.001, -0.0005)):
            result = measure.column([measure.parse_figures(log) for log in
                                     synthetic_logs(load_patterns(), 0.75, [0] * 4, dark=dark)])
            self.assertAlmostEqual(result["read_shift_max_pct"], 0.3, places=9)

    def test_drop_that_rose_fails_capacitance(self):
        text = "\n".join([f"pd{k}_release = 0.70" for k in range(1, 5)] +
                         [f"pd{k}_read = 0.60" for k in range(1, 4)] + ["pd4_read = 0.71"] +
                         [f"charge{k} = 2.1e-15" for k in range(1, 5)])
        with self.assertRaises(measure.MeasureError):
            measure.pd_capacitances(measure.parse_figures(text))

    def test_known_capacitances(self):
        # 2.1 fC over 0.1 V is 21 fF, 4.2 fC over 0.1 V is 42 fF, and a missing charge fails
        text = "\n".join([f"pd{k}_release = 0.70" for k in range(1, 5)] +
                         [f"pd{k}_read = 0.60" for k in range(1, 5)] +
                         ["charge1 = 2.1e-15", "charge2 = 4.2e-15", "charge3 = 2.1e-15", "charge4 = 4.2e-15"])
        found = measure.pd_capacitances(measure.parse_figures(text))
        for got, want in zip(found, (21e-15, 42e-15, 21e-15, 42e-15)):
            self.assertAlmostEqual(got, want, delta=1e-20)
        with self.assertRaises(measure.MeasureError):
            measure.pd_capacitances(measure.parse_figures(text.replace("charge4", "charge5")))

    def test_command_line(self):
        tool = os.path.join(ROOT, "tools", "measure.py")
        with tempfile.TemporaryDirectory() as folder:
            good = []
            for number, log in enumerate(synthetic_logs(load_patterns(), 0.8, [0, 0, 0, 0]), 1):
                good.append(os.path.join(folder, f"good{number}.log"))
                with open(good[-1], "w") as handle:
                    handle.write(log)
            run = subprocess.run([sys.executable, tool, "column"] + good, capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            printed = measure.parse_figures(run.stdout)
            self.assertLess(measure.need(printed, "err_max_pct"), 1e-6)
            self.assertAlmostEqual(measure.need(printed, "gain_pct"), 80.0, places=4)

            with open(good[3]) as handle:
                text = handle.read()
            with open(good[3], "w") as handle:
                handle.write(text.replace("out_read", "out_raed"))
            run = subprocess.run([sys.executable, tool, "column"] + good, capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("out_read missing", run.stderr)

            run = subprocess.run([sys.executable, tool, "column"] + good[:3], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)

            run = subprocess.run([sys.executable, tool, "cal", os.path.join(folder, "absent.log")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


def plane_log(extra_a=None, reverse=False):
    """The pixel case file's plane with extra current at chosen (weight, drop) points, optionally renumbered backwards."""
    figures = measure.read_figures(os.path.join(ROOT, "tests", "cases", "pixel_plane.log"))
    points = measure.plane_points(figures)
    if reverse:
        points = points[::-1]
    lines = []
    for index, (weight, drop, current) in enumerate(points):
        current += (extra_a or {}).get((weight, drop), 0.0)
        lines += [f"weight_{index} = {weight:.6e}", f"drop_{index} = {drop:.6f}", f"current_{index} = {current:.9e}"]
    return "\n".join(lines) + "\n"


class Pixel(unittest.TestCase):
    def test_known_plane(self):
        # 0.8 G d on 100 mV of dark, and 26.4 nA (0.5 %FS) more at 4 uS and 0.2 V
        result = measure.pixel(measure.read_figures(os.path.join(ROOT, "tests", "cases", "pixel_plane.log")))
        self.assertAlmostEqual(result["gain_pct"], 82.011429, places=5)
        self.assertAlmostEqual(result["product_err_max_pct"], 0.238062, places=5)
        self.assertAlmostEqual(result["lin_err_max_pct"], 0.952248, places=5)
        self.assertAlmostEqual(result["worst_err_pct"], 0.952248, places=5)
        self.assertEqual((result["worst_weight_us"], result["worst_drop_v"]), (4.0, 0.2))
        self.assertAlmostEqual(result["gain_pct_1u0"], 80.0, places=9)
        self.assertAlmostEqual(result["gain_pct_4u0"], 82.64, places=9)
        self.assertAlmostEqual(result["dark_v0_mv_2u0"], 100.0, places=9)

    def test_point_order(self):
        forward = measure.pixel(measure.parse_figures(plane_log()))
        backward = measure.pixel(measure.parse_figures(plane_log(reverse=True)))
        for name in ("gain_pct", "lin_err_max_pct", "worst_weight_us", "worst_drop_v"):
            self.assertAlmostEqual(forward[name], backward[name], places=6)

    def test_worst_of_unequal_errors(self):
        # the larger of two errors of opposite sign wins, whichever point carries it
        for big, small in (((1e-6, 0.1), (2e-6, 0.2)), ((2e-6, 0.2), (1e-6, 0.1))):
            for reverse in (False, True):
                text = plane_log({big: -52.8e-9, small: 26.4e-9, (4e-6, 0.2): -26.4e-9}, reverse)
                result = measure.pixel(measure.parse_figures(text))
                self.assertEqual((result["worst_weight_us"] * 1e-6, result["worst_drop_v"]), big)
                self.assertLess(result["worst_err_pct"], -3.0)
                self.assertAlmostEqual(result["lin_err_max_pct"], -result["worst_err_pct"], places=12)

    def test_missing_and_garbled_fail(self):
        text = plane_log()
        one_weight = "\n".join(text.splitlines()[:9])
        for broken in (text.replace("current_4 =", "curent_4 ="),
                       text.replace("current_4 = 3.6", "current_4 = x3.6"),
                       text.replace("drop_3 = 0.000000", "drop_3 = 0.050000"),
                       one_weight,
                       ""):
            with self.assertRaises(measure.MeasureError):
                measure.pixel(measure.parse_figures(broken))

    def test_command_line(self):
        tool = os.path.join(ROOT, "tools", "measure.py")
        case = os.path.join(ROOT, "tests", "cases", "pixel_plane.log")
        run = subprocess.run([sys.executable, tool, "pixel", case], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(measure.need(measure.parse_figures(run.stdout), "lin_err_max_pct"), 0.952248, places=4)
        run = subprocess.run([sys.executable, tool, "pixel", case, case], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)


def powerup_log(early, late, early_error=0.0, late_done=1.08, vddd=1.08):
    """One power-up run: the early and the late calibration's codes, flags and references."""
    lines = [f"vddd = {vddd}", "nref_cal_early = 0.4035", "nref_cal_late = 0.391"]
    for run, code, error, done in (("early", early, early_error, vddd), ("late", late, 0.0, late_done)):
        lines += [f"trim{bit}_{run} = {vddd if code >> bit & 1 else 0.0}" for bit in range(6)]
        lines += [f"cal_done_{run} = {done}", f"cal_err_{run} = {error}"]
    return "\n".join(lines) + "\n"


class Powerup(unittest.TestCase):
    def test_known_codes(self):
        result = measure.powerup(measure.parse_figures(powerup_log(37, 41)))
        self.assertEqual((result["code_early"], result["code_late"], result["code_diff"]), (37, 41, 4))
        self.assertAlmostEqual(result["nref_above_mv"], 12.5, places=9)

    def test_difference_in_both_orders(self):
        for early, late in ((33, 34), (34, 33), (32, 31), (31, 32)):
            self.assertEqual(measure.powerup(measure.parse_figures(powerup_log(early, late)))["code_diff"], 1)

    def test_unfinished_or_failed_calibration_fails(self):
        # equal codes count for nothing when either calibration raised CAL_ERR or never ended
        for text in (powerup_log(20, 20, early_error=1.08), powerup_log(20, 20, late_done=0.0)):
            with self.assertRaises(measure.MeasureError):
                measure.powerup(measure.parse_figures(text))

    def test_missing_and_garbled_fail(self):
        text = powerup_log(37, 36)
        for broken in (text.replace("trim5_early", "trim6_early"),
                       text.replace("trim2_late = 1.08", "trim2_late = on"),
                       text.replace("nref_cal_late = 0.391", "nref_cal_late = nan"),
                       text.replace("vddd = 1.08", ""),
                       text + "trim0_late = 0\n"):
            with self.assertRaises(measure.MeasureError):
                measure.powerup(measure.parse_figures(broken))

    def test_command_line_needs_one_log(self):
        tool = os.path.join(ROOT, "tools", "measure.py")
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "run.log")
            with open(log, "w") as handle:
                handle.write(powerup_log(33, 35))
            run = subprocess.run([sys.executable, tool, "powerup", log], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertEqual(measure.need(measure.parse_figures(run.stdout), "code_diff"), 2)
            run = subprocess.run([sys.executable, tool, "powerup", log, log], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


class Flow(unittest.TestCase):
    def case(self, name):
        return os.path.join(ROOT, "tests", "cases", name)

    def text(self, name):
        with open(self.case(name)) as handle:
            return handle.read()

    def test_known_counts(self):
        # two routing violations and three antenna nets, from the last count of each
        derived = measure.flow(self.text("flow_route_drc.rpt"), self.text("flow_route.log"),
                               {"setup_slack_ns": [41.25]}, {"hold_slack_ns": [-0.031]})
        self.assertEqual(derived["violations"], 5)
        self.assertEqual(derived["setup_slack_ns"], 41.25)
        self.assertEqual(derived["hold_slack_ns"], -0.031)

    def test_clean_route(self):
        log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
        self.assertEqual(measure.route_violations("", log), 0)
        self.assertEqual(measure.antenna_violations(log), 0)

    def test_report_against_log(self):
        # an empty or cut report must not pass for a clean route
        with self.assertRaises(measure.MeasureError):
            measure.route_violations("", self.text("flow_route.log"))
        with self.assertRaises(measure.MeasureError):
            measure.route_violations(self.text("flow_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.route_violations("", "Completing 100% with 0 violations.\n")
        with self.assertRaises(measure.MeasureError):
            measure.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")
        with self.assertRaises(measure.MeasureError):
            measure.flow("", "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n",
                         {"setup_slack_ns": [None]}, {"hold_slack_ns": [0.1]})
        with self.assertRaises(measure.MeasureError):
            measure.flow("", "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n",
                         {}, {"hold_slack_ns": [0.1]})

    def test_command_line(self):
        files = [self.case(name) for name in
                 ("flow_route_drc.rpt", "flow_route.log", "flow_route_drc.rpt", "flow_sta_slow.log", "flow_sta_fast.log",
                  "flow_power_typ.log")]
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"), "flow"] + files,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(measure.parse_figures(result.stdout),
                         {"violations": [5.0], "setup_slack_ns": [41.25], "hold_slack_ns": [-0.031],
                          "logic_power_uw": [51.6074], "logic_current_ua": [43.0062]})
        missing = files[:2] + [self.case("no_such_report.log")] + files[3:]
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"), "flow"] + missing,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py"), "flow"] + files[:5],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class LogicPower(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "flow_power_typ.log")) as handle:
            self.log = handle.read()

    def test_known_current(self):
        # 51.607 uW of the routed trim_sar at 1.2 V
        derived = measure.logic_power(self.log)
        self.assertAlmostEqual(derived["logic_power_uw"], 51.60744, places=4)
        self.assertAlmostEqual(derived["logic_current_ua"], 51.60744 / 1.2, places=4)

    def test_supply_divides(self):
        derived = measure.logic_power(self.log.replace("logic_supply_v = 1.2", "logic_supply_v = 1.5"))
        self.assertAlmostEqual(derived["logic_current_ua"], 51.60744 / 1.5, places=4)

    def test_missing_and_garbled_fail(self):
        total = "Total                4.171611e-05 9.812467e-06 7.886520e-08 5.160744e-05 100.0%"
        self.assertIn(total, self.log)
        broken = [
            self.log.replace("logic_supply_v = 1.2\n", ""),
            self.log.replace("logic_supply_v = 1.2", "logic_supply_v = 0"),
            self.log.replace(total, ""),
            self.log.replace(total, total + "\n" + total),
            self.log.replace(total, total.replace("5.160744e-05", "5.160744e-04")),
            self.log.replace(total, total.replace("9.812467e-06", "nan")),
            self.log.replace(total, total.replace("9.812467e-06", "-9.812467e-06")),
            self.log.replace("Power (Watts)", "Power (mW)"),
            self.log + self.log,
            "",
        ]
        for text in broken:
            with self.assertRaises(measure.MeasureError):
                measure.logic_power(text)
