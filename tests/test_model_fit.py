import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import model_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_fit")

PIXEL = {"PIXEL_VSG": 0.34, "PIXEL_SLOPE": 0.032, "PIXEL_RES": 7000.0}


def case(name):
    return measure.read_figures(os.path.join(CASES, name))


def read_text(path):
    with open(path) as handle:
        return handle.read()


def pixel_current(weight, headroom, parameters=PIXEL):
    """The pixel equation solved by Newton's method, apart from the fit's own bisection."""
    current = 0.5e-6
    for _ in range(100):
        vsg = (parameters["PIXEL_VSG"] + parameters["PIXEL_SLOPE"] * math.log(current / 1e-6)
               + parameters["PIXEL_RES"] * current)
        error = weight * (headroom - vsg) - current
        slope = -weight * (parameters["PIXEL_SLOPE"] / current + parameters["PIXEL_RES"]) - 1
        current = max(current - error / slope, 1e-12)
    return current


def pixel_log(supply=1.2, reset=0.7):
    """The pixel bench's plane as it prints it, from the pixel equation."""
    lines = [f"reset_v = {reset}", f"supply_v = {supply}"]
    point = 0
    for i in range(11):
        weight = 1e-6 * (1 + 0.5 * i)
        for j in range(11):
            drop = 0.025 * j
            current = pixel_current(weight, supply - reset + drop)
            lines += [f"weight_{point} = {weight:.9g}", f"drop_{point} = {drop:.9g}",
                      f"current_{point} = {current:.12g}"]
            point += 1
    return "\n".join(lines) + "\n"


def dac_codes(units, unit=80e-9, zero=1e-11):
    """Currents at the 64 codes for bits of the given sizes in units."""
    return [zero + unit * sum(size for bit, size in enumerate(units) if code >> bit & 1)
            for code in range(64)]


def dac_log(codes, half=40e-9):
    lines = [f"dac_code_{code} = {current:.12g}" for code, current in enumerate(codes)]
    lines.append(f"dac_half = {codes[-1] + half:.12g}")
    return "\n".join(lines) + "\n"


class Pixel(unittest.TestCase):
    def test_known_equation(self):
        parameters, figures = model_fit.fit_pixel(measure.parse_figures(pixel_log()))
        self.assertAlmostEqual(parameters["PIXEL_VSG"], 0.34, places=7)
        self.assertAlmostEqual(parameters["PIXEL_SLOPE"], 0.032, places=7)
        self.assertAlmostEqual(parameters["PIXEL_RES"], 7000.0, delta=0.5)
        self.assertLess(figures["pixel_fit_err_max_pct"], 1e-4)

    def test_reset_level_counts(self):
        # VRST 50 mV lower moves every Vsg up by 50 mV
        parameters, _ = model_fit.fit_pixel(measure.parse_figures(pixel_log(reset=0.7)))
        figures = measure.parse_figures(pixel_log(reset=0.7).replace("reset_v = 0.7", "reset_v = 0.65"))
        shifted, _ = model_fit.fit_pixel(figures)
        self.assertAlmostEqual(shifted["PIXEL_VSG"] - parameters["PIXEL_VSG"], 0.05, places=7)

    def test_missing_and_garbled_fail(self):
        text = pixel_log()
        for broken in (text.replace("supply_v = 1.2\n", ""), text.replace("reset_v = 0.7", "reset_v = x"),
                       text.replace("current_5 =", "currant_5 =")):
            with self.assertRaises(measure.MeasureError):
                model_fit.fit_pixel(measure.parse_figures(broken))

    def test_short_sweep_fails(self):
        # the deck's mark for a sweep that came back short, at point 60 (weight 3.5 uS)
        lines = [line for line in pixel_log().splitlines()
                 if not line.startswith(("drop_60 =", "current_60 ="))]
        text = "\n".join(lines + ["drop_60 = -1", "current_60 = 1"]) + "\n"
        with self.assertRaisesRegex(measure.MeasureError, "came back short"):
            model_fit.fit_pixel(measure.parse_figures(text))

    def test_plane_missing_its_last_point_fails(self):
        lines = [line for line in pixel_log().splitlines() if not line.split(" ")[0].endswith("_120")]
        with self.assertRaisesRegex(measure.MeasureError, "not whole"):
            model_fit.fit_pixel(measure.parse_figures("\n".join(lines) + "\n"))


