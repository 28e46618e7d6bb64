"""Tests of the results tables: worst figure, tables in both formats and the markers."""
import importlib.util
import pathlib
import tempfile
import unittest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


class Tables(unittest.TestCase):
    ROWS = [{"name": "swing", "figure": "launch.swing", "min": 0.3, "unit": "Vppd", "about": "launch swing"},
            {"name": "ripple", "figure": "lane.ripple", "max": 10, "unit": "mVpp", "about": "supply ripple"},
            {"name": "flow_setup", "figure": "flow.setup", "min": 0, "unit": "ns", "about": "setup slack"}]

    def test_worst_corner_and_ties(self):
        values = {"swing": [("tt", 0.40, "schematic"), ("ss_hot", 0.34, "schematic")],
                  "ripple": [("tt", 4.0, "schematic"), ("ff_hot", 4.0, "schematic")]}
        table = results_table.summary(self.ROWS, values, ["mite:spec:flow_setup"])
        self.assertEqual(table[0][2:5], ["0.34 Vppd", "at least 0.3", "ss_hot"])
        self.assertEqual(table[1][4], "every corner")
        self.assertEqual(table[2][2], "not built")

    def test_restructured_table(self):
        lines = results_table.restructured(["row", "worst"], [["swing", "0.34 Vppd"], ["flow", ""]])
        self.assertEqual(lines[:3], [".. list-table::", "   :header-rows: 1", ""])
        self.assertEqual(lines[3:5], ["   * - row", "     - worst"])
        self.assertEqual(lines[-1], "     -  ")

    def test_markers_replaced_and_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sheet.rst"
            path.write_text("head\n.. results:begin\nold\n.. results:end\ntail\n")
            results_table.replaced(path, ".. results:begin", ".. results:end", ["new"])
            self.assertEqual(path.read_text(), "head\n.. results:begin\nnew\n.. results:end\ntail\n")
            path.write_text("no markers\n")
            with self.assertRaises(SystemExit):
                results_table.replaced(path, ".. results:begin", ".. results:end", ["new"])


if __name__ == "__main__":
    unittest.main()
