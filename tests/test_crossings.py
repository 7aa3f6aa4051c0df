"""Crossings page"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings

CROSSINGS = ["ss_hv", "ss_rclow_lv", "ss_rclow_hv"]
BLOCKS = ["vi", "s1", "b1", "b2", "b3", "buf", "bias"]
END = "Note: Simulation executed from .control section"
TRIM_FAILED = "trim: no vc from 0.9 V to vdd gives an edge of 2.5e+07 Hz"


def op_figures(**changes):
    figures = {}
    for end in ("vc09", "vcdd"):
        figures.update({f"{block}_vds_margin_v_{end}": 0.1 for block in BLOCKS})
        figures.update({f"va_v_{end}": 0.28, f"vtb_over_va_v_{end}": 0.33, f"out_cm_v_{end}": 0.7})
    figures.update(changes)
    return figures


def code_figures(setting, cold, error, steps):
    names = ["code_cold", "vc_cold_v", "edge_hot_mhz", "shift_pct"]
    values = [cold, 1.6, 0.75 * setting, -25.0]
    figures = {f"c{setting}_{name}": value for name, value in zip(names, values)}
    figures |= {f"h{setting}_hot_err_pct": error, f"h{setting}_hot_steps": steps,
                f"h{setting}_hot_vc_v": 1.59 if error <= 0.5 else None}
    return figures


# Each crossing's figures. None leaves a figure out, as a failed trim search does.
RUNS = {
    "op": {
        "ss_hv": op_figures(b1_vds_margin_v_vc09=0.040, s1_vds_margin_v_vc09=0.060,
                            buf_vds_margin_v_vcdd=0.070),
        "ss_rclow_lv": op_figures(s1_vds_margin_v_vc09=0.045, b1_vds_margin_v_vc09=0.055,
                                  va_v_vc09=0.22, out_cm_v_vcdd=0.55),
        "ss_rclow_hv": op_figures(out_cm_v_vc09=0.91, vtb_over_va_v_vcdd=0.39),
    },
    "tune": {
        "ss_hv": {"edge_low_mhz": 20, "edge_high_mhz": 55, "overlap_min_pct": 18, "gain_spread_db": 1},
        "ss_rclow_lv": {"edge_low_mhz": 25.1, "edge_high_mhz": 70, "overlap_min_pct": 18,
                        "gain_spread_db": 1},
        "ss_rclow_hv": {"edge_low_mhz": 10, "edge_high_mhz": 49.9, "overlap_min_pct": 18,
                        "gain_spread_db": 1},
    },
    "thd25": {
        "ss_hv": {"trim_code": 5, "trim_vc_v": 1.6, "thd_db": -45},
        "ss_rclow_lv": {"trim_code": None, "trim_vc_v": None, "thd_db": None},
        "ss_rclow_hv": {"trim_code": 6, "trim_vc_v": 1.7, "thd_db": -39.5},
    },
    "thd50": {corner: {"trim_code": 1, "trim_vc_v": 1.5, "thd_db": -50} for corner in CROSSINGS},
    "gd40": {
        "ss_hv": {"trim_code": 2, "trim_vc_v": 1.5, "gd_dev_pct": 10.5},
        "ss_rclow_lv": {"trim_code": 2, "trim_vc_v": 1.5, "gd_dev_pct": 3},
        "ss_rclow_hv": {"trim_code": 2, "trim_vc_v": 1.5, "gd_dev_pct": 3},
    },
    "bq1": {
        "ss_hv": {"vc_v": 1.5, "fp_mhz": 89.8, "pole_qp": 1.2},
        "ss_rclow_lv": {"vc_v": 1.5, "fp_mhz": 89.8, "pole_qp": 0.96},
        "ss_rclow_hv": {"vc_v": 1.5, "fp_mhz": 89.8, "pole_qp": 1.05},
    },
    "power": {corner: {"idd_ma": 14, "power_mw": 25} for corner in CROSSINGS},
    "codetemp": {
        "ss_cold": code_figures(25, 5, 12.4, 2) | code_figures(50, 1, 0.08, 0),
        "ff_cold": code_figures(25, 7, 0.52, 0) | code_figures(50, 3, 0.45, 0),
    },
}


# Runs at the input common-mode ends: (step, bench, corner, parameters, THD in dB or None)
ENDS_CORNERS = ["ss_cold", "ff_cold", "tt", "ss_hv", "ss_rclow_lv"]
TT_RUNS = [{"vdd": vdd, "temp": temp, "vicm": vicm}
           for vdd in (1.71, 1.89) for temp in (-20, 27) for vicm in (0.35, 0.45, 0.55)]


def end_thd(step, bench, corner, values):
    if (step, bench, corner, values.get("vicm")) == ("thd_ends", "thd25", "ff_cold", 0.55):
        return -39.2
    if (step, bench, corner, values.get("vicm")) == ("thd_ends", "thd50", "ss_hv", 0.35):
        return None
    if step == "thd_tt" and bench == "thd50" and values == {"vdd": 1.71, "temp": -20, "vicm": 0.55}:
        return -39.9
    return -45.0


def end_runs():
    runs = [("thd_ends", corner, {"vicm": vicm}) for corner in ENDS_CORNERS for vicm in (0.35, 0.55)]
    runs += [("thd_tt", "tt", values) for values in TT_RUNS]
    return runs


def write_end_runs(folder):
    summaries = {}
    for step, corner, values in end_runs():
        for bench in ("thd25", "thd50"):
            pairs = sorted((name, float(value)) for name, value in values.items())
            name = corner + "".join(f"_{key}_{value}" for key, value in pairs)
            path = os.path.join(folder, step, "spec", bench, name)
            os.makedirs(path)
            thd = end_thd(step, bench, corner, values)
            lines = ["trim_code = 1", "trim_vc_v = 1.3"]
            lines += [f"thd_db = {thd}"] if thd is not None else [TRIM_FAILED]
            with open(os.path.join(path, "run.log"), "w") as handle:
                handle.write("\n".join(lines + [END]) + "\n")
            words = " ".join(f"{key}={value}" for key, value in pairs)
            summaries.setdefault(step, []).append(f"{bench} {corner} {words}: trim_code=1")
    for step, lines in summaries.items():
        with open(os.path.join(folder, f"{step}.txt"), "w") as handle:
            handle.write("\n".join(lines + ["Not a sign-off."]) + "\n")


def write_runs(folder):
    for bench, corners in RUNS.items():
        summary = []
        for corner, figures in corners.items():
            path = os.path.join(folder, bench, "spec", bench, corner)
            os.makedirs(path)
            lines = ["Circuit: * run", "trim_code = 3"] * (bench == "tune")
            lines += [f"{name} = {value:.6g}" for name, value in figures.items()
                      if value is not None and not name.startswith("pole_")]
            if None in figures.values():
                lines.append(TRIM_FAILED)
            lines.append(END)
            with open(os.path.join(path, "run.log"), "w") as handle:
                handle.write("\n".join(lines) + "\n")

            # the pole pair comes from the bench's post script
            post = [f"{name} = {value:.6g}" for name, value in figures.items() if name.startswith("pole_")]
            if post:
                with open(os.path.join(path, "post.log"), "w") as handle:
                    handle.write("\n".join(post) + "\n")
            summary.append(f"{bench} {corner}: edge_ref=4.9, trim_code=2")
        with open(os.path.join(folder, f"{bench}.txt"), "w") as handle:
            handle.write("\n".join(summary + ["Not a sign-off."]) + "\n")
    write_end_runs(folder)


def run_main(folder):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        code = crossings.main(["--root", folder, "--config", "crossings.toml", "--runs", "runs",
                               "--output", "doc/crossings.md", "--no-run"])
    return code, printed.getvalue(), errors.getvalue()


def tables(text):
    """Each section's table rows, keyed by heading and then by first cell."""
    found, heading = {}, None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        elif line.startswith("| ") and heading:
            cells = [part.strip() for part in line.strip().strip("|").split("|")]
            found.setdefault(heading, {}).setdefault(cells[0], []).append(cells[1:])
    return found


