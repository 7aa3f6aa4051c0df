"""Mismatch sample summary"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mismatch


def write_samples(folder, logs):
    for index, text in enumerate(logs, start=1):
        path = os.path.join(folder, f"tt_sample_{index}")
        os.makedirs(path)
        with open(os.path.join(path, "run.log"), "w") as handle:
            handle.write(text)


def node_log(margin, z_offset, a_offset):
    lines = []
    for tag in ("vc09", "vcdd"):
        lines += [f"va_v_{tag} = 0.45", f"b1_vds_margin_v_{tag} = {margin}",
                  f"b1_z_offset_v_{tag} = {z_offset}", f"b1_a_offset_v_{tag} = {a_offset}"]
    return "\n".join(lines) + "\n"


class Known(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_mean_and_sigma(self):
        print("mismatch: four edges with a known mean and sigma")
        write_samples(self.folder, [f"edge_mhz = {value}\n" for value in (38, 40, 42, 40)])
        samples = mismatch.read_samples(self.folder, ["edge_mhz"])
        mean, sigma, worst = mismatch.statistics({k: v["edge_mhz"] for k, v in samples.items()})
        self.assertAlmostEqual(mean, 40.0)
        self.assertAlmostEqual(sigma, (8 / 3) ** 0.5)

    def test_worst_in_both_orders(self):
        print("mismatch: the sample farthest from the mean, low first and high first")
        self.assertEqual(mismatch.statistics({1: 40, 2: 37, 3: 41, 4: 40})[2], (2, 37))
        self.assertEqual(mismatch.statistics({1: 40, 2: 43, 3: 39, 4: 40})[2], (2, 43))

    def test_smallest_and_largest_in_both_orders(self):
        print("mismatch: smallest margin and largest offset, in both orders")
        first = {1: {"b1_vds_margin_v_vc09": 0.08, "b1_z_offset_v_vc09": -0.03},
                 2: {"b1_vds_margin_v_vc09": 0.06, "b1_z_offset_v_vc09": 0.02}}
        second = {1: first[2], 2: first[1]}
        self.assertEqual(mismatch.smallest(first, "_vds_margin_v_")[0], 0.06)
        self.assertEqual(mismatch.smallest(second, "_vds_margin_v_")[0], 0.06)
        self.assertEqual(mismatch.largest_magnitude(first, "_z_offset_v_")[0], -0.03)
        self.assertEqual(mismatch.largest_magnitude(second, "_z_offset_v_")[0], -0.03)

    def test_document(self):
        print("mismatch: the document states the edge sigma and the smallest margin")
        edge, nodes = os.path.join(self.folder, "edge"), os.path.join(self.folder, "nodes")
        write_samples(edge, [f"edge_mhz = {value}\n" for value in (38, 40, 42, 40)])
        write_samples(nodes, [node_log(0.07, 0.05, -0.01), node_log(0.04, -0.09, 0.02)])
        output = os.path.join(self.folder, "mismatch.md")
        with contextlib.redirect_stdout(io.StringIO()):
            code = mismatch.main(["--edge", edge, "--nodes", nodes, "--command", "make mismatch", "--output", output])
        self.assertEqual(code, 0)
        text = open(output).read()
        self.assertIn("| Edge sigma over mean | 4 | 4.08%", text)
        self.assertIn("| Largest Z - va, vc = 0.9 V | 2 | -90.0 mV", text)
        self.assertIn("does not keep 50 mV", text)


class Broken(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, logs, names=("edge_mhz",)):
        write_samples(self.folder, logs)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_samples(self.folder, list(names))

    def test_missing_folder(self):
        print("mismatch: a missing folder fails")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_samples(os.path.join(self.folder, "none"), ["edge_mhz"])

    def test_one_sample(self):
        print("mismatch: a single sample fails")
        self.fails(["edge_mhz = 40\n"])

    def test_missing_figure(self):
        print("mismatch: a sample without the figure fails")
        self.fails(["edge_mhz = 40\n", "mc40: no -3 dB point from 1 kHz to 1 GHz\n"])

    def test_garbled_figure(self):
        print("mismatch: a garbled figure fails")
        self.fails(["edge_mhz = 40\n", "edge_mhz = 4o.1\n"])

    def test_missing_log(self):
        print("mismatch: a sample folder without its log fails")
        os.makedirs(os.path.join(self.folder, "tt_sample_1"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_samples(self.folder, ["edge_mhz"])


if __name__ == "__main__":
    unittest.main()
