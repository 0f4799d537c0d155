"""Figures from ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Vectors of a header-less wrdata table, as {name: (t, v)} in column order."""
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")
    columns = 2 * len(names)

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # ngspice ends every row with a newline. Without one, the writer was cut off.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row is cut off (no final newline)")

    lines = text.rstrip("\n").split("\n")
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: empty row inside the table")
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None

    table = np.array(rows, dtype=float)
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} row, need at least 2")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise MeasureError(f"{path}:{row}: value is not finite")

    time = table[:, 0]
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {name} differs from the first")

    # Equal times are allowed because ngspice prints 9 digits and can step finer near a breakpoint
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        row = int(backwards[0]) + 2
        raise MeasureError(f"{path}:{row}: time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")

    return {name: (time.copy(), table[:, 2 * index + 1].copy())
            for index, name in enumerate(names)}


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("waveform arrays must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, values {v.size}")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} point, need at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("waveform time goes backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level on the given edge."""
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level} is not finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        found = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz over the rising crossings left after the first skip."""
    if not isinstance(skip, (int, np.integer)) or isinstance(skip, bool) or skip < 0:
        raise MeasureError(f"skip must be a count of crossings, not {skip!r}")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(
            f"{edges.size} rising crossings of {level} after skipping {skip}, need at least 2")

    # Refuse a runt or a missed edge, because either one biases the mean
    periods = np.diff(edges)
    median = float(np.median(periods))
    odd = np.flatnonzero((periods < 0.5 * median) | (periods > 2.0 * median))
    if odd.size:
        index = int(odd[0])
        raise MeasureError(
            f"period {periods[index]:.4g} s from {edges[index]:.6g} s is far from "
            f"the median {median:.4g} s (runt or missing edge)")

    return (edges.size - 1) / (edges[-1] - edges[0])


def reached(t, stop, tolerance):
    """Raise unless the run got to its stop time."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0:
        raise MeasureError("no time points")
    if not math.isfinite(stop):
        raise MeasureError(f"stop time {stop} is not finite")
    if not (tolerance >= 0):
        raise MeasureError(f"tolerance must be zero or more, not {tolerance}")
    last = float(t[-1])
    if not math.isfinite(last) or last < stop - tolerance:
        raise MeasureError(f"run stopped at {last:.6g} s, short of {stop:.6g} s")


def _rising_edges(t, v, level, signal):
    edges = crossings(t, v, level, "rise")
    if edges.size == 0:
        raise MeasureError(f"{signal} has no rising edge through {level}")
    return edges


def phase_errors(t_ref, v_ref, t_fb, v_fb, level):
    """(REF edge time, FB edge - REF edge) for every REF rising edge, positive when FB is late."""
    reference = _rising_edges(t_ref, v_ref, level, "REF")
    feedback = _rising_edges(t_fb, v_fb, level, "FB")
    if reference.size < 2:
        raise MeasureError("REF needs at least 2 rising edges to set its period")

    periods = np.diff(reference)
    median = float(np.median(periods))
    odd = np.flatnonzero((periods < 0.5 * median) | (periods > 1.5 * median))
    if odd.size:
        index = int(odd[0])
        raise MeasureError(
            f"REF period {periods[index]:.4g} s from {reference[index]:.6g} s is far "
            f"from the median {median:.4g} s")

    # Windows end halfway to the neighbouring REF edges and tile the time axis
    middles = 0.5 * (reference[:-1] + reference[1:])
    lower = np.concatenate(([reference[0] - 0.5 * periods[0]], middles))
    upper = np.concatenate((middles, [reference[-1] + 0.5 * periods[-1]]))

    fb_end = float(np.asarray(t_fb, dtype=float)[-1])
    errors = []
    for edge, low, high in zip(reference, lower, upper):
        # A window that runs past the FB record can't show whether its FB edge is missing
        if high > fb_end:
            break
        inside = feedback[(feedback >= low) & (feedback < high)]
        if inside.size == 0:
            if edge < feedback[0]:
                continue
            raise MeasureError(f"no FB edge within half a period of the REF edge at {edge:.6g} s")
        if inside.size > 1:
            raise MeasureError(
                f"{inside.size} FB edges within half a period of the REF edge at {edge:.6g} s")
        errors.append((float(edge), float(inside[0] - edge)))

    if not errors:
        raise MeasureError("no REF edge has an FB edge within half a period")
    return errors


