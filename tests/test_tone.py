"""Tone amplitude and settling fragment of the ramp bench"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FRAGMENT = os.path.join(ROOT, "benches", "tone.inc")

# The differential output holds 20 mV of offset, a 30 mV third harmonic and a 5 MHz
# tone of 360 mV up to 1.25 us, 300 mV up to 3.7 us and 350 mV after. At 1.25 us the
# tone is at its peak, so the last sample off the settled waveform is 250 ns after a
# change at 1 us.
SOURCES = """\
Bp outp 0 V = 0.61 + 0.5 * ((time < 1.25e-6) ? 0.36 : ((time < 3.7e-6) ? 0.3 : 0.35)) * sin(2 * pi * 5e6 * time) + 0.015 * sin(6 * pi * 5e6 * time)
Bn outn 0 V = 0.59 - 0.5 * ((time < 1.25e-6) ? 0.36 : ((time < 3.7e-6) ? 0.3 : 0.35)) * sin(2 * pi * 5e6 * time) - 0.015 * sin(6 * pi * 5e6 * time)
"""


def deck(spans):
    """A deck that runs the fragment once for each (tag, change, end, ac) span."""
    with open(FRAGMENT) as handle:
        fragment = handle.read()
    lines = ["Tone fragment test", SOURCES, ".control", "setplot const", "let tone_freq = 5e6",
             "let tone_err_max = 0", "let tone_done = 0", "tran 1n 4u 0 1n", "linearize"]
    for tag, change, end, ac in spans:
        lines += [f"let tone_change = {change}", f"let tone_end = {end}", f"let tone_ac = {ac}",
                  f"set tone_tag = {tag}", fragment]
    lines += ["let worst_pct = tone_err_max", 'echo "worst_pct = $&worst_pct"',
              "let done_count = tone_done", 'echo "done_count = $&done_count"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(spans):
    folder = tempfile.mkdtemp()
    try:
        path = os.path.join(folder, "tone.sp")
        with open(path, "w") as handle:
            handle.write(deck(spans))
        # an empty start-up file keeps any user's settings out
        open(os.path.join(folder, ".spiceinit"), "w").close()
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, HOME=folder)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                              text=True, timeout=120, env=environment)
    finally:
        shutil.rmtree(folder)
    text = done.stdout + done.stderr
    if re.search(r"(?m)^\s*(Error|error:)", text):
        raise AssertionError(f"ngspice failed:\n{text[-2000:]}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        figures[name] = float(value)
    return figures, text


class KnownTone(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("tone: running the fragment on a known tone in ngspice")
        cls.figures, cls.text = run([("first", 1e-6, 2e-6, 0.31), ("second", 2e-6, 3e-6, 0.29)])

    def test_differential_amplitude(self):
        self.assertAlmostEqual(self.figures["first_amp_mv"], 300, delta=0.3)
        self.assertAlmostEqual(self.figures["second_amp_mv"], 300, delta=0.3)
        self.assertAlmostEqual(self.figures["first_ac_mv"], 310, delta=1e-6)

    def test_error_sign(self):
        self.assertAlmostEqual(self.figures["first_err_pct"], 100 * (0.30 / 0.31 - 1), delta=0.1)
        self.assertAlmostEqual(self.figures["second_err_pct"], 100 * (0.30 / 0.29 - 1), delta=0.1)

    def test_settling_from_the_change(self):
        self.assertAlmostEqual(self.figures["first_settle_ns"], 250, delta=2)
        self.assertEqual(self.figures["second_settle_ns"], 0)

    def test_worst_error_magnitude(self):
        self.assertAlmostEqual(self.figures["worst_pct"], 100 * (0.30 / 0.29 - 1), delta=0.1)
        self.assertEqual(self.figures["done_count"], 2)


class WorstInOtherOrder(unittest.TestCase):

    def test_larger_error_first(self):
        print("tone: the same spans, larger error first")
        figures, _ = run([("second", 2e-6, 3e-6, 0.29), ("first", 1e-6, 2e-6, 0.31)])
        self.assertAlmostEqual(figures["worst_pct"], 100 * (0.30 / 0.29 - 1), delta=0.1)


class BadSpans(unittest.TestCase):

    def assert_no_error(self, spans, words):
        figures, text = run(spans)
        tag = spans[0][0]
        self.assertNotIn(f"{tag}_err_pct", figures)
        self.assertEqual(figures["done_count"], 0)
        self.assertIn(words, text)

    def test_change_inside_the_last_periods(self):
        print("tone: a span whose tone moves in its last two periods")
        self.assert_no_error([("late", 3e-6, 4e-6, 0.3)], "has not settled")

    def test_span_beyond_the_run(self):
        print("tone: a span that ends after the run")
        self.assert_no_error([("outside", 3.5e-6, 5e-6, 0.3)], "lies outside the run")

    def test_missing_ac_amplitude(self):
        print("tone: a span with no AC amplitude")
        self.assert_no_error([("blind", 1e-6, 2e-6, 0)], "has no AC amplitude")


if __name__ == "__main__":
    unittest.main(verbosity=2)
