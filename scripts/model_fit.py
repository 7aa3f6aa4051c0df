"""Fits and record figures of the real-number model"""

import math

import numpy as np

# low-level span of the curvature fit, where the incremental gain is above this share
CURVE_SLOPE = 0.95
CURVE_ORDER = 7
# clipping levels tried, as shares of the largest input of the transfer
CLIP_LEVELS = np.geomspace(0.2, 20, 241)
# fewest points in any fitted band
MIN_POINTS = 6
# fitted band of a section, as a share of its own -3 dB frequency
FIT_BAND = 0.7


class FitError(Exception):
    pass


def _checked(frequency, value):
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=complex)
    if frequency.shape != value.shape or frequency.ndim != 1:
        raise FitError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise FitError("the response holds a value that is not finite")
    if np.any(np.abs(value) == 0):
        raise FitError("the response is 0 at a point")
    return frequency, value


def rational(frequency, value, order, stop):
    """Numerator (1 + tz s, times the gain) and denominator (rising powers of s, 1 at
    s = 0) of the section of one order with one zero that fits a response up to stop (Hz),
    by its relative error. Returns the gain, tz (s) and the denominator."""
    frequency, value = _checked(frequency, value)
    inside = frequency <= stop
    if inside.sum() < max(MIN_POINTS, order + 3):
        raise FitError(f"{inside.sum()} points up to {stop:g} Hz, too few for a fit")

    # value (1 + a1 s + ...) - (n0 + n1 s) = 0 is linear, and over |value| its misfit is the relative one
    scale = 2 * math.pi * frequency[inside][-1]
    s = 2j * math.pi * frequency[inside] / scale
    measured = value[inside]
    columns = [-measured * s ** k for k in range(1, order + 1)] + [np.ones_like(s), s]
    rows = np.column_stack(columns) / np.abs(measured)[:, None]
    target = measured / np.abs(measured)
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]), np.concatenate([target.real, target.imag]),
                               rcond=None)[0]
    denominator = np.concatenate([[1.0], solution[:order]]) / scale ** np.arange(order + 1)
    gain, slope = solution[order], solution[order + 1] / scale
    if gain == 0:
        raise FitError("the fit has no DC gain")
    return gain, slope / gain, denominator


def section(frequency, value, order):
    """Gain, fp (Hz), qp (None for a first-order section) and the zero's time constant tz (s)
    of the section K (1 + tz s) / D(s) that fits a response up to FIT_BAND times its own
    -3 dB frequency.

    The band holds the passband of the whole filter, whose edge lies below that of every
    section. Above it a loaded section is no longer of its own order (S1 feels the input
    of B1, and every biquad has its C1 feedthrough), and a wider fit trades the passband
    for those features."""
    if order not in (1, 2):
        raise FitError(f"a section has order 1 or 2, not {order}")
    frequency, value = _checked(frequency, value)
    stop = FIT_BAND * edge(frequency, value)
    gain, zero, denominator = rational(frequency, value, order, stop)
    if np.any(denominator[1:] <= 0):
        raise FitError("the fitted section is not stable")
    if order == 1:
        return float(gain), float(1 / (2 * math.pi * denominator[1])), None, float(zero)
    omega = 1 / math.sqrt(denominator[2])
    return float(gain), float(omega / (2 * math.pi)), float(1 / (omega * denominator[1])), float(zero)


def response(frequency, gain, fp, qp=None, zero=0.0):
    """The section's response at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency / (2 * math.pi * fp)
    numerator = gain * (1 + 2j * math.pi * frequency * zero)
    if qp is None:
        return numerator / (1 + s)
    return numerator / (1 + s / qp + s * s)


def noise_density(frequency, density, stop):
    """White (A^2/Hz) and flicker (A^2) parts of a power density S = white + flicker / f,
    fitted up to stop (Hz) by relative error. A flicker part that fits below 0 is left out."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise FitError("frequency and density differ in shape")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise FitError("a noise density is not positive and finite")
    inside = frequency <= stop
    if inside.sum() < MIN_POINTS:
        raise FitError(f"{inside.sum()} noise points up to {stop:g} Hz, too few for a fit")
    f, measured = frequency[inside], density[inside]
    rows = np.column_stack([1 / measured, 1 / (f * measured)])
    white, flicker = np.linalg.lstsq(rows, np.ones(f.size), rcond=None)[0]
    if flicker < 0:
        white, flicker = np.sum(1 / measured) / np.sum(1 / measured ** 2), 0.0
    if white <= 0:
        raise FitError("the white part of the noise fits at or below 0")
    return float(white), float(flicker)