def _error_values(errors):
    try:
        table = np.array(errors, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("phase errors must be (time, error) pairs") from None
    if table.size == 0:
        raise MeasureError("no phase errors")
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("phase errors must be (time, error) pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError("a phase error is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError("phase error times must increase")
    return table[:, 0], table[:, 1]


def lock_figures(errors, lock_flag_at_end, window=20, limit=30e-12):
    """(locked 0/1, static phase error, worst |error|) over the last window of errors."""
    times, values = _error_values(errors)
    if not isinstance(window, (int, np.integer)) or isinstance(window, bool) or window < 1:
        raise MeasureError(f"window must be a count of errors, not {window!r}")
    if values.size < window:
        raise MeasureError(f"{values.size} phase errors, need at least {window}")
    if not (limit > 0):
        raise MeasureError(f"lock limit must be positive, not {limit}")
    if isinstance(lock_flag_at_end, (bool, np.bool_)):
        flag = bool(lock_flag_at_end)
    elif isinstance(lock_flag_at_end, (int, np.integer)) and lock_flag_at_end in (0, 1):
        flag = lock_flag_at_end == 1
    else:
        raise MeasureError(f"lock flag must be 0 or 1, not {lock_flag_at_end!r}")

    last = values[-window:]
    worst = float(np.max(np.abs(last)))
    static = float(np.mean(last))
    locked = 1 if flag and worst <= limit else 0
    return locked, static, worst


def mean_power(t, i_vdd, vdd, t0, t1):
    """Mean power in W drawn from the supply over [t0, t1]."""
    t, current = _waveform(t, i_vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply voltage must be positive, not {vdd}")
    if not (t0 < t1):
        raise MeasureError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s runs outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")

    inside = (t > t0) & (t < t1)
    span = np.concatenate(([t0], t[inside], [t1]))
    drawn = np.concatenate(([np.interp(t0, t, current)], current[inside],
                            [np.interp(t1, t, current)]))

    # ngspice gives a source's current flowing into its positive terminal. A supply that
    # delivers power reads negative, and we take -i.
    power = -drawn * vdd
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(span)))
    mean = energy / (t1 - t0)
    if mean <= 0:
        raise MeasureError(f"mean supply power {mean:.4g} W is not positive (current sign swapped?)")
    return mean


def settle_time(errors, band):
    """First REF edge time from which every |error| stays within band."""
    times, values = _error_values(errors)
    if not (band > 0):
        raise MeasureError(f"settling band must be positive, not {band}")
    outside = np.flatnonzero(np.abs(values) > band)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == values.size - 1:
        raise MeasureError(
            f"last phase error {values[-1]:.4g} s is outside the band {band:.4g} s (not settled)")
    return float(times[outside[-1] + 1])


def settled(errors, window=20, tolerance=2e-12):
    """(settled, difference): mean of the last window of errors against the window before."""
    times, values = _error_values(errors)
    if not isinstance(window, (int, np.integer)) or isinstance(window, bool) or window < 1:
        raise MeasureError(f"window must be a count of errors, not {window!r}")
    if not (tolerance > 0):
        raise MeasureError(f"settling tolerance must be positive, not {tolerance}")
    if values.size < 2 * window:
        raise MeasureError(f"{values.size} phase errors, need at least {2 * window}")
    difference = float(np.mean(values[-window:]) - np.mean(values[-2 * window:-window]))
    return abs(difference) <= tolerance, difference


def settled_at(errors, window=20, tolerance=2e-12, least=40):
    """(count, difference): the first count of errors, at least `least`, at which the run
    has settled by settled(); a run stopped there would have ended with these errors, so
    the run lasts that long. (None, difference at the full length) when it never does."""
    times, values = _error_values(errors)
    if not isinstance(least, (int, np.integer)) or isinstance(least, bool) or least < 2 * window:
        raise MeasureError(f"the shortest run must be a count of at least two windows, not {least!r}")
    if values.size < least:
        raise MeasureError(f"{values.size} phase errors, need at least {least}")
    pairs = list(zip(times, values))
    for count in range(least, values.size + 1):
        ok, difference = settled(pairs[:count], window, tolerance)
        if ok:
            return count, difference
    return None, difference


def flag_held(t, v, level, t0, t1):
    """True when v stays above level at every sample in [t0, t1] and at both ends."""
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"flag level {level} is not finite")
    if not (t0 < t1):
        raise MeasureError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s runs outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = v[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, v)
    return bool(np.all(inside > level) and np.all(ends > level))


