"""Measurements on the model's traces: lock-in transfer, bandwidth, TIE, lock and relock counts."""

import math

import numpy as np


class AnalysisError(RuntimeError):
    pass


LOCK_WINDOW_PS = 30.0

# a snapshot line of the logic's registers, in the harness's order
SNAPSHOT_FIELDS = ["cycle", "band", "stored", "integral", "period_steps", "dco_gain", "zero_weight",
                   "kp", "ki", "kq0"]


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise AnalysisError(f"{name}: no samples")
    if not np.all(np.isfinite(array)):
        raise AnalysisError(f"{name}: samples that are not numbers")
    return array


# Trace

def parse_trace(text):
    """Cycle lines, snapshots, CKOUT edges and the stimulus mark of one model run."""
    cycles, snapshots, edges = [], [], []
    stimulus = None
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "c" and len(fields) == 7:
                cycles.append((int(fields[1]), float(fields[2]), float(fields[3]), int(fields[4]),
                               int(fields[5]), int(fields[6])))
            elif fields[0] == "s" and len(fields) == len(SNAPSHOT_FIELDS) + 1:
                snapshots.append(dict(zip(SNAPSHOT_FIELDS, (int(f) for f in fields[1:]))))
            elif fields[0] == "s":
                raise AnalysisError(f"snapshot of {len(fields) - 1} fields: {line!r}")
            elif fields[0] == "k" and len(fields) == 2:
                edges.append(float(fields[1]))
            elif fields[0] == "stimulus" and len(fields) == 3:
                stimulus = (int(fields[1]), float(fields[2]))
            elif fields[0] == "end" and len(fields) == 2:
                finished = True
        except ValueError as error:
            raise AnalysisError(f"unreadable model line: {line!r}") from error
    if not finished or not cycles:
        raise AnalysisError("the model run did not reach its end")
    numbers = [c[0] for c in cycles]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise AnalysisError("cycle lines out of order")
    return {
        "cycle": np.array([c[0] for c in cycles]),
        "ref_ps": np.array([c[1] for c in cycles]),
        "error_ps": np.array([c[2] for c in cycles]),
        "pairs": np.array([c[3] for c in cycles]),
        "lock": np.array([c[4] for c in cycles]),
        "state": np.array([c[5] for c in cycles]),
        "snapshots": snapshots,
        "edges_ps": np.array(edges),
        "stimulus": stimulus,
    }


def pairs_only(trace, first_cycle=0):
    """REF edge times and errors, one for each new PFD pair from first_cycle on."""
    pairs = trace["pairs"]
    new = np.concatenate(([pairs[0] > 0], np.diff(pairs) > 0))
    keep = (trace["cycle"] >= first_cycle) & new
    return trace["ref_ps"][keep], trace["error_ps"][keep], trace["cycle"][keep]


# Lock and settling

def lock_cycles(lock, hold=100):
    """First cycle at which the flag is up and stays up for hold more cycles; None if never."""
    flags = np.asarray(lock)
    if flags.size == 0:
        raise AnalysisError("lock: no cycles")
    for start in np.flatnonzero(flags):
        if start + hold >= flags.size:
            return None
        if np.all(flags[start:start + hold + 1]):
            return int(start)
    return None


def settled(errors, span=20, tolerance_ps=2.0):
    """The specification's settling rule on the last 2 x span errors."""
    values = _finite(errors, "settled")
    if values.size < 2 * span:
        return False
    return abs(values[-span:].mean() - values[-2 * span:-span].mean()) <= tolerance_ps


def first_settled(errors, lock, span=20, tolerance_ps=2.0, window_ps=LOCK_WINDOW_PS, least=40):
    """First index (ending a run of 2 x span cycles) at which the loop is locked and settled."""
    values = _finite(errors, "first_settled")
    flags = np.asarray(lock)
    if flags.size != values.size:
        raise AnalysisError("first_settled: errors and flags differ in length")
    for end in range(max(least, 2 * span), values.size + 1):
        last = slice(end - span, end)
        if (np.all(flags[last]) and np.all(np.abs(values[last]) <= window_ps)
                and settled(values[:end], span, tolerance_ps)):
            return end - 1
    return None


