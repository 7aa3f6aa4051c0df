#!/usr/bin/env python3
"""Section and filter figures from AC responses"""

import argparse
import math
import re
import os
import sys

import numpy as np

# A response must hold this many points.
MIN_POINTS = 10

# pole fit
# A fit counts when its largest misfit against the first point's value stays under
# FIT_ERROR, and two orders in turn must agree on the pair within FIT_AGREE. A pole
# counts when its own term reaches POLE_SHARE of the first point's value, which leaves
# out the near pole-zero pairs that a high order adds.
FIT_ORDERS = range(2, 9)
FIT_ERROR = 1e-3
FIT_AGREE = 1e-3
FIT_PASSES = 12
POLE_SHARE = 1e-2


class ResponseError(Exception):
    pass


def read_response(path):
    """The vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames, complex), by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ResponseError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise ResponseError(f"{path} is not text")
    if not lines:
        raise ResponseError(f"{path} is empty")

    # header: frequency, then each name twice (real, imaginary)
    header = lines[0]
    names = header[1::2]
    if header[0] != "frequency" or len(header) < 3 or len(header) % 2 == 0 or header[2::2] != names:
        raise ResponseError(f"{path}: the first line is not a wrdata header of complex vectors")
    if len(set(names)) != len(names):
        raise ResponseError(f"{path}: a vector name appears twice")

    # rows of numbers, frequency rising
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ResponseError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ResponseError(f"{path}: line {number} holds a word that is not a number")
    if len(rows) < MIN_POINTS:
        raise ResponseError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ResponseError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError(f"{path}: the frequency does not rise from above 0")
    return {name: (frequency, table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k])
            for k, name in enumerate(names)}


def vector(vectors, name, path=""):
    if name not in vectors:
        raise ResponseError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def _shape(frequency, value):
    if abs(value[0]) == 0:
        raise ResponseError("the response is 0 at its first point")
    shape = value / value[0]
    return np.log(frequency), np.unwrap(np.angle(shape)), np.abs(shape)


def _crossing(log_f, curve, level):
    # first fall of the curve through the level, interpolated in log frequency
    below = np.nonzero(curve <= level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    share = (level - curve[k - 1]) / (curve[k] - curve[k - 1])
    return k, share, log_f[k - 1] + share * (log_f[k] - log_f[k - 1])


def _rational(s, shape, order):
    """Numerator and denominator (rising powers, denominator 1 at s = 0) of the rational
    function of one order that fits a response, and the largest misfit."""
    powers = s[:, None] ** np.arange(order + 1)

    # Each pass weighs the rows by the last denominator (Sanathanan and Koerner), so
    # the linear problem converges on the true misfit.
    weight = np.ones(len(s))
    for _ in range(FIT_PASSES):
        columns = np.hstack([-shape[:, None] * powers[:, 1:], powers]) * weight[:, None]
        rows = np.vstack([columns.real, columns.imag])
        target = np.concatenate([(shape * weight).real, (shape * weight).imag])
        norm = np.linalg.norm(rows, axis=0)
        norm[norm == 0] = 1
        solution = np.linalg.lstsq(rows / norm, target, rcond=None)[0] / norm
        denominator = np.concatenate([[1.0], solution[:order]])
        numerator = solution[order:]
        weight = 1 / np.maximum(np.abs(powers @ denominator), 1e-300)
    misfit = np.max(np.abs(powers @ numerator / (powers @ denominator) - shape))
    return numerator, denominator, misfit


def _strong_poles(numerator, denominator, reach):
    """Poles inside the sweep whose own term reaches POLE_SHARE of the first point."""
    found = []
    slope = np.polyder(denominator[::-1])
    for root in np.roots(denominator[::-1]):
        if abs(root) > reach:
            continue
        residue = np.polyval(numerator[::-1], root) / np.polyval(slope, root)
        if abs(residue) > POLE_SHARE * max(abs(root.real), 1e-12 * abs(root)):
            found.append(root)
    return found


def pole(frequency, value):
    """fp (Hz) and qp of the lowest complex pole pair of a section's response.

    Rational functions of rising order are fitted to the response against its first
    point, and the pair is taken from the first two orders in turn that both fit within
    FIT_ERROR and agree on it within FIT_AGREE."""
    log_f, phase, _ = _shape(frequency, value)
    shape = value / value[0]

    # scale s to the steepest fall of the phase, near the pair
    scale = frequency[np.argmin(np.gradient(phase, log_f))]
    s = 1j * frequency / scale
    reach = frequency[-1] / scale

    previous = None
    for order in FIT_ORDERS:
        numerator, denominator, misfit = _rational(s, shape, order)
        if misfit > FIT_ERROR:
            previous = None
            continue
        poles = _strong_poles(numerator, denominator, reach)
        right = [root for root in poles if root.real > 0]
        pairs = sorted((root for root in poles if root.imag > 0 and root.real < 0), key=abs)
        found = (abs(pairs[0]) * scale, abs(pairs[0]) / (-2 * pairs[0].real)) if pairs else None
        if previous is not None:
            if right and previous[1]:
                where = ", ".join(f"{root.real * scale / 1e6:.4g}{root.imag * scale / 1e6:+.4g}j" for root in right)
                raise ResponseError(f"the response has a pole in the right half plane at {where} MHz, so the section is unstable")
            if found and previous[0] and not right and all(
                    abs(new / old - 1) <= FIT_AGREE for new, old in zip(found, previous[0])):
                return found
        previous = (found, right)
    raise ResponseError(f"no two fits of order {FIT_ORDERS[0]} to {FIT_ORDERS[-1]} agree on a complex pole pair "
                        f"within {100 * FIT_AGREE:g}% and fit within {FIT_ERROR:g}")


def crossing(frequency, value):
    """Frequency (Hz) where the phase, taken against the first point, first falls through
    -90 degrees, and the gain there over the first point's, as the bq1 bench reads them."""
    log_f, phase, magnitude = _shape(frequency, value)
    found = _crossing(log_f, phase, -math.pi / 2)
    if found is None:
        raise ResponseError("the phase does not fall through -90 degrees inside the sweep")
    k, share, log_at = found
    return math.exp(log_at), magnitude[k - 1] + share * (magnitude[k] - magnitude[k - 1])