def errors_after(errors, start, count):
    """The count errors whose REF edges come at or after start."""
    times, values = _error_values(errors)
    if not isinstance(count, (int, np.integer)) or isinstance(count, bool) or count < 1:
        raise MeasureError(f"count must be a number of errors, not {count!r}")
    if not math.isfinite(start):
        raise MeasureError(f"start time {start} is not finite")
    later = np.flatnonzero(times >= start)
    if later.size < count:
        raise MeasureError(f"{later.size} phase errors from {start:.6g} s, need {count}")
    chosen = later[:count]
    return list(zip(times[chosen].tolist(), values[chosen].tolist()))


def model_error_pct(measured, model, step, cycles=40):
    """100 * max |measured - model| / step, over two trajectories of cycles errors each."""
    try:
        measured = np.asarray(measured, dtype=float)
        model = np.asarray(model, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("trajectories must be sequences of numbers") from None
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool) or cycles < 1:
        raise MeasureError(f"cycles must be a count of errors, not {cycles!r}")
    if measured.ndim != 1 or model.ndim != 1:
        raise MeasureError("trajectories must be one-dimensional sequences")
    if measured.size != cycles or model.size != cycles:
        raise MeasureError(f"trajectories of {measured.size} and {model.size} errors, need {cycles} each")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a trajectory holds a value that is not finite")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"step must be positive, not {step}")
    return float(100.0 * np.max(np.abs(measured - model)) / step)


def next_edge(last, period, earliest):
    """First time last + k * period, k a whole number, at or after earliest."""
    for name, value in (("last edge", last), ("period", period), ("earliest time", earliest)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number, not {value!r}")
    if not (period > 0):
        raise MeasureError(f"period must be positive, not {period}")
    return last + period * max(0, math.ceil((earliest - last) / period - 1e-9))


# the specification's ten-cycle run on transistors

def edges_per_period(fb_rises, ck_rises):
    """Clock rises in each FB period (after one FB rise, up to and including the next)."""
    try:
        fb = np.asarray(fb_rises, dtype=float)
        ck = np.asarray(ck_rises, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("edge times must be numbers") from None
    if fb.ndim != 1 or ck.ndim != 1:
        raise MeasureError("edge times must be one-dimensional")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} FB rises, need at least 2 for one period")
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(ck))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(ck) <= 0):
        raise MeasureError("edge times must rise")
    return [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fb[:-1], fb[1:])]


def correction_toward_zero(errors_ps, tail=5, least_slope=0.1):
    """(right sign, slope in ps a cycle over the last tail errors): the sign is right when the
    errors move toward zero from the side of the first, by at least least_slope ps a cycle,
    and the last lies nearer zero than the first."""
    try:
        values = np.asarray(errors_ps, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("phase errors must be numbers") from None
    if not isinstance(tail, (int, np.integer)) or isinstance(tail, bool) or tail < 2:
        raise MeasureError(f"tail must be a count of at least 2 errors, not {tail!r}")
    if values.ndim != 1 or values.size < tail + 1:
        raise MeasureError(f"{values.size} phase errors, need more than {tail}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a phase error is not finite")
    first = float(values[0])
    if first == 0.0:
        raise MeasureError("the first phase error is zero, so no correction has a sign")
    slope = float(np.polyfit(np.arange(tail, dtype=float), values[-tail:], 1)[0])
    if not (math.isfinite(least_slope) and least_slope > 0):
        raise MeasureError(f"least slope must be positive, not {least_slope}")
    right = slope * first < 0 and abs(slope) >= least_slope and abs(float(values[-1])) < abs(first)
    return right, slope
