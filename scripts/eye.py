#!/usr/bin/env python3
"""Vertical eye opening of a PRBS7 waveform"""

import argparse
import os
import sys

import numpy as np

PATTERN_BITS = 127
SETTLED_RUN = 4


class EyeError(Exception):
    pass


def prbs7():
    # Step the x^7 + x^6 + 1 register from all ones. The search over every
    # cyclic shift below makes the seed and the filter delay irrelevant.
    state = 0x7F
    bits = []
    for _ in range(PATTERN_BITS):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def read_waveform(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}")
    lines = [fields for fields in lines if fields]
    if not lines:
        raise EyeError(f"{path} is empty")

    # check the wrdata header
    header = lines[0]
    if len(header) != 2 or any(_is_number(field) for field in header):
        raise EyeError(f"{path}: line 1 is not a two-column header: {' '.join(header)}")

    # parse the data lines
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise EyeError(f"{path}: line {number} has {len(fields)} fields, not 2")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise EyeError(f"{path}: line {number} is not numeric: {' '.join(fields)}")
    if len(rows) < 2:
        raise EyeError(f"{path} holds no waveform")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path} holds a non-finite time or value")
    if np.any(np.diff(time) <= 0):
        raise EyeError(f"{path}: time does not rise from line to line")
    return time, value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def fold(time, value, period, skip, phases):
    if period <= 0 or skip < 0 or phases < 100:
        raise EyeError("period must be positive, skip not negative and phases at least 100")
    if time[0] > skip:
        raise EyeError(f"waveform starts at {time[0]:g} s, after the skip of {skip:g} s")
    bits = int(np.floor((time[-1] - skip) / period + 1e-9))
    if bits < PATTERN_BITS:
        raise EyeError(f"waveform too short: {max(bits, 0)} bits after the skip, "
                       f"{PATTERN_BITS} needed")
    kept = value[time >= skip]
    if kept.size == 0 or np.ptp(kept) < 1e-6:
        raise EyeError("waveform is flat after the skip")

    # sample every bit at every phase
    offsets = np.arange(phases) / phases
    moments = skip + (np.arange(bits)[None, :] + offsets[:, None]) * period
    return offsets, np.interp(moments, time, value)


def align(samples):
    # Give each phase the cyclic shift of the pattern that best matches its
    # samples, with the polarity fixed so that an inverted output stays wrong.
    pattern = prbs7()
    count = samples.shape[1]
    index = (np.arange(count)[None, :] + np.arange(PATTERN_BITS)[:, None]) % PATTERN_BITS
    candidates = pattern[index]
    centred = samples - samples.mean(axis=1, keepdims=True)
    score = centred @ (2 * candidates - 1).T
    shifts = np.argmax(score, axis=1)

    # Take as settled a bit that is at least the fourth of its run and is
    # followed by one more equal bit. At the best phase the next edge has
    # already begun to move the sample, so the last bit of a run reads low.
    settled_pattern = pattern == np.roll(pattern, -1)
    for back in range(1, SETTLED_RUN):
        settled_pattern &= pattern == np.roll(pattern, back)
    return candidates[shifts], settled_pattern[index][shifts]


def openings(samples, bits, settled, threshold=None):
    ones = bits == 1
    zeros = ~ones
    if not (ones.any(axis=1).all() and zeros.any(axis=1).all()):
        raise EyeError("a phase has no ones or no zeros")
    lowest_one = np.where(ones, samples, np.inf).min(axis=1)
    highest_zero = np.where(zeros, samples, -np.inf).max(axis=1)

    # settled levels at the same phase
    high_mask = ones & settled
    low_mask = zeros & settled
    if not (high_mask.any(axis=1).all() and low_mask.any(axis=1).all()):
        raise EyeError("a phase has no settled ones or zeros")
    high = np.where(high_mask, samples, 0).sum(axis=1) / high_mask.sum(axis=1)
    low = np.where(low_mask, samples, 0).sum(axis=1) / low_mask.sum(axis=1)
    swing = high - low
    result = np.full(samples.shape[0], -np.inf)
    valid = swing > 0
    if threshold is None:
        result[valid] = 100 * (lowest_one[valid] - highest_zero[valid]) / swing[valid]
    else:
        # A slicer at the threshold sees twice its smaller margin to the eye's edges.
        margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
        result[valid] = 100 * 2 * margin[valid] / swing[valid]
    if not valid.any():
        raise EyeError("no phase has its settled ones above its settled zeros")
    return result


def measure(time, value, period, skip, phases=200, threshold=None):
    offsets, samples = fold(time, value, period, skip, phases)
    bits, settled = align(samples)
    opening = openings(samples, bits, settled, threshold)
    best = int(np.argmax(opening))
    phase = (skip / period + offsets[best]) % 1.0
    return opening[best], phase


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, required=True, help="bit period in s")
    parser.add_argument("--skip", type=float, default=0.0, help="start-up time to drop in s")
    parser.add_argument("--phases", type=int, default=200, help="sampling phases a bit")
    parser.add_argument("--threshold", type=float,
                        help="slicer threshold in V; adds the opening about it")
    parser.add_argument("--file", help="wrdata file, default $SIGNOFF_DIR/eye.txt")
    options = parser.parse_args(argv)

    path = options.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("eye: error: no --file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "eye.txt")

    if options.threshold is not None and not np.isfinite(options.threshold):
        print("eye: error: the threshold is not a finite number", file=sys.stderr)
        return 2

    print(f"eye: reading {path}")
    try:
        time, value = read_waveform(path)
        opening, phase = measure(time, value, options.period, options.skip, options.phases)
        if options.threshold is not None:
            sliced, sliced_phase = measure(time, value, options.period, options.skip,
                                           options.phases, options.threshold)
    except EyeError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 2
    print(f"eye_pct = {opening:.3f}")
    print(f"eye_phase_ui = {phase:.3f}")
    if options.threshold is not None:
        print(f"eye_threshold_v = {options.threshold:g}")
        print(f"eye_at_threshold_pct = {sliced:.3f}")
        print(f"eye_at_threshold_phase_ui = {sliced_phase:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