def output_power(frequency, density, start, stop):
    """Power of a density from start to stop (Hz), by the trapezoidal rule over its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if band.sum() < MIN_POINTS:
        raise FitError(f"{band.sum()} points from {start:g} to {stop:g} Hz, too few to integrate")
    return float(np.trapezoid(density[band], frequency[band]))


def referred_noise(frequency, density, transfer, start, stop):
    """White (per Hz) and flicker parts of a source at the point whose power transfer to the
    output is transfer, from its density at the output.

    The shape is the fit of the referred density up to stop by relative error. Both parts
    are then scaled so that, through transfer, the source gives its measured output power
    from start to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != frequency.shape:
        raise FitError("frequency and transfer differ in shape")
    if not (np.all(np.isfinite(transfer)) and np.all(transfer > 0)):
        raise FitError("a power transfer is not positive and finite")
    white, flicker = noise_density(frequency, density / transfer, stop)
    fitted = (white + flicker / frequency) * transfer
    scale = output_power(frequency, density, start, stop) / output_power(frequency, fitted, start, stop)
    return white * scale, flicker * scale


def entry(frequency, density, transfers, stop):
    """Index of the power transfer through which a density at the output is best told by
    white and flicker noise at its input, by the rms of the log misfit up to stop (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if not transfers:
        raise FitError("no transfer to refer the noise through")
    inside = frequency <= stop
    misfits = []
    for transfer in transfers:
        referred = np.asarray(density, dtype=float) / np.asarray(transfer, dtype=float)
        white, flicker = noise_density(frequency, referred, stop)
        shape = white + flicker / frequency[inside]
        misfits.append(float(np.sqrt(np.mean(np.log(referred[inside] / shape) ** 2))))
    return int(np.argmin(misfits))


def clip(level, value):
    """Gain, clipping level, and the square and cube terms of the input that fit a DC
    transfer, as value = gain * clip * tanh(u / clip) with u = x + c2 x^2 + c3 x^3.

    The gain and the low-level curvature come from a polynomial fitted where the
    incremental gain stays above CURVE_SLOPE of its value at 0. The clipping level is then
    the one of CLIP_LEVELS, with c3 set to keep that curvature, whose curve lies closest to
    the whole transfer."""
    level = np.asarray(level, dtype=float)
    value = np.asarray(value, dtype=float)
    if level.shape != value.shape or level.ndim != 1 or level.size < 2 * MIN_POINTS:
        raise FitError("a DC transfer needs at least 12 points of level and value")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(value))):
        raise FitError("the DC transfer holds a value that is not finite")
    if np.any(np.diff(level) <= 0) or level[0] >= 0 or level[-1] <= 0:
        raise FitError("the DC transfer must rise through 0 from a negative level")

    # slope at 0 and the low-level span
    offset = np.interp(0.0, level, value)
    centred = value - offset
    slope = np.gradient(centred, level)
    zero = int(np.argmin(np.abs(level)))
    if slope[zero] == 0:
        raise FitError("the DC transfer is flat at 0")
    ratio = slope / slope[zero]
    span = min(level[-1], -level[0])
    for side in (range(zero, level.size), range(zero, -1, -1)):
        found = next((k for k in side if ratio[k] < CURVE_SLOPE), None)
        if found is not None:
            span = min(span, abs(level[found]))
    inside = np.abs(level) <= span
    if inside.sum() < CURVE_ORDER + 2:
        raise FitError(f"{inside.sum()} points in the low-level span, too few for the curvature")

    # low-level polynomial
    terms = np.polynomial.polynomial.polyfit(level[inside] / span, centred[inside], CURVE_ORDER)
    gain = terms[1] / span
    if gain == 0:
        raise FitError("the fitted gain is 0")
    c2 = terms[2] / span ** 2 / gain
    cube = terms[3] / span ** 3 / gain

    # clipping level
    reach = max(level[-1], -level[0])
    best = None
    for share in CLIP_LEVELS:
        level_clip = share * reach
        c3 = cube + 1 / (3 * level_clip ** 2)
        misfit = np.max(np.abs(static(level, gain, level_clip, c2, c3) - centred))
        if best is None or misfit < best[0]:
            best = (misfit, level_clip, c3)
    _, level_clip, c3 = best
    return float(gain), float(level_clip), float(c2), float(c3)


def static(x, gain, level_clip, c2, c3):
    x = np.asarray(x, dtype=float)
    return gain * level_clip * np.tanh((x + c2 * x * x + c3 * x ** 3) / level_clip)


def edge(frequency, value):
    """-3 dB edge (Hz) of a response against its first point, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(value)) / abs(value[0])
    below = np.nonzero(magnitude <= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not fall by 3 dB inside its band")
    k = below[0]
    level = 20 * np.log10(magnitude[k - 1:k + 1])
    share = (-20 * math.log10(math.sqrt(2)) - level[0]) / (level[1] - level[0])
    return float(math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1])))


