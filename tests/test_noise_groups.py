"""Shares of the output noise by device group and by block"""

import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GOOD = tempfile.mkdtemp(prefix="noise_good_")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import noise_groups

BSIM4_PARTS = ["1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs"]

# The hand-picked case that good_case writes. Every part is a whole number of units,
# and the parts' squares add up to 100, so each share in percent is the sum of the squares.
# From 50 to 25 MHz the mirror and the diode trade their thermal and flicker parts, and
# the second mirror's flicker moves to a second diode, so the larger group changes.
EXPECTED = {
    "50": {
        "input_sink": (20, 0), "pmos_diode": (16, 9), "pmos_cascode": (0, 4),
        "nmos_cascode": (4, 0), "nmos_mirror": (9, 20), "triode": (4, 0), "z_path": (1, 0),
        "vi_input": (1, 0), "buffer": (9, 0), "bias": (0, 1), "other": (2, 0),
    },
    "25": {
        "input_sink": (20, 0), "pmos_diode": (9, 20), "pmos_cascode": (0, 4),
        "nmos_cascode": (4, 0), "nmos_mirror": (16, 9), "triode": (4, 0), "z_path": (1, 0),
        "vi_input": (1, 0), "buffer": (9, 0), "bias": (0, 1), "other": (2, 0),
    },
}
BLOCKS = {"vi": 26, "s1": 21, "b1": 29, "b2": 8, "b3": 5, "buffer": 9, "bias": 1, "other": 1}


def mosfet(path, model, unit, **parts):
    # the vectors ngspice gives a BSIM4 device of the kit
    name = f"m.{path}.msky130_fd_pr__{model}"
    vectors = {f"onoise_total.{name}": unit * math.hypot(*parts.values(), 0)}
    for part in BSIM4_PARTS:
        vectors[f"onoise_total.{name}.{part}"] = unit * parts.get(part, 0)
    return vectors


def resistor(name, unit, thermal=0, flicker=0):
    # the vectors of a resistor, name r.<path>.rbody for the kit's poly resistors
    return {f"onoise_total_{name}": unit * math.hypot(thermal, flicker),
            f"onoise_total_{name}_thermal": unit * thermal,
            f"onoise_total_{name}_1overf": unit * flicker}


def raw_text(vectors, plotname="Integrated Noise"):
    names = list(vectors)
    lines = ["Title: * noise test", "Date: Wed Dec 23 06:00:29  2026",
             "Command: ngspice-45", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines += [(" 0" if index == 0 else "") + f"\t{vectors[name]:.15e}"
              for index, name in enumerate(names)]
    return "\n".join(lines) + "\n\n"


def write_run(folder, settings, log_scale=1.0):
    # settings: tag to vectors; run.log gives each total as the deck prints it
    log = []
    for tag, vectors in settings.items():
        with open(os.path.join(folder, f"noise{tag}.raw"), "w") as handle:
            handle.write(raw_text(vectors))
        log.append(f"n{tag}_noise_uv = {1e6 * vectors['onoise_total'] * log_scale:.6g}")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(log) + "\n")


# devices of the hand-picked case: (path, model, thermal, flicker) in units, for each setting
GOOD_MOSFETS = {
    "50": [("xdut.xb1.xamp.xmnip", "nfet_01v8", 3, 4), ("xdut.xb1.xamp.xmnon", "nfet_01v8", 0, 2)],
    "25": [("xdut.xb1.xamp.xmnip", "nfet_01v8", 4, 3), ("xdut.xb1.xamp.xmpdn", "pfet_01v8_lvt", 0, 2)],
}
COMMON_MOSFETS = [
    ("xdut.xb2.xamp.xmc1p", "pfet_01v8_lvt", 0, 2), ("xdut.xb2.xnet.xr2n", "nfet_01v8_lvt", 2, 0),
    ("xdut.xb3.xamp.xmnew", "nfet_01v8", 1, 0), ("xdut.xb3.xamp.xmnkp", "nfet_01v8_lvt", 2, 0),
    ("xdut.xbias.xmp1", "pfet_01v8_lvt", 0, 1), ("xdut.xbuf.xmfp", "nfet_01v8_lvt", 3, 0),
]
VI_DIODE = {"50": (4, 3), "25": (3, 4)}
GOOD_RESISTORS = [("r.xdut.xs1.xamp.xrskp.rbody", 4), ("r.xdut.xs1.xamp.xrskp.rhead", 2),
                  ("r.xdut.xs1.xrzp.rbody", 1), ("r.xdut.xvi.xrn.rbody", 1), ("rsp", 1)]
