import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CASE = os.path.join(CASES, "datasheet_values.csv")


def rows():
    return datasheet.load_rows(sorted(
        os.path.join(ROOT, "signoff", name) for name in os.listdir(os.path.join(ROOT, "signoff"))
        if name.endswith(".toml") and not name.endswith(".limits.toml")))


class Summary(unittest.TestCase):
    def entries(self, name):
        return [entry[:3] for entry in datasheet.read_values(CASE)[name]]

    def test_known_values(self):
        self.assertEqual(datasheet.summary(self.entries("sum")), (1.07811, 1.17699, 1.5681))
        self.assertEqual(datasheet.summary(self.entries("range_max_weights")), (1.0, 1.0, 1.0))

    def test_samples_have_no_typical(self):
        self.assertEqual(datasheet.summary(self.entries("offset_precal")), (27.882, None, 28.3858))

    def test_worst_in_both_orders(self):
        first = [("slow", 3.0, "V"), ("fast", -2.0, "V")]
        self.assertEqual(datasheet.summary(first), (-2.0, None, 3.0))
        self.assertEqual(datasheet.summary(first[::-1]), (-2.0, None, 3.0))

    def test_no_values_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.summary([])


class Corners(unittest.TestCase):
    def test_rows_know_their_corners(self):
        known = rows()
        self.assertEqual(known["sum"]["judged"], ("tt", "slow", "fast"))
        self.assertEqual(known["droop"]["judged"], ("fast",))
        self.assertEqual(known["sum_typ"]["judged"], ("tt",))

    def test_other_corners_left_out(self):
        row = {"judged": ("fast",)}
        entries = [("tt", 0.4, "mV", "layout"), ("fast", 0.9, "mV", "layout")]
        self.assertEqual(datasheet.judged_entries("droop", row, entries), ([("fast", 0.9, "mV")], "layout"))

    def test_missing_corner_named(self):
        row = {"judged": ("tt", "slow", "fast")}
        entries = [("tt", 1.0, "%FS", "schematic"), ("fast", 2.0, "%FS", "schematic")]
        with self.assertRaisesRegex(datasheet.DatasheetError, "row sum has no value at slow"):
            datasheet.judged_entries("sum", row, entries)


class Views(unittest.TestCase):
    def test_bench_and_netlist(self):
        self.assertEqual(datasheet.bench({"figure": "model.agree_pct"}), datasheet.BENCHES["model"])
        self.assertEqual(datasheet.bench({"figure": "column.err_max_pct"}), datasheet.TRANSISTORS)
        self.assertEqual(datasheet.heading("transistors", "layout"),
                         "transistors, every block extracted from its layout (netlist: layout)")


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

    def run_main(self, case=None):
        if case:
            shutil.copy(os.path.join(CASES, case), self.values)
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = datasheet.main([self.sheet, "--set", f"test run={os.path.join(self.folder, 'run')}"])
        self.errors = errors.getvalue()
        return status

    def sheet_text(self):
        with open(self.sheet) as handle:
            return handle.read()

    def test_table_written(self):
        self.assertEqual(self.run_main("datasheet_values.csv"), 0)
        text = self.sheet_text()
        self.assertIn("| sum |", text)
        self.assertIn("| 1.078 | 1.177 | 1.568 | fast, slow, tt |", text)
        self.assertIn("| 0.9179 |  | 0.9179 | fast |", text)
        self.assertNotIn("\nold\n", text)
        self.assertTrue(text.startswith("head\n") and text.endswith("tail\n"))

    def test_views_from_the_run(self):
        self.assertEqual(self.run_main("datasheet_values.csv"), 0)
        text = self.sheet_text()
        schematic = datasheet.heading(datasheet.TRANSISTORS, "schematic")
        logic = datasheet.heading(datasheet.BENCHES["logic"], "configured")
        self.assertIn(f"#### {schematic}", text)
        self.assertIn(f"#### {logic}", text)
        self.assertLess(text.index(schematic), text.index(logic))
        self.assertNotIn("(netlist: layout)", text)

        self.assertEqual(self.run_main("datasheet_layout.csv"), 0)
        text = self.sheet_text()
        layout = text[text.index("(netlist: layout)"):text.index("(netlist: schematic)")]
        self.assertIn("| droop |", layout)
        self.assertNotIn("| sum |", layout)
        self.assertIn("| sum |", text[text.index("(netlist: schematic)"):])
        # the value at tt is not the row's, which is judged at fast alone
        self.assertIn("| 0.9179 |  | 0.9179 | fast |", layout)

    def test_missing_corner_fails(self):
        self.assertEqual(self.run_main("datasheet_missing_corner.csv"), 1)
        self.assertIn("row sum has no value at slow", self.errors)

    def test_empty_value_fails(self):
        self.assertEqual(self.run_main("datasheet_empty_value.csv"), 1)
        self.assertIn("row sum has no value at slow", self.errors)

    def test_mixed_netlists_fail(self):
        self.assertEqual(self.run_main("datasheet_mixed_netlists.csv"), 1)
        self.assertIn("row sum", self.errors)

    def test_garbled_file_fails(self):
        self.assertEqual(self.run_main("datasheet_garbled.csv"), 1)
        self.assertIn("line 3", self.errors)
        self.assertEqual(self.sheet_text(), f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")

    def test_garbled_value_fails(self):
        with open(self.values, "w") as handle:
            handle.write("row,where,value,unit,netlist\nsum,tt,1.2.3,%FS,schematic\n")
        self.assertEqual(self.run_main(), 1)

    def test_unknown_netlist_fails(self):
        with open(self.values, "w") as handle:
            handle.write("row,where,value,unit,netlist\nsum_typ,tt,1.2,%FS,extracted-ish\n")
        self.assertEqual(self.run_main(), 1)

    def test_binary_file_fails(self):
        with open(self.values, "wb") as handle:
            handle.write(b"row,where,value,unit,netlist\n\xff\xfe\x00sum\n")
        self.assertEqual(self.run_main(), 1)

    def test_missing_values_fail(self):
        self.assertEqual(self.run_main(), 1)

    def test_unknown_row_fails(self):
        with open(self.values, "w") as handle:
            handle.write("row,where,value,unit,netlist\nnot_a_row,tt,1,%FS,schematic\n")
        self.assertEqual(self.run_main(), 1)

    def test_missing_marker_fails(self):
        shutil.copy(CASE, self.values)
        with open(self.sheet, "w") as handle:
            handle.write(f"head\n{datasheet.BEGIN}\n")
        self.assertEqual(self.run_main(), 1)


if __name__ == "__main__":
    unittest.main()
