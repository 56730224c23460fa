import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet_values.csv")


class Summary(unittest.TestCase):
    def test_known_values(self):
        values = datasheet.read_values(CASE)
        self.assertEqual(datasheet.summary(values["sum"]), (1.07811, 1.17699, 1.5681))
        self.assertEqual(datasheet.summary(values["range_max_weights"]), (1.0, 1.0, 1.0))

    def test_samples_have_no_typical(self):
        values = datasheet.read_values(CASE)
        self.assertEqual(datasheet.summary(values["offset_precal"]), (27.882, None, 28.3858))

    def test_worst_in_both_orders(self):
        first = [("slow", 3.0, "V"), ("fast", -2.0, "V")]
        self.assertEqual(datasheet.summary(first), (-2.0, None, 3.0))
        self.assertEqual(datasheet.summary(first[::-1]), (-2.0, None, 3.0))

    def test_no_values_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.summary([])


class Views(unittest.TestCase):
    def test_bench_sets_the_view(self):
        self.assertEqual(datasheet.view({"figure": "model.agree_pct"}), datasheet.VIEWS["model"])
        self.assertEqual(datasheet.view({"figure": "flow.hold_slack_ns"}), datasheet.VIEWS["flow"])
        self.assertEqual(datasheet.view({"figure": "column.err_max_pct"}), datasheet.TRANSISTORS)
        self.assertEqual(datasheet.view({"figure": "settle.t_settle_ns"}, datasheet.SCHEMATIC),
                         datasheet.SCHEMATIC)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.folder, "run", "spec"))
        self.values = os.path.join(self.folder, "run", "spec", "values.csv")
        self.sheet = os.path.join(self.folder, "sheet.md")
        with open(self.sheet, "w") as handle:
            handle.write(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_main(self):
        return datasheet.main([self.sheet, "--set", f"test run={os.path.join(self.folder, 'run')}"])

    def test_table_written(self):
        shutil.copy(CASE, self.values)
        self.assertEqual(self.run_main(), 0)
        with open(self.sheet) as handle:
            text = handle.read()
        self.assertIn("| sum |", text)
        self.assertIn("| 1.078 | 1.177 | 1.568 |", text)
        self.assertNotIn("old", text)
        self.assertTrue(text.startswith("head\n") and text.endswith("tail\n"))

    def test_missing_values_fail(self):
        self.assertEqual(self.run_main(), 1)

    def test_garbled_value_fails(self):
        with open(self.values, "w") as handle:
            handle.write("row,where,value,unit,netlist\nsum,tt,1.2.3,%FS,schematic\n")
        self.assertEqual(self.run_main(), 1)

    def test_unknown_row_fails(self):
        with open(self.values, "w") as handle:
            handle.write("row,where,value,unit,netlist\nnot_a_row,tt,1,%FS,schematic\n")
        self.assertEqual(self.run_main(), 1)

    def test_schematic_set_is_headed_so(self):
        shutil.copy(CASE, self.values)
        self.assertEqual(datasheet.main([self.sheet, "--schematic",
                                         f"test run={os.path.join(self.folder, 'run')}"]), 0)
        with open(self.sheet) as handle:
            self.assertIn(f"#### {datasheet.SCHEMATIC}", handle.read())

    def test_missing_marker_fails(self):
        shutil.copy(CASE, self.values)
        with open(self.sheet, "w") as handle:
            handle.write(f"head\n{datasheet.BEGIN}\n")
        self.assertEqual(self.run_main(), 1)


if __name__ == "__main__":
    unittest.main()