GOOD_UNIT = {"50": 1e-4, "25": 2e-4}


def good_case(tag):
    # the vectors of the hand-picked case at one setting, with input noise that must be ignored
    unit = GOOD_UNIT[tag]
    vectors = {"inoise_total": 7 * unit, "onoise_total": 10 * unit,
               "inoise_total.m.xdut.xb1.xamp.xmnip.msky130_fd_pr__nfet_01v8": 3 * unit}
    devices = GOOD_MOSFETS[tag] + COMMON_MOSFETS + [("xdut.xvi.xamp.xmpdp", "pfet_01v8_lvt", *VI_DIODE[tag])]
    for path, model, thermal, flicker in devices:
        vectors.update(mosfet(path, model, unit, id=thermal, **{"1overf": flicker}))
    for name, thermal in GOOD_RESISTORS:
        vectors.update(resistor(name, unit, thermal))
    return vectors


def setUpModule():
    print("noise_groups: writing the hand-picked case")
    write_run(GOOD, {"25": good_case("25"), "50": good_case("50")})


def tearDownModule():
    shutil.rmtree(GOOD)


def two_groups(mirror, diode, reverse=False):
    # an NMOS mirror and a PMOS diode with the given (thermal, flicker) parts in units
    unit = 1e-4
    devices = [
        mosfet("xdut.xb1.xamp.xmnop", "nfet_01v8", unit, id=mirror[0], **{"1overf": mirror[1]}),
        mosfet("xdut.xb2.xamp.xmpdn", "pfet_01v8_lvt", unit, id=diode[0], **{"1overf": diode[1]}),
    ]
    if reverse:
        devices.reverse()
    vectors = {}
    for device in devices:
        vectors.update(device)
    vectors["onoise_total"] = unit * math.hypot(*mirror, *diode)
    return vectors


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = noise_groups.main(arguments)
    return code, output.getvalue(), errors.getvalue()


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


