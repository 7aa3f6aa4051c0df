#!/usr/bin/env python3
"""Plots of the tuned response and the eye"""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye


def read_columns(path, count):
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != count:
            raise SystemExit(f"plot: error: {path} has columns {header}, expected {count}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SystemExit(f"plot: error: {path} holds no usable data")
    return data


def plot_response(path, output, source):
    data = read_columns(path, 3)
    frequency, gain, delay = data[:, 0], data[:, 1], data[:, 2]
    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    gain_axis.semilogx(frequency, gain)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(max(gain.min(), gain.max() - 80), gain.max() + 5)
    gain_axis.grid(True, which="both", alpha=0.3)
    # draw the delay only where the gain is above -60 dB, where its phase is still clean
    shown = gain > gain.max() - 60
    delay_axis.semilogx(frequency[shown], delay[shown])
    delay_axis.set_ylabel("group delay (ns)")
    delay_axis.set_xlabel("frequency (Hz)")
    delay_axis.set_ylim(0, 2 * delay[0])
    delay_axis.set_xlim(frequency[0], frequency[-1])
    delay_axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Tuned response, 40 MHz setting, tt ({source})")
    figure.savefig(output, dpi=120)
    plt.close(figure)
    print(f"plot: wrote {output}")


def plot_eye(path, period, skip, output, source):
    try:
        time, value = eye.read_waveform(path)
        opening, phase = eye.measure(time, value, period, skip)
    except eye.EyeError as error:
        raise SystemExit(f"plot: error: {error}")

    # fold into windows of two bits, centred on the best phase
    steps = 200
    start = skip + ((phase - 1.0 - skip / period) % 1.0) * period
    windows = int((time[-1] - start) / period) - 1
    offsets = np.linspace(0, 2 * period, 2 * steps + 1)
    figure, axis = plt.subplots(figsize=(7, 5))
    for index in range(windows):
        moments = start + index * period + offsets
        axis.plot(offsets * 1e9, np.interp(moments, time, value), color="tab:blue",
                  linewidth=0.5, alpha=0.3)
    axis.axvline(period * 1e9, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time in two bits (ns)")
    axis.set_ylabel("differential output (V)")
    axis.set_title(f"Eye, {1e-6 / period:.0f} MBd PRBS7, tt ({source}): opening {opening:.1f}%")
    axis.grid(True, alpha=0.3)
    figure.savefig(output, dpi=120)
    plt.close(figure)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--response", required=True)
    parser.add_argument("--eye", required=True)
    parser.add_argument("--period", type=float, default=10e-9)
    parser.add_argument("--skip", type=float, default=300e-9)
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--source", required=True, help="the netlists simulated, for the titles")
    options = parser.parse_args()

    os.makedirs(options.out, exist_ok=True)
    plot_response(options.response, os.path.join(options.out, "response.png"), options.source)
    plot_eye(options.eye, options.period, options.skip, os.path.join(options.out, "eye.png"), options.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
