"""Eye opening measurement"""

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import eye

PERIOD = 10e-9
SKIP = 300e-9
PATTERNS = 4
EDGE = 1e-12


def prbs_bits(patterns=PATTERNS, delay_bits=0):
    return np.roll(np.tile(eye.prbs7(), patterns), delay_bits)


def stepped(levels, segment):
    # Hold each level over its segment, with a 1 ps ramp into the next.
    starts = np.arange(len(levels)) * segment
    time = np.column_stack([starts, starts + segment - EDGE]).ravel()
    value = np.repeat(levels, 2)
    return time, value


def level_rule(bits, one, first_one, zero, first_zero):
    previous = np.roll(bits, 1)
    return np.where(bits == 1, np.where(previous == 1, one, first_one),
                    np.where(previous == 0, zero, first_zero))


def bessel(bits, edge=40e6, points=200):
    # Filter square bits by an ideal seventh-order Bessel through the FFT.
    square = np.repeat(bits.astype(float), points)
    step = PERIOD / points
    frequency = np.fft.rfftfreq(square.size, step)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * edge
    response = 1 / (1 + s / (1.687 * omega))
    for fp, qp in [(2.053, 1.13), (1.719, 0.53), (1.825, 0.66)]:
        pole = fp * omega
        response *= pole ** 2 / (s ** 2 + s * pole / qp + pole ** 2)
    output = np.fft.irfft(np.fft.rfft(square) * response, square.size)
    return np.arange(square.size) * step, output


def write_wave(folder, time, value, name="eye.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" time            eye_diff       \n")
        for moment, level in zip(time, value):
            handle.write(f" {moment:.12e} {level:.12e} \n")
    return path


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = eye.main(arguments)
    return code, output.getvalue(), errors.getvalue()


class KnownAnswers(unittest.TestCase):

    def test_prbs7_is_maximal(self):
        bits = eye.prbs7()
        self.assertEqual(len(bits), 127)
        self.assertEqual(int(bits.sum()), 64)
        self.assertEqual(len({tuple(np.roll(bits, k)[:7]) for k in range(127)}), 127)

    def test_square_prbs_is_fully_open(self):
        time, value = stepped(prbs_bits().astype(float), PERIOD)
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        self.assertAlmostEqual(opening, 100.0, places=6)

    def test_known_levels(self):
        # Ones after a zero reach 0.8 and zeros after a one 0.3, so the
        # opening is 0.5 of the settled swing of 1.0.
        levels = level_rule(prbs_bits(), 1.0, 0.8, 0.0, 0.3)
        time, value = stepped(levels, PERIOD)
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        self.assertAlmostEqual(opening, 50.0, places=6)

    def test_known_levels_with_offset_and_gain(self):
        levels = 0.4 * level_rule(prbs_bits(), 1.0, 0.8, 0.0, 0.3) - 0.2
        time, value = stepped(levels, PERIOD)
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        self.assertAlmostEqual(opening, 50.0, places=6)

    def test_known_levels_after_a_delay(self):
        levels = level_rule(prbs_bits(delay_bits=0), 1.0, 0.8, 0.0, 0.3)
        time, value = stepped(levels, PERIOD)
        opening, _ = eye.measure(time + 3.37 * PERIOD, value, PERIOD, SKIP + 4 * PERIOD)
        self.assertAlmostEqual(opening, 50.0, places=6)

    def test_inverted_output_is_not_open(self):
        levels = level_rule(prbs_bits(), 1.0, 0.8, 0.0, 0.3)
        time, value = stepped(levels, PERIOD)
        opening, _ = eye.measure(time, -value, PERIOD, SKIP)
        self.assertLess(opening, 0.0)

    def test_ideal_bessel(self):
        time, value = bessel(prbs_bits())
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        print(f"\n  ideal Bessel, 40 MHz edge: {opening:.2f}%", end=" ", flush=True)
        self.assertAlmostEqual(opening, 72.9, delta=1.0)

    def test_ideal_bessel_on_uneven_steps(self):
        time, value = bessel(prbs_bits())
        keep = np.random.default_rng(7).random(time.size) < 0.3
        keep[0] = keep[-1] = True
        opening, _ = eye.measure(time[keep], value[keep], PERIOD, SKIP)
        self.assertAlmostEqual(opening, 72.9, delta=1.0)

    def test_slower_bessel_is_more_closed(self):
        time, value = bessel(prbs_bits(), edge=30e6)
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        self.assertLess(opening, 65.0)

    def test_single_deep_one_early_or_late(self):
        bits = prbs_bits()
        levels = level_rule(bits, 1.0, 0.9, 0.0, 0.1)
        ones = np.flatnonzero(bits == 1)
        early = ones[ones > 40][0]
        late = ones[-5]
        for deep in (early, late):
            with self.subTest(bit=int(deep)):
                marked = levels.copy()
                marked[deep] = 0.6
                time, value = stepped(marked, PERIOD)
                opening, _ = eye.measure(time, value, PERIOD, SKIP)
                self.assertAlmostEqual(opening, 50.0, places=6)

    def test_best_phase_in_both_orders(self):
        # Each bit has a poor half (opening 50%) and a good half (80%).
        bits = prbs_bits()
        poor = level_rule(bits, 1.0, 0.8, 0.0, 0.3)
        good = level_rule(bits, 1.0, 0.9, 0.0, 0.1)
        for first, second, lower in ((poor, good, 0.5), (good, poor, 0.0)):
            with self.subTest(good_half_from=lower):
                levels = np.column_stack([first, second]).ravel()
                time, value = stepped(levels, PERIOD / 2)
                opening, phase = eye.measure(time, value, PERIOD, SKIP)
                self.assertAlmostEqual(opening, 80.0, places=6)
                self.assertTrue(lower <= phase < lower + 0.5, phase)


class Threshold(unittest.TestCase):

    def offset_eye(self, offset):
        # Settled levels +-0.2 V, first bits 0.16 and -0.1: centre 0.03 V, swing 0.4 V.
        levels = level_rule(prbs_bits(), 0.2, 0.16, -0.2, -0.1) + offset
        return stepped(levels, PERIOD)

    def test_threshold_at_the_centre_is_the_opening(self):
        time, value = self.offset_eye(0.0)
        opening, _ = eye.measure(time, value, PERIOD, SKIP)
        centred, _ = eye.measure(time, value, PERIOD, SKIP, threshold=0.03)
        self.assertAlmostEqual(opening, 65.0, places=6)
        self.assertAlmostEqual(centred, 65.0, places=6)

    def test_known_offset_in_both_signs(self):
        # The eye spans -0.1 to 0.16 V plus the offset; a slicer at 0 V keeps twice
        # the smaller margin of the 0.4 V swing.
        for offset, expected in ((0.05, 25.0), (-0.05, 55.0), (0.0, 50.0)):
            with self.subTest(offset=offset):
                time, value = self.offset_eye(offset)
                sliced, _ = eye.measure(time, value, PERIOD, SKIP, threshold=0.0)
                self.assertAlmostEqual(sliced, expected, places=6)

    def test_threshold_in_both_signs(self):
        time, value = self.offset_eye(0.0)
        for threshold, expected in ((0.08, 40.0), (-0.08, 10.0), (0.2, -20.0)):
            with self.subTest(threshold=threshold):
                sliced, _ = eye.measure(time, value, PERIOD, SKIP, threshold=threshold)
                self.assertAlmostEqual(sliced, expected, places=6)

    def test_command_line_threshold(self):
        time, value = self.offset_eye(-0.05)
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, time, value)
            code, output, errors = run_main(["--period", "10e-9", "--skip", "300e-9",
                                             "--file", path, "--threshold", "0"])
        self.assertEqual(code, 0, errors)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["eye_pct"]), 65.0, places=2)
        self.assertAlmostEqual(float(figures["eye_at_threshold_pct"]), 55.0, places=2)

    def test_threshold_on_a_missing_or_garbled_waveform(self):
        for name, words in (("no_such_eye.txt", "cannot read"), ("eye_garbled.txt", "not numeric")):
            with self.subTest(case=name):
                code, output, errors = run_main(["--period", "10e-9", "--skip", "300e-9",
                                                 "--file", os.path.join(CASES, name),
                                                 "--threshold", "0"])
                self.assertNotEqual(code, 0)
                self.assertNotIn("eye_at_threshold_pct", output)
                self.assertIn(words, errors)

    def test_threshold_not_a_number(self):
        time, value = self.offset_eye(0.0)
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, time, value)
            code, output, errors = run_main(["--period", "10e-9", "--skip", "300e-9",
                                             "--file", path, "--threshold", "nan"])
        self.assertNotEqual(code, 0)
        self.assertNotIn("eye_pct", output)
        self.assertIn("threshold", errors)


