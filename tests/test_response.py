"""Section and filter figures from AC responses"""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import response

LOG_SWEEP = np.logspace(3, 9, 1201)


def biquad(frequency, fp, qp, gain=1.0):
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * fp
    return gain * pole ** 2 / (s ** 2 + s * pole / qp + pole ** 2)


def write_response(folder, vectors, name="response.txt", frequency=LOG_SWEEP):
    # the layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{key} {key}" for key in vectors) + "\n")
        for k, point in enumerate(frequency):
            values = " ".join(f"{value[k].real:.12e} {value[k].imag:.12e}" for value in vectors.values())
            handle.write(f" {point:.12e} {values}\n")
    return path


class Pole(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_biquads_come_back(self):
        print("response: fp and qp of known biquads from their own files")
        for fp, qp, gain in [(89.8e6, 1.05, 1.25), (237e6, 0.53, 1.0), (22e6, 1.6, -0.8)]:
            path = write_response(self.folder, {"gain": biquad(LOG_SWEEP, fp, qp, gain)})
            frequency, value = response.vector(response.read_response(path), "gain")
            found_fp, found_qp = response.pole(frequency, value)
            self.assertAlmostEqual(found_fp / fp, 1, delta=1e-3)
            self.assertAlmostEqual(found_qp / qp, 1, delta=2e-3)

    def test_zeros_and_lags_leave_the_pair(self):
        print("response: a lag, a right-half-plane zero or a second pair leaves the lowest pair's fp and qp")
        cases = [biquad(LOG_SWEEP, 100e6, 1.0) / (1 + 1j * LOG_SWEEP / 600e6),
                 biquad(LOG_SWEEP, 90e6, 1.0) * (1 - 1j * LOG_SWEEP / 400e6),
                 biquad(LOG_SWEEP, 90e6, 1.0) * biquad(LOG_SWEEP, 300e6, 0.7)]
        for value, (fp, qp) in zip(cases, [(100e6, 1.0), (90e6, 1.0), (90e6, 1.0)]):
            found_fp, found_qp = response.pole(LOG_SWEEP, value)
            self.assertAlmostEqual(found_fp / fp, 1, delta=1e-4)
            self.assertAlmostEqual(found_qp / qp, 1, delta=1e-4)

    def test_feedthrough_that_never_reaches_minus_90(self):
        print("response: with B1's feedthrough the phase stays above -90 degrees, and the pair still comes back")
        s = 2j * math.pi * LOG_SWEEP
        pole = 2 * math.pi * 90e6
        # 13% of the input passes at high frequency, as through B1's C1 and R1
        value = (pole ** 2 + 0.4 * s * pole + 0.13 * s ** 2) / (s ** 2 + s * pole / 0.86 + pole ** 2)
        with self.assertRaises(response.ResponseError):
            response.crossing(LOG_SWEEP, value)
        fp, qp = response.pole(LOG_SWEEP, value)
        self.assertAlmostEqual(fp / 90e6, 1, delta=1e-4)
        self.assertAlmostEqual(qp / 0.86, 1, delta=1e-4)

    def test_crossing_moves_with_a_lag(self):
        print("response: the -90 degree reading moves to where a lag and the pair add up to -90 degrees")
        def lagging(frequency):
            return biquad(frequency, 100e6, 1.0) / (1 + 1j * frequency / 600e6)

        dense = np.linspace(50e6, 100e6, 200001)
        expected = dense[np.argmin(np.abs(np.angle(lagging(dense)) + math.pi / 2))]
        at, gain = response.crossing(LOG_SWEEP, lagging(LOG_SWEEP))
        self.assertAlmostEqual(at / expected, 1, delta=1e-3)
        self.assertAlmostEqual(gain / abs(lagging(np.array([expected]))[0]), 1, delta=2e-3)

    def test_untrustworthy_responses_fail(self):
        print("response: an unstable pair, a first-order section and a noisy response fail")
        s = 2j * math.pi * LOG_SWEEP
        pole = 2 * math.pi * 90e6
        noise = 1 + 0.01 * np.random.default_rng(7).standard_normal(len(LOG_SWEEP))
        cases = {"unstable": pole ** 2 / (s ** 2 - s * pole + pole ** 2),
                 "first order": 1 / (1 + 1j * LOG_SWEEP / 50e6),
                 "noisy": biquad(LOG_SWEEP, 90e6, 1.0) * noise}
        for case, value in cases.items():
            with self.subTest(case=case):
                with self.assertRaises(response.ResponseError) as caught:
                    response.pole(LOG_SWEEP, value)
                if case == "unstable":
                    self.assertIn("right half plane", str(caught.exception))

    def test_lag_capacitance_and_resistance(self):
        print("response: phase lag of one pole, capacitance and resistance of an admittance")
        amp = 1.25 / (1 + 1j * LOG_SWEEP / 700e6)
        self.assertAlmostEqual(response.lag_deg(LOG_SWEEP, amp, 240e6), math.degrees(math.atan(240 / 700)), delta=0.01)
        admittance = 69e-6 + 2j * math.pi * LOG_SWEEP * 107e-15
        self.assertAlmostEqual(response.capacitance_at(LOG_SWEEP, admittance, 150e6) / 107e-15, 1, delta=1e-6)
        self.assertAlmostEqual(1 / response.real_at(LOG_SWEEP, admittance, 150e6), 1 / 69e-6, delta=1)
        with self.assertRaises(response.ResponseError):
            response.lag_deg(LOG_SWEEP, amp, 2e9)


class Filter(unittest.TestCase):
    def test_edge_of_one_pole(self):
        print("response: the -3 dB edge of one pole")
        first = 2 / (1 + 1j * LOG_SWEEP / 40e6)
        self.assertAlmostEqual(response.edge(LOG_SWEEP, first) / 40e6, 1, delta=1e-3)

    def test_delay_deviation_of_one_pole(self):
        print("response: group delay deviation of one pole up to 0.8 times its edge")
        sweep = np.logspace(5, 9, 801)
        first = 1 / (1 + 1j * sweep / 40e6)
        # delay RC / (1 + (w RC)^2), so the deviation at 0.8 times the edge is 1 - 1 / 1.64
        self.assertAlmostEqual(response.delay_deviation(sweep, first, 32e6), 1 - 1 / 1.64, delta=2e-3)

    def test_overshoot_of_known_biquads(self):
        print("response: step overshoot of biquads with qp of 1 and of 1/sqrt(2)")
        grid = np.arange(1, 4001) * 0.5e6
        # zeta = 1 / (2 qp): exp(-pi zeta / sqrt(1 - zeta^2))
        for qp, expected in [(1.0, math.exp(-math.pi * 0.5 / math.sqrt(0.75))), (1 / math.sqrt(2), math.exp(-math.pi))]:
            found = response.overshoot(grid, biquad(grid, 40e6, qp), 1.0, 0)
            self.assertAlmostEqual(found, expected, delta=1e-3)
        # a slower input edge only trims the peak
        self.assertLess(response.overshoot(grid, biquad(grid, 40e6, 1.0), 1.0, 2e-9),
                        response.overshoot(grid, biquad(grid, 40e6, 1.0), 1.0, 0))

    def test_overshoot_needs_a_uniform_grid(self):
        print("response: the step response refuses a logarithmic grid")
        with self.assertRaises(response.ResponseError):
            response.overshoot(LOG_SWEEP, biquad(LOG_SWEEP, 40e6, 1.0), 1.0, 0)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def broken(self, text):
        path = os.path.join(self.folder, "broken.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def good_text(self):
        with open(write_response(self.folder, {"gain": biquad(LOG_SWEEP, 90e6, 1.1)})) as handle:
            return handle.read()

    def test_missing_and_broken_files_fail(self):
        print("response: a missing, empty, garbled, cut or non-finite file fails")
        text = self.good_text()
        lines = text.splitlines(keepends=True)
        cases = {
            "missing": os.path.join(self.folder, "absent.txt"),
            "empty": self.broken(""),
            "no header": self.broken("".join(lines[1:])),
            "garbled": self.broken(text.replace(lines[40].split()[1], "1.0x", 1)),
            "cut line": self.broken("".join(lines[:30]) + " ".join(lines[30].split()[:2]) + "\n" + "".join(lines[31:])),
            "nan": self.broken(text.replace(lines[50].split()[2], "nan", 1)),
            "too short": self.broken("".join(lines[:5])),
            "falling frequency": self.broken(lines[0] + "".join(reversed(lines[1:]))),
        }
        for case, path in cases.items():
            with self.subTest(case=case):
                with self.assertRaises(response.ResponseError):
                    response.read_response(path)

    def test_absent_vector_fails(self):
        print("response: asking for a vector the file lacks fails")
        path = write_response(self.folder, {"gain": biquad(LOG_SWEEP, 90e6, 1.1)})
        with self.assertRaises(response.ResponseError):
            response.vector(response.read_response(path), "zx", path)

    def test_command_line(self):
        print("response: the command prints fp, qp and the -90 degree reading, and exits 2 on a broken file")
        path = write_response(self.folder, {"gain": biquad(LOG_SWEEP, 90e6, 1.1)})
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(response.main([path]), 0)
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["fp_mhz"]), 90, delta=0.1)
        self.assertAlmostEqual(float(figures["qp"]), 1.1, delta=0.003)
        self.assertAlmostEqual(float(figures["cross_mhz"]), 90, delta=0.1)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(response.main([self.broken("frequency gain gain\n1 2\n")]), 2)


