"""Figures read from sweeps, responses and ring cycles."""

import math

import numpy as np

import measure
from .spice import FitError


def dropout(supply, level, nominal, fraction=0.01):
    """Supply minus level where level first falls fraction below nominal, scanning down from the top."""
    supply = np.asarray(supply, dtype=float)
    level = np.asarray(level, dtype=float)
    if supply.size < 2 or supply.size != level.size:
        raise FitError("dropout sweep needs at least two matching points")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(level)) and math.isfinite(nominal)):
        raise FitError("dropout sweep holds a value that is not finite")
    if nominal <= 0:
        raise FitError(f"nominal level {nominal} is not positive")
    order = np.argsort(-supply, kind="stable")
    supply, level = supply[order], level[order]
    floor = nominal * (1 - fraction)
    if level[0] < floor:
        raise FitError(f"level {level[0]:.4g} V at the top of the sweep is already below {floor:.4g} V")
    low = np.flatnonzero(level < floor)
    if low.size == 0:
        raise FitError(f"level never falls {100 * fraction:g} % low down to {supply[-1]:.4g} V")
    k = int(low[0])
    share = (level[k - 1] - floor) / (level[k - 1] - level[k])
    at = supply[k - 1] + share * (supply[k] - supply[k - 1])
    return float(at - floor)


def bandwidth(frequency, gain):
    """-3 dB frequency of a low-pass magnitude response, relative to its first point."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise FitError("a response needs rising frequencies with one gain each")
    if not (np.all(np.isfinite(gain)) and gain[0] > 0):
        raise FitError("response gain is not finite and positive")
    half = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < half)
    if below.size == 0:
        raise FitError(f"response never falls 3 dB up to {frequency[-1]:.4g} Hz")
    k = int(below[0])
    share = (gain[k - 1] - half) / (gain[k - 1] - gain[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def rejection_db(frequency, gain, at):
    """Rejection -20 log10(gain) at each frequency of at, log-interpolated."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise FitError("a response needs rising frequencies with one gain each")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise FitError("response gain is not finite and positive")
    result = []
    for f in at:
        if not frequency[0] <= f <= frequency[-1]:
            raise FitError(f"{f:.4g} Hz lies outside the response ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
        level = np.interp(math.log(f), np.log(frequency), np.log(gain))
        result.append(float(-20 * level / math.log(10)))
    return result


def cycle_means(t, v, edges):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t > first) & (t < last)
        span = np.concatenate(([first], t[inside], [last]))
        values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))) / (last - first))
    return 0.5 * (edges[:-1] + edges[1:]), np.array(means)


def tone_amplitude(times, values, hz):
    """Amplitude of the tone at hz in values, fitted with an offset and a linear drift."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 8 or times.size != values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a tone fit needs at least 8 finite samples with one time each")
    if (times[-1] - times[0]) * hz < 2:
        raise measure.MeasureError("a tone fit needs at least two periods")
    phase = 2 * math.pi * hz * times
    middle = times - 0.5 * (times[0] + times[-1])
    basis = np.column_stack([np.ones_like(times), middle, np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(solution[2], solution[3]))