def edge(frequency, value):
    """The -3 dB edge (Hz) against the first point."""
    log_f, _, magnitude = _shape(frequency, value)
    found = _crossing(log_f, 20 * np.log10(np.maximum(magnitude, 1e-300)), -20 * math.log10(math.sqrt(2)))
    if found is None:
        raise ResponseError("the gain does not fall by 3 dB inside the sweep")
    return math.exp(found[2])


def _at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ResponseError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(math.log(at), np.log(frequency), values)


def lag_deg(frequency, value, at):
    """Phase lag in degrees at a frequency, against the first point."""
    _, phase, _ = _shape(frequency, value)
    return -math.degrees(_at(frequency, phase, at))


def real_at(frequency, value, at):
    return _at(frequency, value.real, at)


def capacitance_at(frequency, admittance, at):
    """The capacitance that the imaginary part of an admittance shows at a frequency."""
    return _at(frequency, admittance.imag / (2 * math.pi * frequency), at)


def delay_deviation(frequency, value, stop):
    """Largest deviation of the group delay from its value at the first point, up to
    stop (Hz), over that first value."""
    if stop > frequency[-1] or stop <= frequency[1]:
        raise ResponseError(f"the group delay stop {stop:g} Hz lies outside the sweep")
    _, phase, _ = _shape(frequency, value)
    delay = -np.gradient(phase, 2 * math.pi * frequency)
    if delay[0] <= 0:
        raise ResponseError("the group delay at the first point is not positive")
    inside = frequency <= stop
    return float(np.max(np.abs(delay[inside] - delay[0])) / delay[0])


def overshoot(frequency, value, dc, rise):
    """Step overshoot over the final value, from a response on the uniform grid
    k * df (k = 1 to N) and its DC value, for a step with a linear rise (s)."""
    step = frequency[0]
    if step <= 0 or np.any(np.abs(np.diff(frequency) - step) > 1e-6 * step):
        raise ResponseError("the step response needs the frequencies 1, 2, 3 ... times the first")
    if abs(dc) == 0:
        raise ResponseError("the DC value is 0")

    # ramped input, then the impulse response summed into the step
    spectrum = np.concatenate([[dc], value]) * np.concatenate([[1.0], np.sinc(frequency * rise)])
    response = np.cumsum(np.fft.irfft(spectrum, 2 * len(value)))
    shape = (response / dc).real
    return float(np.max(shape) - 1)


def sections(folder):
    """Print the fitted pole pair of every section<tag>.txt that a bench wrote in folder."""
    paths = sorted(name for name in os.listdir(folder) if re.fullmatch(r"section\w*\.txt", name))
    if not paths:
        raise ResponseError(f"{folder} holds no section response")
    for name in paths:
        tag = name[len("section"):-len(".txt")]
        frequency, value = vector(read_response(os.path.join(folder, name)), "gain", name)
        fp, qp = pole(frequency, value)
        print(f"response: {name}")
        print(f"{tag}pole_fp_mhz = {fp / 1e6:.6g}")
        print(f"{tag}pole_qp = {qp:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("response", nargs="?", help="wrdata file of the section's current gain")
    parser.add_argument("--vector", default="gain", help="vector name, default gain")
    parser.add_argument("--sections", action="store_true",
                        help="fit every section<tag>.txt in $SIGNOFF_DIR, as a bench's post")
    options = parser.parse_args(argv)

    # fit the responses of a bench run
    if options.sections:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("response: error: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        try:
            sections(folder)
        except (OSError, ResponseError) as error:
            print(f"response: error: {error}", file=sys.stderr)
            return 2
        return 0
    if options.response is None:
        parser.error("give a response file or --sections")

    try:
        frequency, value = vector(read_response(options.response), options.vector, options.response)
        fp, qp = pole(frequency, value)
    except ResponseError as error:
        print(f"response: error: {error}", file=sys.stderr)
        return 2
    print(f"fp_mhz = {fp / 1e6:.6g}")
    print(f"qp = {qp:.6g}")

    # the bq1 bench's reading, for comparison
    try:
        at, gain = crossing(frequency, value)
    except ResponseError as error:
        print(f"response: no -90 degree reading, {error}")
        return 0
    print(f"cross_mhz = {at / 1e6:.6g}")
    print(f"cross_gain = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
