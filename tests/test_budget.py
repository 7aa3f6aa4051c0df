"""Error budget of B1 and the filter"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import budget
from b1_copies import TERMS

CORNERS = ("tt", "ss_hot", "ff_cold")
SETTING_CODE = {"tt": 2, "ss_hot": 0, "ff_cold": 4}

# Effects in percent. Every term is 1% at every point but these, so that the changes
# from the tt 40 MHz setting are known: phase qp at ss_hot (1.32 / 1.20 - 1 = 10%)
# and rin fp at ff_cold (0.80 / 1.01 - 1 = -20.8%) are the largest there.
SPECIAL = {("tt", "set40", "phase", "qp"): 20.0, ("ss_hot", "c0_vdd", "phase", "qp"): 32.0,
           ("ff_cold", "c0_vdd", "rin", "fp"): -20.0}


def b1_log(corner):
    lines = ["b1_terms: running filter_real", f"set40_code = {SETTING_CODE[corner]}", "set40_vc_v = 1.5"]
    for point, code in (("c0_vdd", 0), ("set40", SETTING_CODE[corner])):
        lines += [f"{point}_{name} = {value}" for name, value in (
            ("vc_v", 1.8), ("fp_mhz", 100.0), ("qp", 1.1 if point == "set40" else 1.0), ("edge_mhz", 40.0),
            ("fp_edge", 2.5 if point == "set40" else 2.4), ("phase_deg", 10.0), ("rin_ohm", 115.0),
            ("cout_ff", 107.0), ("cout_c2_pct", 10.0), ("rout_kohm", 14.0), ("sigma_c1_pct", 0.01), ("sigma_c2_pct", 0.02),
            ("match_fp_pct", 0.005), ("match_qp_pct", 0.007))]
        for term in TERMS:
            if term.startswith("ron") and code == 0:
                continue
            for quantity in ("fp", "qp"):
                lines.append(f"{point}_{term}_{quantity}_pct = {SPECIAL.get((corner, point, term, quantity), 1.0)}")
    for setting, names in (("top", ("edge", "overshoot")), ("set40", ("edge", "gd_dev"))):
        lines += [f"filter_{setting}_edge_mhz = 40", f"filter_{setting}_{names[1]}_pct = 2.5"]
        for term in TERMS:
            if setting == "top" and term.startswith("ron"):
                continue
            lines += [f"filter_{setting}_{term}_edge_pct = 0.5",
                      f"filter_{setting}_{term}_{names[1]}_pts = 0.1"]
    return "\n".join(lines) + "\n"


def write_runs(folder, skip=None, replace=None):
    for corner in CORNERS:
        logs = {("b1_terms", "command.log"): b1_log(corner),
                ("gd40", "run.log"): "trim_code = 2\ntrim_vc_v = 1.57\ngd_dev_pct = 1.3\n",
                ("step", "run.log"): "step_gain = 2.3\novershoot_pct = 2.4\n"}
        for (bench, name), text in logs.items():
            if (bench, corner) == skip:
                continue
            if replace and (bench, corner) == replace[0]:
                text = text.replace(*replace[1])
            os.makedirs(os.path.join(folder, bench, corner), exist_ok=True)
            with open(os.path.join(folder, bench, corner, name), "w") as handle:
                handle.write(text)


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = budget.main(["--runs", folder])
    return status, out.getvalue(), err.getvalue()


class Budget(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_changes_and_largest_term(self):
        print("budget: changes from the tt 40 MHz setting and the largest term at the top")
        write_runs(self.folder)
        status, out, err = run(self.folder)
        self.assertEqual(status, 0, err)
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["ss_hot_top_phase_qp_change_pct"]), 10.0, places=3)
        self.assertAlmostEqual(float(figures["ff_cold_top_rin_fp_change_pct"]), 100 * (0.8 / 1.01 - 1), places=2)
        self.assertAlmostEqual(float(figures["tt_top_cout_fp_change_pct"]), 0.0, places=6)
        # the switches closed at the tt setting are open at code 0: their 1% is gone
        self.assertAlmostEqual(float(figures["tt_top_ron_c1_qp_change_pct"]), 100 * (1 / 1.01 - 1), places=3)
        self.assertAlmostEqual(float(figures["ff_cold_top_b1_fp_error_pct"]), -4.0, places=3)
        self.assertIn("ss_hot: the largest term at the top of the range is phase, qp +10.00%", out)
        self.assertIn("ff_cold: the largest term at the top of the range is rin, fp -20.79%", out)

    def test_missing_log_fails(self):
        print("budget: a missing step log fails")
        write_runs(self.folder, skip=("step", "ff_cold"))
        status, _, err = run(self.folder)
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_missing_or_garbled_figure_fails(self):
        print("budget: a garbled or absent figure fails")
        for replace in ((("b1_terms", "ss_hot"), ("c0_vdd_qp = 1.0", "c0_vdd_qp = 1.0x")),
                        (("gd40", "tt"), ("gd_dev_pct", "gd_low_ns")),
                        (("b1_terms", "tt"), ("set40_rin_qp_pct = 1.0", "set40_rin_qp_pct = nan"))):
            with self.subTest(replace=replace):
                shutil.rmtree(self.folder)
                write_runs(self.folder, replace=replace)
                status, _, err = run(self.folder)
                self.assertEqual(status, 1)
                self.assertIn("budget: error:", err)

    def test_reference_corner_is_needed(self):
        print("budget: a run without tt has no reference and fails")
        write_runs(self.folder)
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(budget.main(["--runs", self.folder, "--corners", "ss_hot,ff_cold"]), 2)


if __name__ == "__main__":
    unittest.main()