class KnownShares(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        code, output, errors = run_main(["--dir", GOOD])
        assert code == 0, errors
        cls.output = output
        cls.figures = figures(output)

    def test_groups_by_kind(self):
        for tag, groups in EXPECTED.items():
            for group, (thermal, flicker) in groups.items():
                with self.subTest(setting=tag, group=group):
                    found = self.figures
                    self.assertAlmostEqual(found[f"n{tag}_{group}_thermal_pct"], thermal, places=3)
                    self.assertAlmostEqual(found[f"n{tag}_{group}_flicker_pct"], flicker, places=3)
        print(f"\n  n50 mirror {self.figures['n50_nmos_mirror_thermal_pct']:.1f}% thermal and "
              f"{self.figures['n50_nmos_mirror_flicker_pct']:.1f}% flicker", end=" ", flush=True)

    def test_larger_group_in_both_orders(self):
        # 29% against 25%, the mirror larger at 50 MHz and the diode at 25 MHz
        def whole(tag, group):
            return (self.figures[f"n{tag}_{group}_thermal_pct"]
                    + self.figures[f"n{tag}_{group}_flicker_pct"])
        self.assertAlmostEqual(whole("50", "nmos_mirror") - whole("50", "pmos_diode"), 4, places=3)
        self.assertAlmostEqual(whole("25", "pmos_diode") - whole("25", "nmos_mirror"), 4, places=3)

    def test_blocks(self):
        for tag in EXPECTED:
            for block, share in BLOCKS.items():
                with self.subTest(setting=tag, block=block):
                    found = self.figures[f"n{tag}_block_{block}_pct"]
                    self.assertAlmostEqual(found, share, places=3)

    def test_totals(self):
        for tag in EXPECTED:
            self.assertAlmostEqual(self.figures[f"n{tag}_thermal_pct"], 66, places=3)
            self.assertAlmostEqual(self.figures[f"n{tag}_flicker_pct"], 34, places=3)
            self.assertAlmostEqual(self.figures[f"n{tag}_sum_pct"], 100, places=3)
            self.assertAlmostEqual(self.figures[f"n{tag}_amplifier_pct"], 82, places=3)
            self.assertNotIn(f"n{tag}_shot_pct", self.figures)

    def test_absent_groups_are_named_not_zero(self):
        for tag in EXPECTED:
            for group in ("cg_input", "pmos_output", "mirror_degeneration", "range_switch"):
                self.assertNotIn(f"n{tag}_{group}_thermal_pct", self.figures)
                self.assertIn(f"no {group} device at the {tag} MHz setting", self.output)

    def test_other_instances_are_printed(self):
        for tag in EXPECTED:
            self.assertIn(f"other at the {tag} MHz setting: xdut.xb3.xamp.xmnew, 1.000%",
                          self.output)
            self.assertIn(f"other at the {tag} MHz setting: rsp, 1.000%", self.output)


class Grouping(unittest.TestCase):

    def shares(self, mirror, diode, reverse):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, {"50": two_groups(mirror, diode, reverse)})
            code, output, errors = run_main(["--dir", folder, "--settings", "50"])
        self.assertEqual(code, 0, errors)
        return figures(output)

    def test_unequal_groups_in_both_orders(self):
        # Every part has its own size (powers 36 and 4 against 9 and 1), so a swap of
        # kinds, of groups or of blocks moves a figure.
        for mirror, diode in (((6, 2), (3, 1)), ((3, 1), (6, 2))):
            for reverse in (False, True):
                with self.subTest(mirror=mirror, diode=diode, reverse=reverse):
                    found = self.shares(mirror, diode, reverse)
                    whole = sum(value ** 2 for value in mirror + diode)
                    expected = {
                        "n50_nmos_mirror_thermal_pct": mirror[0] ** 2,
                        "n50_nmos_mirror_flicker_pct": mirror[1] ** 2,
                        "n50_pmos_diode_thermal_pct": diode[0] ** 2,
                        "n50_pmos_diode_flicker_pct": diode[1] ** 2,
                        "n50_block_b1_pct": mirror[0] ** 2 + mirror[1] ** 2,
                        "n50_block_b2_pct": diode[0] ** 2 + diode[1] ** 2,
                    }
                    for name, power in expected.items():
                        self.assertAlmostEqual(found[name], 100 * power / whole, places=3)
        print("\n  mirror 80% and diode 20%, then the reverse", end=" ", flush=True)

    def test_trim_apart_from_buffer_in_both_orders(self):
        # a trim unit and its replica resistor against a buffer load, powers 9 and 4 against 1
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                parts = [mosfet("xdut.xtrim.xu6.xa.xb.xa.xa.xa.xa.xmm", "pfet_01v8_lvt", 1e-4, id=3),
                         resistor("r.xdut.xtrim.xrrep1.rbody", 1e-4, thermal=2),
                         resistor("r.xdut.xbuf.xrlp.rbody", 1e-4, thermal=1)]
                if reverse:
                    parts.reverse()
                vectors = {}
                for part in parts:
                    vectors.update(part)
                vectors["onoise_total"] = 1e-4 * math.sqrt(14)
                with tempfile.TemporaryDirectory() as folder:
                    write_run(folder, {"50": vectors})
                    code, output, errors = run_main(["--dir", folder, "--settings", "50"])
                self.assertEqual(code, 0, errors)
                found = figures(output)
                self.assertAlmostEqual(found["n50_trim_thermal_pct"], 100 * 13 / 14, places=3)
                self.assertAlmostEqual(found["n50_block_trim_pct"], 100 * 13 / 14, places=3)
                self.assertAlmostEqual(found["n50_buffer_thermal_pct"], 100 / 14, places=3)
                self.assertAlmostEqual(found["n50_block_buffer_pct"], 100 / 14, places=3)
                self.assertNotIn("n50_other_thermal_pct", found)

    def test_poly_resistor_body_and_heads(self):
        # the body and the heads of one resistor make one instance; powers 16, 4, 1 and 4
        vectors = {}
        vectors.update(resistor("r.xdut.xvi.xrp.rbody", 1e-4, thermal=4, flicker=2))
        vectors.update(resistor("r.xdut.xvi.xrp.rhead", 1e-4, thermal=1))
        vectors.update(resistor("rsn", 1e-4, thermal=2))
        vectors["onoise_total"] = 5e-4
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, {"50": vectors})
            code, output, errors = run_main(["--dir", folder, "--settings", "50"])
        self.assertEqual(code, 0, errors)
        found = figures(output)
        self.assertAlmostEqual(found["n50_vi_input_thermal_pct"], 68, places=3)
        self.assertAlmostEqual(found["n50_vi_input_flicker_pct"], 16, places=3)
        self.assertAlmostEqual(found["n50_block_vi_pct"], 84, places=3)
        self.assertAlmostEqual(found["n50_other_thermal_pct"], 16, places=3)
        self.assertIn("other at the 50 MHz setting: rsn, 16.000%", output)
        self.assertNotIn("xdut.xvi.xrp", output)

    def test_gate_current_noise_is_its_own_kind(self):
        vectors = {}
        vectors.update(mosfet("xdut.xb1.xamp.xmnip", "nfet_01v8", 1e-4, id=3, igs=4))
        vectors["onoise_total"] = 5e-4
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, {"50": vectors})
            code, output, errors = run_main(["--dir", folder, "--settings", "50"])
        self.assertEqual(code, 0, errors)
        found = figures(output)
        self.assertAlmostEqual(found["n50_nmos_mirror_thermal_pct"], 36, places=3)
        self.assertAlmostEqual(found["n50_nmos_mirror_shot_pct"], 64, places=3)
        self.assertAlmostEqual(found["n50_shot_pct"], 64, places=3)
        self.assertAlmostEqual(found["n50_sum_pct"], 100, places=3)


