"""Fits and figures of the real-number model"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench
import model_fit
from model_fit import FitError

SWEEP = np.geomspace(1e5, 2e9, 225)


def write_real(folder, name, scale, values, vector="out"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(f" time {vector}\n")
        for x, y in zip(scale, values):
            handle.write(f" {x:.12e} {y:.12e}\n")
    return path


class Section(unittest.TestCase):
    def test_known_biquads_come_back(self):
        print("model: gain, fp, qp and zero of known biquads from their own responses")
        for gain, fp, qp, zero in [(1.15, 96e6, 0.85, 5e-10), (0.91, 56e6, 0.40, 0.0), (0.9, 180e6, 0.6, -3e-10)]:
            value = model_fit.response(SWEEP, gain, fp, qp, zero)
            found = model_fit.section(SWEEP, value, 2)
            self.assertAlmostEqual(found[0] / gain, 1, delta=1e-6)
            self.assertAlmostEqual(found[1] / fp, 1, delta=1e-6)
            self.assertAlmostEqual(found[2] / qp, 1, delta=1e-6)
            self.assertAlmostEqual(found[3], zero, delta=1e-15)

    def test_first_order_comes_back(self):
        print("model: a first-order section from its own response")
        value = model_fit.response(SWEEP, 0.95, 70e6)
        gain, fp, qp, zero = model_fit.section(SWEEP, value, 1)
        self.assertAlmostEqual(gain, 0.95, delta=1e-9)
        self.assertAlmostEqual(fp / 70e6, 1, delta=1e-6)
        self.assertIsNone(qp)
        self.assertAlmostEqual(zero, 0, delta=1e-15)

    def test_double_fp_and_inverted_sign_show(self):
        print("model: fp twice as high, and an inverted section, are told apart")
        base = model_fit.section(SWEEP, model_fit.response(SWEEP, 1.0, 80e6, 0.7), 2)
        double = model_fit.section(SWEEP, model_fit.response(SWEEP, 1.0, 160e6, 0.7), 2)
        self.assertAlmostEqual(double[1] / base[1], 2, delta=1e-6)
        inverted = model_fit.section(SWEEP, -model_fit.response(SWEEP, 1.0, 80e6, 0.7), 2)
        self.assertAlmostEqual(inverted[0], -1.0, delta=1e-9)

    def test_feedthrough_above_the_band_is_left_out(self):
        print("model: a feedthrough zero pair far above the band leaves the passband and fp")
        s = 2j * math.pi * SWEEP
        feedthrough = (1 + s / (2 * math.pi * 300e6) * 0.2 + (s / (2 * math.pi * 300e6)) ** 2) / (1 + s / (2 * math.pi * 2e9))
        value = model_fit.response(SWEEP, 1.1, 90e6, 0.85) * feedthrough
        gain, fp, qp, zero = model_fit.section(SWEEP, value, 2)
        self.assertAlmostEqual(fp / 90e6, 1, delta=0.05)
        band = SWEEP <= 60e6
        fitted = model_fit.response(SWEEP[band], gain, fp, qp, zero)
        self.assertLess(np.max(np.abs(fitted / value[band] - 1)), 0.005)

    def test_unstable_or_flat_response_fails(self):
        print("model: an unstable or flat response gives no section")
        s = 2j * math.pi * SWEEP / (2 * math.pi * 80e6)
        with self.assertRaises(FitError):
            model_fit.section(SWEEP, 1 / (1 - s / 0.7 + s * s), 2)
        with self.assertRaises(FitError):
            model_fit.section(SWEEP, np.ones(SWEEP.size, dtype=complex), 2)
        with self.assertRaises(FitError):
            model_fit.section(SWEEP, model_fit.response(SWEEP, 1.0, 80e6, 0.7) * np.nan, 2)


class Clip(unittest.TestCase):
    def test_known_curve_comes_back(self):
        print("model: gain, clipping level and curvature of a known static curve")
        level = np.linspace(-1.2e-3, 1.2e-3, 601)
        for gain, clip, c2, c3 in [(1.15, 0.65e-3, 0.0, 7e5), (-0.9, 0.8e-3, 2.0, 3e5)]:
            value = model_fit.static(level, gain, clip, c2, c3)
            found = model_fit.clip(level, value)
            self.assertAlmostEqual(found[0] / gain, 1, delta=1e-3)
            self.assertAlmostEqual(found[1] / clip, 1, delta=0.03)
            cube = c3 - 1 / (3 * clip ** 2)
            self.assertAlmostEqual((found[3] - 1 / (3 * found[1] ** 2)) / cube, 1, delta=0.01)

    def test_bad_transfer_fails(self):
        print("model: a transfer that does not rise through 0, or holds NaN, fails")
        level = np.linspace(0, 1e-3, 50)
        with self.assertRaises(FitError):
            model_fit.clip(level, level)
        level = np.linspace(-1e-3, 1e-3, 50)
        value = level.copy()
        value[10] = np.nan
        with self.assertRaises(FitError):
            model_fit.clip(level, value)


class Noise(unittest.TestCase):
    def test_white_and_flicker_come_back(self):
        print("model: white and flicker parts of a known density")
        frequency = np.geomspace(1e4, 1e9, 101)
        white, flicker = model_fit.noise_density(frequency, 5e-22 * (1 + 2e6 / frequency), 1e8)
        self.assertAlmostEqual(white / 5e-22, 1, delta=1e-6)
        self.assertAlmostEqual(flicker / 1e-15, 1, delta=1e-6)

    def test_bad_density_fails(self):
        print("model: a negative density fails")
        frequency = np.geomspace(1e4, 1e9, 101)
        with self.assertRaises(FitError):
            model_fit.noise_density(frequency, -np.ones(101), 1e8)


class ReferredNoise(unittest.TestCase):
    FREQUENCY = np.geomspace(1e4, 1e8, 201)

    def lowpass(self, corner, order):
        return 1 / (1 + (self.FREQUENCY / corner) ** (2 * order))

    def test_output_power_of_white_density(self):
        print("model: power of a flat density over a band")
        power = model_fit.output_power(self.FREQUENCY, np.full(201, 2e-16), 1e4, 1e7)
        self.assertAlmostEqual(power / (2e-16 * (1e7 - 1e4)), 1, delta=1e-9)
        with self.assertRaises(FitError):
            model_fit.output_power(self.FREQUENCY, np.ones(201), 1e4, 1.1e4)

    def test_source_through_known_transfer_comes_back(self):
        print("model: white and flicker of a source through a known low-pass, and twice the transfer")
        transfer = 4e6 * self.lowpass(30e6, 7)
        output = 3e-22 * (1 + 1e6 / self.FREQUENCY) * transfer
        white, flicker = model_fit.referred_noise(self.FREQUENCY, output, transfer, 1e4, 6e7)
        self.assertAlmostEqual(white / 3e-22, 1, delta=1e-3)
        self.assertAlmostEqual(flicker / 3e-16, 1, delta=1e-3)
        halved, _ = model_fit.referred_noise(self.FREQUENCY, output, 2 * transfer, 1e4, 6e7)
        self.assertAlmostEqual(halved / white, 0.5, delta=1e-6)

    def test_scaled_to_the_output_power(self):
        print("model: a source that rises near the edge keeps its output power")
        transfer = self.lowpass(30e6, 7)
        output = 1e-16 * (1 + (self.FREQUENCY / 20e6) ** 2) * transfer
        white, flicker = model_fit.referred_noise(self.FREQUENCY, output, transfer, 1e4, 6e7)
        given = model_fit.output_power(self.FREQUENCY, (white + flicker / self.FREQUENCY) * transfer, 1e4, 6e7)
        self.assertAlmostEqual(given / model_fit.output_power(self.FREQUENCY, output, 1e4, 6e7), 1, delta=1e-9)
        self.assertGreater(white, 1e-16)

    def test_entry_by_shape_in_both_orders(self):
        print("model: the transfer that shapes a density is found, in both orders")
        early = self.lowpass(30e6, 7)
        late = self.lowpass(60e6, 2)
        output = 1e-16 * (1 + 3e5 / self.FREQUENCY) * late
        self.assertEqual(model_fit.entry(self.FREQUENCY, output, [early, late], 6e7), 1)
        self.assertEqual(model_fit.entry(self.FREQUENCY, output, [late, early], 6e7), 0)
        with self.assertRaises(FitError):
            model_fit.entry(self.FREQUENCY, output, [], 6e7)

    def test_bad_transfer_fails(self):
        print("model: a transfer of 0 or of the wrong length fails")
        output = np.full(201, 1e-16)
        with self.assertRaises(FitError):
            model_fit.referred_noise(self.FREQUENCY, output, np.zeros(201), 1e4, 6e7)
        with self.assertRaises(FitError):
            model_fit.referred_noise(self.FREQUENCY, output, np.ones(200), 1e4, 6e7)


class Record(unittest.TestCase):
    STEP = 500e-12

    def test_tone_and_harmonics(self):
        print("model: THD of a tone with a known third harmonic")
        moment = self.STEP * np.arange(4000)
        record = 0.2 * np.sin(2 * math.pi * 5e6 * moment) + 0.002 * np.sin(3 * 2 * math.pi * 5e6 * moment)
        amplitudes = model_fit.tone(record, self.STEP, 5e6)
        self.assertAlmostEqual(amplitudes[0], 0.2, delta=1e-9)
        self.assertAlmostEqual(model_fit.thd_db(amplitudes), -40, delta=1e-6)

    def test_partial_period_fails(self):
        print("model: a tone record that does not span whole periods fails")
        with self.assertRaises(FitError):
            model_fit.tone(np.ones(1001), self.STEP, 5e6)

    def test_snr_of_known_noise(self):
        print("model: SNR of a tone in white noise of known density")
        count = 200000
        generator = np.random.default_rng(3)
        density = 1e-16
        sigma = math.sqrt(density / (2 * self.STEP))
        moment = self.STEP * np.arange(count)
        record = 0.1 * np.sin(2 * math.pi * 5e6 * moment) + sigma * generator.standard_normal(count)
        tone_power, noise_power = model_fit.tone_and_noise(record, self.STEP, 5e6, 10e3, 100e6)
        self.assertAlmostEqual(tone_power / 0.005, 1, delta=1e-3)
        self.assertAlmostEqual(noise_power / (density * 100e6), 1, delta=0.03)
        self.assertAlmostEqual(model_fit.snr_db(tone_power, noise_power),
                               10 * math.log10(0.005 / (density * 100e6)), delta=0.15)

    def test_edge_of_impulse_response(self):
        print("model: -3 dB edge of a known first-order impulse response")
        step = 20e-12
        pole = 2 * math.pi * 30e6
        record = np.exp(-pole * step * np.arange(1 << 16)) * pole * step
        frequency, value = model_fit.impulse_response(record, step, step)
        self.assertAlmostEqual(model_fit.edge(frequency, value) / 30e6, 1, delta=0.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        print("model: the worst of unequal values, in both orders")
        self.assertEqual(model_fit.worst({25: 0.5, 50: -3.0}, abs), (50, -3.0))
        self.assertEqual(model_fit.worst({50: -3.0, 25: 0.5}, abs), (50, -3.0))
        self.assertEqual(model_fit.worst({25: 52.0, 50: 49.0}, lambda value: -value), (50, 49.0))
        self.assertEqual(model_fit.worst({50: 49.0, 25: 52.0}, lambda value: -value), (50, 49.0))
        with self.assertRaises(FitError):
            model_fit.worst({}, abs)


class BenchOutput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def log(self, skip=None):
        lines = []
        for setting in model_bench.SETTINGS:
            lines.append(f"model_setting = {setting}")
            figures = {"trim_code": 3, "trim_vc_v": 1.5, "trim_edge_mhz": setting}
            if setting in model_bench.NOISE_SETTINGS:
                figures.update(gain_5m_db=-0.4, noise_uv=600, snr_db=46)
            if setting == model_bench.TRIM_SETTING:
                figures.update(trim0_mv=-170.0, trim64_mv=2.0, trim127_mv=184.0)
            for name, value in figures.items():
                if (setting, name) != skip:
                    lines.append(f"{name} = {value}")
        return "\n".join(lines)

    def test_settings_are_read(self):
        print("model: the settings of the filter deck's log")
        found = model_bench.settings_from(self.log())
        self.assertEqual(found[40]["trim_edge_mhz"], 40)
        self.assertEqual(found[50]["snr_db"], 46)

    def test_missing_setting_fails(self):
        print("model: a setting without its edge, or without the transistors' SNR, fails")
        with self.assertRaises(model_bench.BenchError):
            model_bench.settings_from(self.log(skip=(35, "trim_edge_mhz")))
        with self.assertRaises(model_bench.BenchError):
            model_bench.settings_from(self.log(skip=(25, "snr_db")))

    def test_trim_step_of_known_ends(self):
        print("model: the trim step from the offsets at codes 0 and 127")
        found = model_bench.settings_from(self.log())
        self.assertAlmostEqual(model_bench.trim_step(found[40]), 354e-3 / 127, places=12)

    def test_trim_ends_missing_or_swapped_fail(self):
        print("model: a missing trim offset, or one that falls with the code, fails")
        with self.assertRaises(model_bench.BenchError):
            model_bench.settings_from(self.log(skip=(40, "trim127_mv")))
        swapped = self.log().replace("trim0_mv = -170.0", "trim0_mv = 184.0").replace(
            "trim127_mv = 184.0", "trim127_mv = -170.0")
        with self.assertRaises(model_bench.BenchError):
            model_bench.trim_step(model_bench.settings_from(swapped)[40])

    def test_garbled_value_fails(self):
        print("model: a figure that is not a number fails")
        with self.assertRaises(model_bench.BenchError):
            model_bench.settings_from(self.log().replace("trim_vc_v = 1.5", "trim_vc_v = nope", 1))

    def test_garbled_wrdata_fails(self):
        print("model: a missing, garbled or wrongly named wrdata file fails")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_real(os.path.join(self.folder, "absent.txt"), "out")
        path = write_real(self.folder, "good.txt", [0, 1, 2], [0, 1, 2])
        self.assertEqual(list(model_bench.read_real(path, "out")[1]), [0, 1, 2])
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_real(path, "density")
        with open(path, "a") as handle:
            handle.write(" 3 x\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_real(path, "out")

    def write_spectra(self, names, table, points=None):
        path = os.path.join(self.folder, "spectra25.raw")
        header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
        header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
        with open(path, "wb") as handle:
            handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
            handle.write(np.asarray(table, dtype="<f8").tobytes())
        return path

    def test_spectra_by_block(self):
        print("model: device densities of a raw file summed by block, the bias apart")
        names = ["frequency", "inoise_spectrum", "onoise.m.xdut.xb1.xamp.xmcgp.msky130_fd_pr__nfet_01v8",
                 "onoise.m.xdut.xb1.xamp.xmcgp.msky130_fd_pr__nfet_01v8.id",
                 "onoise_r.xdut.xb1.xamp.xrnip.rbody", "onoise_r.xdut.xb1.xamp.xrnip.rbody_thermal",
                 "onoise.m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8", "onoise_spectrum"]
        frequency = np.array([1e4, 1e5, 1e6])
        b1, resistor, bias = np.array([3e-8, 2e-8, 1e-8]), np.array([1e-8, 1e-8, 1e-8]), np.array([4e-8, 1e-8, 1e-9])
        total = np.sqrt(b1 ** 2 + resistor ** 2 + bias ** 2)
        table = np.column_stack([frequency, total, b1, b1, resistor, resistor, bias, total])
        found, vectors = model_bench.read_spectra(self.write_spectra(names, table))
        self.assertEqual(list(found), [1e4, 1e5, 1e6])
        blocks = model_bench.block_spectra(vectors, "spectra25.raw")
        self.assertEqual(sorted(blocks), ["b1", "bias"])
        self.assertTrue(np.allclose(blocks["b1"], b1 ** 2 + resistor ** 2))
        self.assertTrue(np.allclose(blocks["bias"], bias ** 2))

        # a device left out of the sum
        vectors["onoise_spectrum"] = 2 * total
        with self.assertRaises(model_bench.BenchError):
            model_bench.block_spectra(vectors, "spectra25.raw")

    def test_garbled_spectra_fail(self):
        print("model: a missing, short or text raw file fails")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_spectra(os.path.join(self.folder, "absent.raw"))
        names = ["frequency", "onoise_spectrum"]
        path = self.write_spectra(names, np.ones((3, 2)), points=4)
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_spectra(path)
        with open(path, "w") as handle:
            handle.write("Title: test\nValues:\n 0 1\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_spectra(path)

    def test_grid_reaches_vdd(self):
        print("model: the vc grid ends at vdd at every supply")
        for vdd in (1.71, 1.8, 1.89):
            grid = model_bench.grid_for(vdd)
            self.assertAlmostEqual(grid[-1], vdd, delta=1e-9)
            self.assertEqual(grid[0], model_bench.VC_LOW)


if __name__ == "__main__":
    unittest.main()