def relock_cycles(errors, lock, state, start, band_state=1, window_ps=LOCK_WINDOW_PS):
    """Cycles from start until the flag is up and |e| within the window for good.

    Returns (cycles, searched). cycles is 0 when the loop never left lock; a band
    search after start counts every cycle to the end of the run."""
    values = _finite(errors, "relock")
    flags = np.asarray(lock)
    states = np.asarray(state)
    if not (values.size == flags.size == states.size) or start >= values.size or start < 0:
        raise AnalysisError("relock: trace shorter than the start")
    after = slice(start, values.size)
    if np.any(states[after] == band_state):
        return values.size - start, True
    bad = np.flatnonzero((flags[after] == 0) | (np.abs(values[after]) > window_ps))
    if bad.size == 0:
        return 0, False
    return int(bad[-1]) + 1, False


# Transfer

def lockin(times_ps, values, frequency_mhz):
    """Complex amplitude of a sine at frequency_mhz, by least squares with offset and slope."""
    t = _finite(times_ps, "lockin times")
    x = _finite(values, "lockin values")
    if t.size != x.size:
        raise AnalysisError("lockin: times and values differ in length")
    if frequency_mhz <= 0:
        raise AnalysisError("lockin: frequency must be positive")
    span = t[-1] - t[0]
    periods = span * frequency_mhz * 1e-6
    if periods < 1.0 - 1e-9:
        raise AnalysisError(f"lockin: {periods:.2f} periods, at least one needed")
    omega = 2 * math.pi * frequency_mhz * 1e-6
    centre = t - t.mean()
    basis = np.column_stack([np.ones_like(t), centre / span, np.cos(omega * t), np.sin(omega * t)])
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return complex(coefficients[2], -coefficients[3])


def transfer(times_ps, reference_ps, output_ps, frequency_mhz):
    """Output over reference phase at one modulation frequency, complex."""
    stimulus = lockin(times_ps, reference_ps, frequency_mhz)
    if abs(stimulus) == 0:
        raise AnalysisError("transfer: no reference modulation found")
    return lockin(times_ps, output_ps, frequency_mhz) / stimulus


def bandwidth_and_peaking(frequencies_mhz, gains_db):
    """-3 dB frequency, by interpolation in log frequency, and peaking (not below 0 dB)."""
    f = _finite(frequencies_mhz, "bandwidth frequencies")
    g = _finite(gains_db, "bandwidth gains")
    if f.size != g.size or f.size < 2:
        raise AnalysisError("bandwidth: need matching frequency and gain lists of two or more")
    if np.any(np.diff(f) <= 0):
        raise AnalysisError("bandwidth: frequencies must rise")
    below = np.flatnonzero(g < -3.0)
    if below.size == 0 or below[0] == 0:
        raise AnalysisError("bandwidth: the -3 dB point is outside the swept range")
    k = below[0]
    fraction = (g[k - 1] + 3.0) / (g[k - 1] - g[k])
    bandwidth = math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1])))
    return bandwidth, max(0.0, float(g.max()))


def worst_bandwidth(values_mhz, low=15.0, high=25.0):
    """The value farthest outside, or nearest the edge of, the band low..high."""
    values = _finite(values_mhz, "worst_bandwidth")
    centre = 0.5 * (low + high)
    return float(values[np.argmax(np.abs(values - centre) / (0.5 * (high - low)))])


# Time interval error

def tie_peak_to_peak(edges_ps, period_ps=None):
    """Peak-to-peak time interval error against an ideal grid.

    In lock the mean period is the reference's over the ratio, so a caller that knows
    it passes period_ps, and the edges must stay on that grid: a drift of half a period
    or more between the first and last edge means a slipped cycle, so no lock. The
    drift itself may be as large as the modulation's peak-to-peak, since the window
    need not end at the phase where it started. Without period_ps the grid takes the
    mean of the edge-to-edge periods. A least-squares line would tilt with a slow
    modulation and read it high."""
    t = _finite(edges_ps, "tie")
    if t.size < 3:
        raise AnalysisError("tie: fewer than three edges")
    if np.any(np.diff(t) <= 0):
        raise AnalysisError("tie: edge times must rise")
    index = np.arange(t.size, dtype=float)
    mean_period = (t[-1] - t[0]) / (t.size - 1)
    if period_ps is not None:
        drift = t[-1] - t[0] - period_ps * (t.size - 1)
        if abs(drift) >= period_ps / 2:
            raise AnalysisError(f"tie: the edges drift {drift:.1f} ps from the locked {period_ps:.4f} ps grid "
                                f"over {t.size - 1} periods, a slipped cycle")
        mean_period = period_ps
    error = t - (t[0] + mean_period * index)
    return float(error.max() - error.min())