class Dac(unittest.TestCase):
    def test_known_bits(self):
        figures = measure.parse_figures(dac_log(dac_codes([1, 2, 4, 8, 16, 32])))
        parameters, result = model_fit.fit_dac(figures)
        for bit in range(6):
            self.assertAlmostEqual(parameters[f"DAC_BIT{bit}"], 80e-9 * 2 ** bit, delta=1e-15)
        self.assertAlmostEqual(parameters["DAC_ZERO"], 1e-11, delta=1e-15)
        self.assertAlmostEqual(parameters["DAC_HALF"], 40e-9, delta=1e-15)
        self.assertAlmostEqual(result["dac_lsb_na"], 80.0, places=6)
        self.assertAlmostEqual(result["dac_half_lsb"], 0.5, places=6)
        self.assertLess(result["dac_dnl_max_lsb"], 1e-6)

    def test_bit_one_unit_short(self):
        # bit 5 of 31 units: code 32 repeats code 31, the LSB is 62/63 of a unit
        parameters, result = model_fit.fit_dac(measure.parse_figures(dac_log(dac_codes([1, 2, 4, 8, 16, 31]))))
        self.assertAlmostEqual(result["dac_dnl_max_lsb"], 1.0, places=6)
        self.assertAlmostEqual(result["dac_inl_max_lsb"], 0.5, places=6)
        self.assertAlmostEqual(parameters["DAC_BIT5"], 31 * 80e-9, delta=1e-15)

    def test_worst_step_in_both_orders(self):
        for errors in ({10: 0.3, 40: -0.6}, {10: -0.6, 40: 0.3}):
            codes = [0.0]
            for code in range(1, 64):
                codes.append(codes[-1] + 1.0 + errors.get(code, 0.0))
            lsb, dnl, _ = model_fit.dac_linearity(codes)
            self.assertAlmostEqual(lsb, (63 - 0.3) / 63, places=12)
            self.assertAlmostEqual(dnl, 1 - 0.4 / lsb, places=9)

    def test_missing_and_garbled_fail(self):
        text = dac_log(dac_codes([1, 2, 4, 8, 16, 32]))
        for broken in (text.replace("dac_code_17 =", "dac_cod_17 ="), text.replace("dac_half =", "half ="),
                       text.replace("dac_code_3 = ", "dac_code_3 = nan ")):
            with self.assertRaises(measure.MeasureError):
                model_fit.fit_dac(measure.parse_figures(broken))
        with self.assertRaises(measure.MeasureError):
            model_fit.dac_linearity([1.0] * 64)


class Release(unittest.TestCase):
    def test_known_levels(self):
        # PD 10 mV above VRST after the release, 2.7 mV lower over a back-to-back frame
        parameters, _ = model_fit.fit_release(case("release.log"))
        self.assertAlmostEqual(parameters["PIXEL_RELEASE"], 0.010, places=9)
        self.assertAlmostEqual(parameters["PIXEL_RELEASE_BACK"], -0.0027, places=9)

    def test_levels_below_reset(self):
        text = read_text(os.path.join(CASES, "release.log"))
        lowered = text.replace("vrst_release = 0.58", "vrst_release = 0.6").replace(
            "vrst_window = 0.5802", "vrst_window = 0.6002")
        parameters, _ = model_fit.fit_release(measure.parse_figures(lowered))
        self.assertAlmostEqual(parameters["PIXEL_RELEASE"], -0.010, places=9)
        self.assertAlmostEqual(parameters["PIXEL_RELEASE_BACK"], -0.0027, places=9)

    def test_missing_and_garbled_fail(self):
        text = read_text(os.path.join(CASES, "release.log"))
        for broken in (text.replace("pd_window_3 = 0.5895\n", ""), text.replace("pd_release_2 = 0.591", "pd_release_2 = x"),
                       text.replace("pd_release_1 = 0.589", "pd_release_1 = -1"),
                       text.replace("vrst_window = 0.5802", "vrst_window = 0")):
            with self.assertRaises(measure.MeasureError):
                model_fit.fit_release(measure.parse_figures(broken))


class Integrator(unittest.TestCase):
    def test_known_frames(self):
        parameters, figures = model_fit.fit_integrator(case("integ.log"))
        expected = {"CF": 1e-11, "INTEG_GAIN": 0.98, "INTEG_OFFSET": 0.002, "VINT_MIN": 0.03,
                    "VINT_MAX": 0.95, "PEDESTAL": 0.001, "PEDESTAL_SLOPE": 0.01, "DROOP": -100.0}
        for name, value in expected.items():
            self.assertAlmostEqual(parameters[name] / value, 1.0, places=6, msg=name)
        self.assertAlmostEqual(figures["full_scale_ua"], 5.0, places=6)

    def test_swapped_frames_fail(self):
        # a full-scale frame read as the dark one gives a negative charge
        text = read_text(os.path.join(CASES, "integ.log"))
        swapped = text.replace("charge_f1 = 4.75e-12", "charge_f1 = 0").replace("charge_f0 = 0", "charge_f0 = 4.75e-12")
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_integrator(measure.parse_figures(swapped))

    def test_missing_and_garbled_fail(self):
        text = read_text(os.path.join(CASES, "integ.log"))
        for broken in (text.replace("held_late_f1 = -0.49198\n", ""), text.replace("vtop_f0 = 0.8", "vtop_f0 = -"),
                       text.replace("vint_high_f3 = 0.95", "vint_high_f3 = 0.7")):
            with self.assertRaises(measure.MeasureError):
                model_fit.fit_integrator(measure.parse_figures(broken))


