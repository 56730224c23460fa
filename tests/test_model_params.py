import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_params  # noqa: E402

HANDMADE = os.path.join(ROOT, "tests", "cases", "column_model_params_handmade.txt")


class ModelParameters(unittest.TestCase):
    def setUp(self):
        self.known = model_params.model_parameters()
        with open(HANDMADE) as handle:
            self.text = handle.read()

    def test_design_values(self):
        self.assertEqual(self.known["CF"], 10.56e-12)
        self.assertEqual(self.known["DAC_BIT5"], 1760e-9)
        self.assertEqual(list(self.known)[0], "PIXEL_VSG")
        self.assertEqual(len(self.known), 23)

    def test_known_file(self):
        values = model_params.read_parameters(self.text, self.known)
        self.assertEqual(values["CF"], 11.58e-12)
        self.assertEqual(values["INTEG_OFFSET"], 0.0012)
        self.assertEqual(values["PEDESTAL"], -0.0008)
        include = model_params.override_list(values)
        self.assertTrue(include.startswith("    .PIXEL_VSG(0.43),\n"))
        self.assertIn("    .CF(1.158e-11),\n", include)
        self.assertTrue(include.endswith("    .COMP_DELAY(7.3)\n"))
        self.assertEqual(include.count(","), len(self.known) - 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(self.text.replace("CF = ", "CF : "), self.known)
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(self.text.replace("11.58e-12", "11.58p"), self.known)
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(self.text.replace("11.58e-12", "nan"), self.known)

    def test_unknown_twice_or_missing_fails(self):
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(self.text + "CF_TYPO = 1e-11\n", self.known)
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(self.text + "CF = 1e-11\n", self.known)
        without = "\n".join(line for line in self.text.splitlines() if not line.startswith("DROOP"))
        with self.assertRaises(model_params.ParameterError):
            model_params.read_parameters(without, self.known)

    def test_design_include_is_empty(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.svh")
            model_params.write_include(None, path)
            with open(path) as handle:
                self.assertEqual(handle.read(), "")
            self.assertEqual(model_params.main([os.path.join(folder, "missing.txt"), path]), 1)


if __name__ == "__main__":
    unittest.main()