class Names(unittest.TestCase):

    def test_instances_of_ngspice_names(self):
        self.assertEqual(noise_groups.instance("m.xdut.xb1.xamp.xmnip.msky130_fd_pr__nfet_01v8"),
                         "xdut.xb1.xamp.xmnip")
        self.assertEqual(noise_groups.instance("r.xdut.xvi.xrp.rbody"), "xdut.xvi.xrp")
        self.assertEqual(noise_groups.instance("r.xdut.xvi.xrp.rhead"), "xdut.xvi.xrp")
        self.assertEqual(noise_groups.instance("rsn"), "rsn")

    def test_groups_and_blocks(self):
        table = {
            "xdut.xvi.xamp.xmcgn": ("vi", "cg_input"),
            "xdut.xs1.xamp.xmskp": ("s1", "input_sink"),
            "xdut.xs1.xamp.xrskn": ("s1", "input_sink"),
            "xdut.xb1.xamp.xmpdp": ("b1", "pmos_diode"),
            "xdut.xb1.xamp.xmo2n": ("b1", "pmos_output"),
            "xdut.xb2.xamp.xmc1p": ("b2", "pmos_cascode"),
            "xdut.xb2.xamp.xmnkn": ("b2", "nmos_cascode"),
            "xdut.xb3.xamp.xmnop": ("b3", "nmos_mirror"),
            "xdut.xb3.xamp.xmnin": ("b3", "nmos_mirror"),
            "xdut.xb3.xamp.xrnon": ("b3", "mirror_degeneration"),
            "xdut.xs1.xr1p": ("s1", "triode"),
            "xdut.xb1.xnet.xr2n": ("b1", "triode"),
            "xdut.xs1.xrzn": ("s1", "z_path"),
            "xdut.xb3.xnet.xrzp": ("b3", "z_path"),
            "xdut.xvi.xrp": ("vi", "vi_input"),
            "xdut.xb1.xnet.xms1p": ("b1", "range_switch"),
            "xdut.xs1.xmsp": ("s1", "range_switch"),
            "xdut.xbuf.xmskp": ("buffer", "buffer"),
            "xdut.xbuf.xrlp": ("buffer", "buffer"),
            "xdut.xtrim.xu6.xa.xb.xa.xa.xa.xa.xmm": ("trim", "trim"),
            "xdut.xtrim.xrrep1": ("trim", "trim"),
            "xdut.xbias.xmls": ("bias", "bias"),
            "xdut.xbias.xrvu": ("bias", "bias"),
            "xdut.xb1.xamp.xmnew": ("b1", "other"),
            "xdut.xvi.xr1p": ("vi", "other"),
            "xdut.xb2.xr1p": ("b2", "other"),
            "xdut.xnew.xm1": ("other", "other"),
            "rsp": ("other", "other"),
        }
        for name, (block, group) in table.items():
            with self.subTest(name=name):
                self.assertEqual(noise_groups.classify(name), (block, group))