class Comparator(unittest.TestCase):
    def test_known_trip(self):
        parameters, figures = model_fit.fit_comparator(case("comp.log"), 0.001, 0.01)
        self.assertAlmostEqual(figures["comp_trip_mv"], 0.25, places=9)
        self.assertAlmostEqual(parameters["COMP_OFFSET"], 0.001 + 1.01 * 0.00025, places=12)
        self.assertAlmostEqual(parameters["COMP_DELAY"], 5.0, places=9)

    def test_pedestal_sign(self):
        parameters, _ = model_fit.fit_comparator(case("comp.log"), -0.001, 0.0)
        self.assertAlmostEqual(parameters["COMP_OFFSET"], -0.00075, places=12)

    def test_decisions_that_do_not_flip_once_fail(self):
        def log(bits, delay="5e-09"):
            lines = ["vddd = 1.2", f"comp_delay = {delay}"]
            for k, bit in zip(range(2, 14), bits):
                lines += [f"comp_input_{k} = {-1.375e-3 + 0.25e-3 * (k - 2):.6g}",
                          f"comp_decision_{k} = {1.2 if bit else 0.002}"]
            return measure.parse_figures("\n".join(lines))

        self.assertEqual(model_fit.fit_comparator(log([0] * 7 + [1] * 5), 0, 0)[1]["comp_trip_mv"], 0.25)
        for bits in ([0] * 12, [1] * 12, [0, 0, 1, 0] + [1] * 8, [1] * 7 + [0] * 5):
            with self.assertRaises(measure.MeasureError):
                model_fit.fit_comparator(log(bits), 0, 0)
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_comparator(log([0] * 7 + [1] * 5, delay="-1"), 0, 0)
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_comparator(log([0] * 7 + [1] * 5, delay="x"), 0, 0)


def write_folder(folder, pixel=None, dac=None):
    for block, text in (("pixel", pixel or pixel_log()),
                        ("dac", dac or dac_log(dac_codes([1, 2, 4, 8, 16, 32])))):
        os.makedirs(os.path.join(folder, block))
        with open(os.path.join(folder, block, "run.log"), "w") as handle:
            handle.write(text)
    for block in ("release", "integ", "comp", "cap"):
        os.makedirs(os.path.join(folder, block))
        shutil.copy(os.path.join(CASES, f"{block}.log"), os.path.join(folder, block, "run.log"))


class WholeFit(unittest.TestCase):
    def test_every_parameter_and_cf_against_units(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder)
            parameters, figures = model_fit.fit_folder(folder)
        self.assertEqual(list(parameters), list(model_fit.model_parameters()))
        # 16 units of 0.62 pF against the fitted 10 pF
        self.assertAlmostEqual(figures["cf_units_pct"], (10 / 9.92 - 1) * 100, places=9)

    def test_parameter_file_and_include(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder)
            parameters, _ = model_fit.fit_folder(folder)
            path = os.path.join(folder, "parameters.txt")
            model_fit.write_parameters(path, parameters)
            again = model_fit.read_parameters(path)
            for name, value in parameters.items():
                self.assertAlmostEqual(again[name] / value, 1.0, places=8)
            include = os.path.join(folder, "parameters.svh")
            model_fit.write_include(include, parameters)
            text = read_text(include)
        self.assertIn(".CF(1e-11),\n", text)
        self.assertTrue(text.rstrip().endswith(")"))

    def test_garbled_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            with open(path, "w") as handle:
                handle.write("CF = 1e-11\nINTEG_GAIN = one\n")
            with self.assertRaises(measure.MeasureError):
                model_fit.read_parameters(path)
            with open(path, "w") as handle:
                handle.write("CF = 1e-11\n")
            with self.assertRaises(measure.MeasureError):
                model_fit.read_parameters(path)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder)
            done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_fit.py"), folder],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = measure.parse_figures(done.stdout)
            self.assertAlmostEqual(measure.need(figures, "INTEG_GAIN"), 0.98, places=5)
            os.remove(os.path.join(folder, "cap", "run.log"))
            done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_fit.py"), folder],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)


class Agreement(unittest.TestCase):
    def test_known_difference(self):
        # model 5 mV above transistors on read 2 is 1 %FS
        differences, worst = model_fit.agreement([0.1, 0.2, 0.3, 0.4], [0.1, 0.205, 0.3, 0.4])
        self.assertAlmostEqual(differences[1], 1.0, places=9)
        self.assertAlmostEqual(worst, 1.0, places=9)
        differences, _ = model_fit.agreement([0.1], [0.095])
        self.assertAlmostEqual(differences[0], -1.0, places=9)

    def test_worst_in_both_orders(self):
        for model in ([0.105, 0.2925], [0.2925, 0.105]):
            transistor = [0.1, 0.3] if model[0] == 0.105 else [0.3, 0.1]
            _, worst = model_fit.agreement(transistor, model)
            self.assertAlmostEqual(worst, 1.5, places=9)

    def test_unequal_or_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.agreement([0.1, 0.2], [0.1])
        with self.assertRaises(measure.MeasureError):
            model_fit.agreement([], [])


if __name__ == "__main__":
    unittest.main()