class Fixture(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in ("crossings.toml", "limits.toml"):
            shutil.copy(os.path.join(CASES, name), self.folder)
        self.runs = os.path.join(self.folder, "runs")
        write_runs(self.runs)
        self.output = os.path.join(self.folder, "doc", "crossings.md")

    def tearDown(self):
        shutil.rmtree(self.folder)


class KnownPage(Fixture):

    def setUp(self):
        super().setUp()
        print("crossings: writing the page from hand-made runs")
        code, self.printed, errors = run_main(self.folder)
        self.assertEqual(code, 0, errors)
        with open(self.output) as handle:
            self.text = handle.read()
        self.tables = tables(self.text)

    def test_first_line_names_the_generator(self):
        self.assertIn("make crossings", self.text.splitlines()[0])

    def test_crossing_table_from_the_configuration(self):
        rows = self.tables["Crossings"]
        self.assertEqual(rows["ss_rclow_hv"][0], ["ss", "1.89", "85", "low", "0.35"])
        self.assertEqual(rows["ss_hv"][0], ["ss", "1.89", "85", "high", "0.45"])

    def test_least_margin_and_its_block(self):
        rows = self.tables["Operating point (op)"]
        self.assertEqual(rows["ss_hv"][0][:4], ["**40.0**", "b1", "70.0", "buf"])
        self.assertEqual(rows["ss_rclow_lv"][0][:4], ["**45.0**", "s1", "100.0", "vi"])

    def test_levels_against_both_limits(self):
        rows = self.tables["Operating point (op)"]
        self.assertEqual(rows["ss_rclow_lv"][0][4:],
                         ["**0.220**", "0.330", "0.700", "0.280", "0.330", "0.550"])
        self.assertEqual(rows["ss_rclow_hv"][0][4:],
                         ["0.280", "0.330", "**0.910**", "0.280", "**0.390**", "0.700"])

    def test_row_limits_both_ways(self):
        tune = self.tables["Tuning range (tune)"]
        self.assertEqual(tune["Limit"][0][:2], ["at most 25", "at least 50"])
        self.assertEqual(tune["ss_rclow_lv"][0][:2], ["**25.1**", "70.0"])
        self.assertEqual(tune["ss_rclow_hv"][0][:2], ["10.0", "**49.9**"])
        bq1 = self.tables["B1 alone (bq1)"]
        self.assertEqual(bq1["Limit"][0][2], "0.97 to 1.13")
        self.assertEqual(bq1["ss_hv"][0][2], "**1.200**")
        self.assertEqual(bq1["ss_rclow_lv"][0][2], "**0.960**")
        self.assertEqual(bq1["ss_rclow_hv"][0][2], "1.050")

    def test_stretch_row_ignored(self):
        self.assertEqual(self.tables["Tuning range (tune)"]["ss_hv"][0][1], "55.0")

    def test_unreached_setting_is_a_miss(self):
        rows = self.tables["Distortion at the 25 MHz setting (thd25)"]
        self.assertEqual(rows["ss_rclow_lv"][0], ["none", "none", "**none**"])
        self.assertEqual(rows["ss_rclow_hv"][0][2], "**-39.5**")
        misses = self.tables["Misses"]["thd25"]
        self.assertIn(["thd_db (thd_25)", "ss_rclow_lv",
                       "none (trim: no vc from 0.9 V to vdd gives an edge of 2.5e+07 Hz)",
                       "at most -40"], misses)

    def test_worst_end_of_each_figure(self):
        rows = self.tables["Worst ends of the passive crossings"]
        self.assertEqual(rows["Least Vds - Vdsat, vc = 0.9 V"][0], ["1.71 V, -20 C (45.0 mV (s1))"])
        self.assertEqual(rows["tune edge_low_mhz"][0], ["1.71 V, -20 C (25.1)"])
        self.assertEqual(rows["tune edge_high_mhz"][0], ["1.89 V, 85 C (49.9)"])
        self.assertEqual(rows["thd25 thd_db"][0], ["1.71 V, -20 C (none)"])
        self.assertEqual(rows["Output common mode, vc = 0.9 V"][0], ["1.89 V, 85 C (0.910 V)"])

    def test_code_held(self):
        rows = self.tables["Range code picked cold and run hot"]
        self.assertEqual(rows["ss_cold"][0][0], "25")
        self.assertEqual(rows["ss_cold"][0][-4:], ["none", "**12.40**", "**2**", "**no**"])
        self.assertEqual(rows["ss_cold"][1][-4:], ["1.590", "0.08", "0", "yes"])
        self.assertEqual([row[-1] for row in rows["ff_cold"]], ["**no**", "yes"])
        misses = self.tables["Misses"]["codetemp"]
        self.assertIn(["cold code held at 85 C, 25 MHz setting", "ss_cold picked, run at 85 C",
                       "12.40% off, 2 code steps", "within 0.5%, no code step"], misses)
        self.assertIn(["cold code held at 85 C, 25 MHz setting", "ff_cold picked, run at 85 C",
                       "0.52% off, 0 code steps", "within 0.5%, no code step"], misses)

    def test_every_miss_listed(self):
        misses = self.tables["Misses"]
        counts = {bench: len(rows) for bench, rows in misses.items() if bench not in ("Bench", "---")}
        self.assertEqual(counts, {"op": 5, "tune": 2, "thd25": 3, "thd50": 2, "gd40": 1, "bq1": 2,
                                  "codetemp": 2})
        self.assertIn("with 17 misses", self.printed)

    def test_common_mode_ends(self):
        rows = self.tables["Distortion at the input common-mode ends"]
        self.assertEqual(rows["Limit"][0], ["", "", "", "", "", "", "", "at most -40", "", "",
                                            "at most -40"])
        self.assertEqual([row[:5] for row in rows["ff_cold"]],
                         [["ff", "1.89", "-20", "low", "0.35"], ["ff", "1.89", "-20", "low", "0.55"]])
        self.assertEqual(rows["ff_cold"][1][5:], ["1", "1.300", "**-39.2**", "1", "1.300", "-45.0"])
        self.assertEqual(rows["ss_hv"][0][5:], ["1", "1.300", "-45.0", "1", "1.300", "**none**"])
        # the typical corner at the supply and temperature ends: tt at 1.8 V and 27 C
        # with two common modes, then the twelve end runs
        tt = rows["tt"]
        self.assertEqual(len(tt), 14)
        self.assertEqual(tt[2][:5], ["tt", "1.71", "-20", "typical", "0.35"])
        self.assertEqual(tt[4][:5] + tt[4][-1:], ["tt", "1.71", "-20", "typical", "0.55", "**-39.9**"])
        misses = self.tables["Misses"]
        self.assertIn(["thd_db (thd_25)", "ff_cold, 1.89 V, -20 C, vicm 0.55 V", "-39.2", "at most -40"],
                      misses["thd25"])
        self.assertIn(["thd_db (thd_50)", "tt, 1.71 V, -20 C, vicm 0.55 V", "-39.9", "at most -40"],
                      misses["thd50"])
        self.assertIn(["thd_db (thd_50)", "ss_hv, 1.89 V, 85 C, vicm 0.35 V",
                       "none (trim: no vc from 0.9 V to vdd gives an edge of 2.5e+07 Hz)", "at most -40"],
                      misses["thd50"])

    def test_end_commands(self):
        self.assertIn("`signoff sim crossings.toml thd25 thd50 --corner ss_cold,ff_cold,tt,ss_hv,ss_rclow_lv "
                      "--at vicm=0.35,0.55 -j 2 --out runs/thd_ends`", self.text)
        self.assertIn("`signoff sim crossings.toml thd25 thd50 --corner tt --at vdd=1.71,1.89 "
                      "--at temp=-20,27 --at vicm=0.35,0.45,0.55 -j 2 --out runs/thd_tt`", self.text)

    def test_commands_name_every_crossing(self):
        self.assertIn("`signoff sim crossings.toml op --corner ss_hv,ss_rclow_lv,ss_rclow_hv "
                      "-j 2 --schematic --out runs/op`", self.text)
        self.assertIn("`signoff sim crossings.toml tune --corner ss_hv,ss_rclow_lv,ss_rclow_hv "
                      "-j 2 --out runs/tune`", self.text)
        self.assertIn("`signoff sim crossings.toml codetemp --corner ss_cold,ff_cold -j 2 "
                      "--out runs/codetemp`", self.text)


class BadRuns(Fixture):

    def log(self, bench, corner):
        return os.path.join(self.runs, bench, "spec", bench, corner, "run.log")

    def edit(self, path, old, new):
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def assert_fails(self, words):
        code, _, errors = run_main(self.folder)
        self.assertNotEqual(code, 0)
        self.assertIn(words, errors)
        self.assertFalse(os.path.exists(self.output))

    def test_missing_log(self):
        print("crossings: a run without its log")
        os.remove(self.log("gd40", "ss_rclow_hv"))
        self.assert_fails("cannot read")

    def test_garbled_number(self):
        self.edit(self.log("bq1", "ss_hv").replace("run.log", "post.log"), "pole_qp = 1.2", "pole_qp = 1.2.0")
        self.assert_fails("not a number")

    def test_log_cut_short(self):
        self.edit(self.log("tune", "ss_hv"), END, "")
        self.assert_fails("ends before the bench did")

    def test_figure_absent_without_reason(self):
        self.edit(self.log("power", "ss_hv"), "power_mw = 25\n", "")
        self.assert_fails("holds no power_mw")

    def test_figure_printed_twice(self):
        self.edit(self.log("thd50", "ss_hv"), "thd_db = -50", "thd_db = -50\nthd_db = -51")
        self.assert_fails("printed twice")

    def test_ngspice_error_in_log(self):
        self.edit(self.log("op", "ss_hv"), END, "Error: no such vector va\n" + END)
        self.assert_fails("no such vector")

    def test_failed_run_in_summary(self):
        path = os.path.join(self.runs, "codetemp.txt")
        self.edit(path, "codetemp ff_cold: edge_ref=4.9, trim_code=2",
                  "codetemp ff_cold: ngspice: Timestep too small; see run.log")
        self.assert_fails("codetemp at ff_cold failed")

    def test_missing_end_run(self):
        print("crossings: an end run without its folder")
        shutil.rmtree(os.path.join(self.runs, "thd_tt", "spec", "thd50", "tt_temp_27.0_vdd_1.89_vicm_0.45"))
        self.assert_fails("holds no run folder of thd50 at tt temp=27 vdd=1.89 vicm=0.45")

    def test_end_run_not_reported(self):
        path = os.path.join(self.runs, "thd_ends.txt")
        self.edit(path, "thd25 ss_rclow_lv vicm=0.55: trim_code=1\n", "")
        self.assert_fails("reports no run of thd25 at ss_rclow_lv vicm=0.55")

    def test_failed_end_run(self):
        path = os.path.join(self.runs, "thd_ends.txt")
        self.edit(path, "thd50 tt vicm=0.35: trim_code=1", "thd50 tt vicm=0.35: ngspice: Timestep too small")
        self.assert_fails("thd50 at tt vicm=0.35 failed")

    def test_garbled_end_figure(self):
        self.edit(os.path.join(self.runs, "thd_ends", "spec", "thd25", "ss_cold_vicm_0.35", "run.log"),
                  "thd_db = -45.0", "thd_db = -45.0.1")
        self.assert_fails("not a number")

    def test_missing_summary(self):
        os.remove(os.path.join(self.runs, "tune.txt"))
        self.assert_fails("tune.txt")


if __name__ == "__main__":
    unittest.main(verbosity=2)