class Sections(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder

    def tearDown(self):
        if self.saved is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = self.saved

    def run_sections(self):
        out, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(errors):
            code = response.main(["--sections"])
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
        return code, {name: float(value) for name, value in figures.items()}

    def test_every_section_by_its_tag(self):
        print("response: a bench run's sections come back by tag, unequal qp in both files")
        write_response(self.folder, {"gain": biquad(LOG_SWEEP, 100e6, 0.96, 1.3)}, "section.txt")
        write_response(self.folder, {"gain": biquad(LOG_SWEEP, 31e6, 1.04, 1.3)}, "sectioncode7_.txt")
        code, figures = self.run_sections()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pole_qp"], 0.96, delta=0.003)
        self.assertAlmostEqual(figures["pole_fp_mhz"], 100, delta=0.1)
        self.assertAlmostEqual(figures["code7_pole_qp"], 1.04, delta=0.003)
        self.assertAlmostEqual(figures["code7_pole_fp_mhz"], 31, delta=0.05)

    def test_no_section_fails(self):
        print("response: a run folder without a section response fails")
        self.assertEqual(self.run_sections()[0], 2)

    def test_broken_section_fails(self):
        print("response: a garbled section response fails")
        with open(os.path.join(self.folder, "section.txt"), "w") as handle:
            handle.write(" frequency gain gain\n 1e3 1.0 0.0\n 2e3 x 0.0\n")
        self.assertEqual(self.run_sections()[0], 2)

    def test_unset_folder_fails(self):
        print("response: --sections without SIGNOFF_DIR fails")
        os.environ.pop("SIGNOFF_DIR")
        self.assertEqual(self.run_sections()[0], 2)


if __name__ == "__main__":
    unittest.main()