class CommandLine(unittest.TestCase):

    def test_signoff_interface(self):
        levels = level_rule(prbs_bits(), 0.2, 0.16, -0.2, -0.1)
        time, value = stepped(levels, PERIOD)
        with tempfile.TemporaryDirectory() as folder:
            write_wave(folder, time, value)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run(
                [sys.executable, "scripts/eye.py", "--period", "10e-9", "--skip", "300e-9"],
                cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["eye_pct"]), 65.0, places=2)
        self.assertIn("eye_phase_ui", figures)

    def test_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run(
            [sys.executable, "scripts/eye.py", "--period", "10e-9", "--skip", "300e-9"],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


class BadInput(unittest.TestCase):

    def assert_fails(self, path, words):
        code, output, errors = run_main(["--period", "10e-9", "--skip", "300e-9", "--file", path])
        self.assertNotEqual(code, 0)
        self.assertNotIn("eye_pct", output)
        self.assertIn(words, errors)

    def test_missing_file(self):
        self.assert_fails(os.path.join(CASES, "no_such_eye.txt"), "cannot read")

    def test_empty_file(self):
        self.assert_fails(os.path.join(CASES, "eye_empty.txt"), "empty")

    def test_garbled_value(self):
        self.assert_fails(os.path.join(CASES, "eye_garbled.txt"), "not numeric")

    def test_truncated_record(self):
        self.assert_fails(os.path.join(CASES, "eye_truncated.txt"), "too short")

    def test_cut_last_line(self):
        self.assert_fails(os.path.join(CASES, "eye_cut_line.txt"), "fields")

    def test_missing_header(self):
        self.assert_fails(os.path.join(CASES, "eye_no_header.txt"), "header")

    def test_not_a_number(self):
        self.assert_fails(os.path.join(CASES, "eye_nan.txt"), "non-finite")

    def test_flat_waveform(self):
        with tempfile.TemporaryDirectory() as folder:
            time = np.linspace(0, 2e-6, 2001)
            path = write_wave(folder, time, np.full(time.size, 0.1))
            self.assert_fails(path, "flat")

    def test_time_running_back(self):
        time, value = stepped(prbs_bits().astype(float), PERIOD)
        time[500], time[501] = time[501], time[500]
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(write_wave(folder, time, value), "time does not rise")

    def test_skip_past_the_end(self):
        time, value = stepped(prbs_bits().astype(float), PERIOD)
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, time, value)
            code, _, errors = run_main(["--period", "10e-9", "--skip", "6e-6", "--file", path])
        self.assertNotEqual(code, 0)
        self.assertIn("too short", errors)


if __name__ == "__main__":
    unittest.main(verbosity=2)