class CommandLine(unittest.TestCase):

    def test_signoff_interface(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in os.listdir(GOOD):
                shutil.copy(os.path.join(GOOD, name), folder)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, "scripts/noise_groups.py"], cwd=ROOT,
                                    env=environment, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertAlmostEqual(found["n50_nmos_mirror_flicker_pct"], 20, places=3)
        self.assertAlmostEqual(found["n25_nmos_mirror_flicker_pct"], 9, places=3)

    def test_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, "scripts/noise_groups.py"], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in os.listdir(GOOD):
            shutil.copy(os.path.join(GOOD, name), self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assert_fails(self, words, arguments=()):
        code, output, errors = run_main(["--dir", self.folder, *arguments])
        self.assertNotEqual(code, 0)
        self.assertNotIn(" = ", output)
        self.assertIn(words, errors)

    def replace(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def test_missing_file(self):
        os.remove(os.path.join(self.folder, "noise25.raw"))
        self.assert_fails("cannot read")

    def test_empty_file(self):
        self.replace("noise50.raw", "")
        self.assert_fails("empty")

    def test_truncated_file(self):
        # keep the header and the first 97 of the 144 values
        with open(os.path.join(GOOD, "noise50.raw")) as handle:
            lines = handle.read().splitlines(keepends=True)
        values = lines.index("Values:\n") + 1
        self.replace("noise50.raw", "".join(lines[:values + 97]))
        self.assert_fails("holds 97 of its 144 values")

    def test_garbled_value(self):
        # a letter O in place of a zero in one value
        with open(os.path.join(GOOD, "noise50.raw")) as handle:
            text = handle.read()
        head, values = text.split("Values:\n")
        values = values.replace("4.000000000000000e-04", "4.0000000000O0000e-04", 1)
        self.assertIn("O", values)
        self.replace("noise50.raw", head + "Values:\n" + values)
        self.assert_fails("not numeric")

    def test_garbled_variable_list(self):
        with open(os.path.join(GOOD, "noise50.raw")) as handle:
            text = handle.read()
        self.replace("noise50.raw", text.replace("\t7\tv(", "\t8\tv(", 1))
        self.assert_fails("is not variable 7")

    def test_extra_values(self):
        with open(os.path.join(GOOD, "noise50.raw")) as handle:
            text = handle.read()
        self.replace("noise50.raw", text.rstrip("\n") + "\n\t1.0e-04\n")
        self.assert_fails("more lines")

    def test_spectral_plot(self):
        with open(os.path.join(GOOD, "noise50.raw")) as handle:
            text = handle.read()
        self.replace("noise50.raw",
                     text.replace("Integrated Noise", "Noise Spectral Density Curves"))
        self.assert_fails("not an integrated noise plot")

    def test_not_a_number(self):
        vectors = two_groups((6, 2), (3, 1))
        vectors[next(iter(vectors))] = float("nan")
        write_run(self.folder, {"50": vectors})
        self.assert_fails("not a noise voltage", ["--settings", "50"])

    def test_unknown_part(self):
        vectors = two_groups((6, 2), (3, 1))
        vectors["onoise_total.m.xdut.xb1.xamp.xmnop.msky130_fd_pr__nfet_01v8.newpart"] = 0.0
        write_run(self.folder, {"50": vectors})
        self.assert_fails("noise part 'newpart' that is not known", ["--settings", "50"])

    def test_device_of_unknown_kind(self):
        vectors = two_groups((6, 2), (3, 1))
        vectors["onoise_total_d.xdut.xb1.xd1"] = 0.0
        vectors["onoise_total_d.xdut.xb1.xd1_id"] = 0.0
        write_run(self.folder, {"50": vectors})
        self.assert_fails("cannot read the noise of d.xdut.xb1.xd1", ["--settings", "50"])

    def test_device_without_parts(self):
        vectors = two_groups((6, 2), (3, 1))
        vectors["onoise_total_r.xdut.xvi.xrp.rbody"] = 0.0
        write_run(self.folder, {"50": vectors})
        self.assert_fails("has no thermal or flicker part", ["--settings", "50"])

    def test_lost_part(self):
        # the flicker part of one device is dropped, so its parts fall short of its total
        vectors = two_groups((6, 2), (3, 1))
        del vectors["onoise_total.m.xdut.xb1.xamp.xmnop.msky130_fd_pr__nfet_01v8.1overf"]
        write_run(self.folder, {"50": vectors})
        self.assert_fails("do not add up to its total", ["--settings", "50"])

    def test_total_off_by_a_factor_of_two(self):
        vectors = two_groups((6, 2), (3, 1))
        vectors["onoise_total"] *= math.sqrt(2)
        write_run(self.folder, {"50": vectors})
        self.assert_fails("add up to 50.0000% of onoise_total", ["--settings", "50"])

    def test_lost_device(self):
        vectors = {name: value for name, value in two_groups((6, 2), (3, 1)).items()
                   if "xmpdn" not in name}
        write_run(self.folder, {"50": vectors})
        self.assert_fails("add up to 80.0000% of onoise_total", ["--settings", "50"])

    def test_log_disagrees(self):
        write_run(self.folder, {"50": two_groups((6, 2), (3, 1))}, log_scale=1.01)
        self.assert_fails("gives n50_noise_uv", ["--settings", "50"])

    def test_log_without_the_setting(self):
        self.replace("run.log", "n50_noise_uv = 1000\n")
        self.assert_fails("holds 0 lines n25_noise_uv")

    def test_missing_log(self):
        os.remove(os.path.join(self.folder, "run.log"))
        self.assert_fails("cannot read")

    def test_bad_settings(self):
        self.assert_fails("settings", ["--settings", "25,25"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
