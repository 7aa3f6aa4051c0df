"""Operating-point table"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGS = os.path.join(ROOT, "tests", "cases", "op")
LIMITS = os.path.join(ROOT, "signoff", "brivel.limits.toml")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import op_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def run_main(logs, output):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        code = op_table.main(["--logs", logs, "--limits", LIMITS, "--output", output])
    return code, errors.getvalue()


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3 + len(CORNERS) and cells[0] not in ("Figure", "---"):
            rows[cells[0]] = cells[3:]
    return rows


class KnownTable(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.output = os.path.join(self.folder, "doc", "op_table.md")
        code, errors = run_main(LOGS, self.output)
        self.assertEqual(code, 0, errors)
        with open(self.output) as handle:
            self.text = handle.read()
        self.rows = table_rows(self.text)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_first_line_names_the_generator(self):
        first = self.text.splitlines()[0]
        self.assertIn("make op", first)
        self.assertIn("scripts/op_table.py", first)

    def test_corner_columns_in_limits_order(self):
        self.assertIn("| Figure | Unit | Limit | " + " | ".join(CORNERS) + " |", self.text)
        self.assertEqual(len(self.rows), 7)

    def test_smallest_vds_margin_marked(self):
        self.assertEqual(self.rows["b1_vds_margin_v_vc09"],
                         ["120.0", "**60.0**", "80.0", "110.0", "70.0"])

    def test_z_offset_marked_by_magnitude(self):
        # -18 mV at ss_cold is nearer zero than 19 mV at ff_hot
        self.assertEqual(self.rows["b1_z_offset_v_vcdd"],
                         ["5.0", "-18.0", "10.0", "**19.0**", "-2.0"])

    def test_z_offset_limit_only_where_the_triode_devices_conduct(self):
        # At vc = 0.9 V the largest magnitude is marked, with no limit.
        lines = {line.split("|")[1].strip(): line for line in self.text.splitlines() if line.startswith("| b1_z")}
        self.assertIn("| within 20 mV |", lines["b1_z_offset_v_vcdd"])
        self.assertIn("| none, largest marked |", lines["b1_z_offset_v_vc09"])
        self.assertEqual(self.rows["b1_z_offset_v_vc09"],
                         ["54.0", "66.0", "**-72.0**", "41.0", "49.0"])

    def test_negative_x_offset_marked(self):
        self.assertEqual(self.rows["b1_x_offset_v_vcdd"],
                         ["1.0", "**-4.0**", "2.0", "3.0", "-1.0"])

    def test_levels_marked_against_both_limits(self):
        self.assertEqual(self.rows["va_v_vc09"], ["0.282", "0.300", "0.270", "**0.235**", "0.260"])
        self.assertEqual(self.rows["out_cm_v_vc09"],
                         ["0.620", "**0.580**", "0.600", "0.700", "0.860"])

    def test_body_step_marked_at_its_largest(self):
        # 0.37 V at ss_hot is nearest the 0.38 V limit, 0.30 V at ff_cold farthest
        self.assertEqual(self.rows["vtb_over_va_v_vc09"],
                         ["0.340", "0.310", "**0.370**", "0.350", "0.300"])


class BadLogs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.logs = os.path.join(self.folder, "logs")
        shutil.copytree(LOGS, self.logs)
        self.output = os.path.join(self.folder, "op_table.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, corner, old, new):
        path = os.path.join(self.logs, f"{corner}.log")
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def assert_fails(self, words):
        code, errors = run_main(self.logs, self.output)
        self.assertNotEqual(code, 0)
        self.assertIn(words, errors)
        self.assertFalse(os.path.exists(self.output))

    def test_missing_corner_log(self):
        os.remove(os.path.join(self.logs, "ff_cold.log"))
        self.assert_fails("ff_cold.log")

    def test_non_numeric_value(self):
        self.edit("ss_hot", "va_v_vc09 = 0.27", "va_v_vc09 = 0.27V")
        self.assert_fails("not a number")

    def test_empty_value(self):
        self.edit("tt", "out_cm_v_vc09 = 0.62", "out_cm_v_vc09 = ")
        self.assert_fails("not a number")

    def test_figure_missing_at_one_corner(self):
        self.edit("ff_hot", "b1_x_offset_v_vcdd = 0.003\n", "")
        self.assert_fails("corner ff_hot differs")

    def test_unknown_figure(self):
        for corner in CORNERS:
            self.edit(corner, "va_v_vc09", "vb_v_vc09")
        self.assert_fails("no limit is known")

    def test_z_offset_at_an_unknown_setting(self):
        for corner in CORNERS:
            self.edit(corner, "b1_z_offset_v_vc09", "b1_z_offset_v_vc12")
        self.assert_fails("no limit is known")

    def test_log_without_figures(self):
        with open(os.path.join(self.logs, "ss_cold.log"), "w") as handle:
            handle.write("Note: Simulation executed from .control section\n")
        self.assert_fails("holds no figures")

    def test_figure_printed_twice(self):
        self.edit("tt", "va_v_vc09 = 0.282", "va_v_vc09 = 0.282\nva_v_vc09 = 0.283")
        self.assert_fails("printed twice")


if __name__ == "__main__":
    unittest.main(verbosity=2)