def impulse_response(samples, step, area):
    """Frequency (Hz) and response of a record that answered an impulse of the given area."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 64 or not np.all(np.isfinite(samples)):
        raise FitError("an impulse record needs at least 64 finite samples")
    spectrum = np.fft.rfft(samples) * step / area
    frequency = np.fft.rfftfreq(samples.size, step)
    return frequency[1:], spectrum[1:]


def tone(samples, step, frequency, harmonics=9):
    """Amplitudes of the tone and its harmonics 2 to harmonics, from a record that spans
    whole periods, by projection."""
    samples = np.asarray(samples, dtype=float)
    periods = samples.size * step * frequency
    if samples.size < 16 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FitError("a tone record must span whole periods of the tone")
    if not np.all(np.isfinite(samples)):
        raise FitError("the tone record holds a value that is not finite")
    phase = 2 * math.pi * frequency * step * np.arange(samples.size)
    amplitudes = []
    for order in range(1, harmonics + 1):
        cos = 2 * np.mean(samples * np.cos(order * phase))
        sin = 2 * np.mean(samples * np.sin(order * phase))
        amplitudes.append(math.hypot(cos, sin))
    return amplitudes


def thd_db(amplitudes):
    if amplitudes[0] <= 0:
        raise FitError("the record holds no fundamental")
    harm = sum(value * value for value in amplitudes[1:])
    if harm <= 0:
        return -300.0
    return 10 * math.log10(harm / amplitudes[0] ** 2)


def tone_and_noise(samples, step, frequency, start, stop, harmonics=9):
    """Power of the tone, and power in start to stop (Hz) of every other bin with the bins
    of its harmonics left out, from a record that spans whole periods of the tone."""
    samples = np.asarray(samples, dtype=float)
    periods = samples.size * step * frequency
    if samples.size < 16 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FitError("a noise record must span whole periods of the tone")
    if not np.all(np.isfinite(samples)):
        raise FitError("the noise record holds a value that is not finite")
    spectrum = np.fft.rfft(samples) / samples.size
    power = 2 * np.abs(spectrum) ** 2
    bins = np.fft.rfftfreq(samples.size, step)
    tone_bin = int(round(periods))
    if start < bins[1] * (1 - 1e-9) or stop >= bins[-1]:
        raise FitError(f"the band {start:g} to {stop:g} Hz does not fit the record's bins")
    band = (bins >= start * (1 - 1e-9)) & (bins <= stop)
    band[[tone_bin * k for k in range(1, harmonics + 1) if tone_bin * k < band.size]] = False
    noise = float(power[band].sum())
    if noise <= 0:
        raise FitError("the record holds no noise in the band")
    return float(power[tone_bin]), noise


def snr_db(tone_power, noise_power):
    if tone_power <= 0 or noise_power <= 0:
        raise FitError("an SNR needs a tone and noise of positive power")
    return 10 * math.log10(tone_power / noise_power)


def worst(values, key):
    """The entry of values (name to figure) that key ranks highest."""
    if not values:
        raise FitError("nothing to pick a worst from")
    name = max(values, key=lambda item: key(values[item]))
    return name, values[name]
