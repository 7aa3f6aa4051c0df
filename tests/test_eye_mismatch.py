"""Eye under mismatch summary"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import eye_mismatch
from test_eye import PERIOD, level_rule, prbs_bits, stepped, write_wave


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = eye_mismatch.main(arguments)
    return code, output.getvalue(), errors.getvalue()


def offset_wave(offset):
    # Settled levels +-0.2 V, first bits 0.16 and -0.1: 65% about the centre.
    levels = level_rule(prbs_bits(), 0.2, 0.16, -0.2, -0.1) + offset
    return stepped(levels, PERIOD)


class Samples(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.output = os.path.join(self.folder, "doc", "eye_mismatch.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def add_sample(self, sample, untrimmed, trimmed, code=64):
        # The untrimmed record carries the offset, the trimmed one the residual.
        folder = os.path.join(self.folder, "runs", f"tt_sample_{sample}")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"untrimmed_mv = {1000 * untrimmed}\noffset_code = {code}\n"
                         f"residual_mv = {1000 * trimmed}\n")
        for record, offset in (("untrimmed", untrimmed), ("trimmed", trimmed)):
            time, value = offset_wave(offset - 0.03)
            write_wave(folder, time, value, f"eye_{record}.txt")
        return folder

    def run_summary(self):
        return run_main(["--runs", os.path.join(self.folder, "runs"), "--command", "make eye-mismatch",
                         "--output", self.output])

    def rows(self):
        with open(self.output) as handle:
            text = handle.read()
        return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
                for line in text.splitlines() if line.startswith("| ")}

    def test_known_openings(self):
        # Offsets of +50, -20 and +10 mV give 40%, 55% and 60% about 0 V; residuals of 0, 2 and -1 mV give 65%, 64% and 64.5%.
        self.add_sample(1, 0.05, 0.0, code=40)
        self.add_sample(2, -0.02, 0.002, code=80)
        self.add_sample(3, 0.01, -0.001, code=60)
        code, _, errors = self.run_summary()
        self.assertEqual(code, 0, errors)
        rows = self.rows()
        self.assertEqual(rows["Opening about 0 V, untrimmed"], ["3", "40.0%", "1", "55.0%"])
        self.assertEqual(rows["Opening about 0 V, trimmed"], ["3", "64.0%", "2", "64.5%"])
        self.assertEqual(rows["Opening about the centre, untrimmed"][1], "65.0%")
        self.assertEqual(rows["Largest untrimmed offset"][1], "50.0 mV")
        self.assertEqual(rows["Largest trimmed residual"][1], "2.00 mV")
        self.assertEqual(rows["2"][:4], ["-20.0", "80", "2.00", "55.0"])

    def test_smallest_in_both_orders(self):
        for first, second, worst in ((0.06, -0.01, "1"), (0.01, -0.06, "2")):
            with self.subTest(first=first):
                shutil.rmtree(os.path.join(self.folder, "runs"), ignore_errors=True)
                self.add_sample(1, first, 0.0)
                self.add_sample(2, second, 0.0)
                code, _, errors = self.run_summary()
                self.assertEqual(code, 0, errors)
                self.assertEqual(self.rows()["Opening about 0 V, untrimmed"][:3], ["2", "35.0%", worst])

    def test_missing_record_fails_and_is_listed(self):
        # The page is still written, without the sample, and says why.
        self.add_sample(1, 0.05, 0.0)
        self.add_sample(2, -0.02, 0.0)
        folder = self.add_sample(3, 0.01, 0.0)
        os.remove(os.path.join(folder, "eye_trimmed.txt"))
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("sample 3", errors)
        with open(self.output) as handle:
            text = handle.read()
        self.assertIn("- sample 3: trimmed record: cannot read", text)
        self.assertEqual(self.rows()["Opening about 0 V, untrimmed"], ["2", "40.0%", "1", "47.5%"])

    def test_garbled_record_fails(self):
        self.add_sample(1, 0.05, 0.0)
        folder = self.add_sample(2, 0.01, 0.0)
        with open(os.path.join(folder, "eye_untrimmed.txt"), "a") as handle:
            handle.write(" 9.9e-6 x\n")
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("not numeric", errors)

    def test_no_sample_with_both_records_fails(self):
        for sample in (1, 2):
            folder = self.add_sample(sample, 0.05, 0.0)
            os.remove(os.path.join(folder, "eye_untrimmed.txt"))
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("no sample", errors)
        self.assertFalse(os.path.exists(self.output))

    def test_missing_figure_is_a_failed_sample(self):
        self.add_sample(1, 0.05, 0.0)
        folder = self.add_sample(2, 0.01, 0.0)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("untrimmed_mv = 10\noffset_code = 64\n")
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("sample 2 gave no eye: no residual_mv", errors)
        self.assertEqual(self.rows()["Opening about 0 V, untrimmed"][:3], ["1", "40.0%", "1"])

    def test_garbled_log_is_a_failed_sample(self):
        self.add_sample(1, 0.05, 0.0)
        folder = self.add_sample(2, 0.01, 0.0)
        with open(os.path.join(folder, "run.log"), "a") as handle:
            handle.write("residual_mv = x\n")
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", errors)

    def test_no_runs_fail(self):
        os.makedirs(os.path.join(self.folder, "runs"))
        code, _, errors = self.run_summary()
        self.assertNotEqual(code, 0)
        self.assertIn("no sample runs", errors)
        self.assertFalse(os.path.exists(self.output))

    def test_one_sample_is_enough(self):
        self.add_sample(1, 0.05, 0.0)
        code, _, errors = self.run_summary()
        self.assertEqual(code, 0, errors)
        self.assertEqual(self.rows()["Opening about 0 V, untrimmed"], ["1", "40.0%", "1", "40.0%"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
