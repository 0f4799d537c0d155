"""Ripple bench figures: the ring's period-by-period frequency deviation under VDD ripple."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BANDS = ("low", "high")
FREQUENCIES_MHZ = (10, 20, 50, 100, 150, 200)
WAVES = ("drive_low", "ckout_low", "vreg_low", "drive_high", "ckout_high", "vreg_high", "vref", "vdd")

# Three standard errors of the fitted amplitude must stay within half the specification's
# 0.05 %, or the fit can't tell a pass from a fail and gives no figure.
RESOLUTION = 0.05e-2 / 6
LEAST_PERIODS = 8
BLOCKS = 10
LEAST_BLOCKS = 7

_SEGMENT = re.compile(r"^ripple segment (\w+) (\S+) (\S+) (\S+)\s*$")
_VALUE = re.compile(r"^ripple (stop|settle|amplitude) (\S+)\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} {text} is not finite")
    return value


def parse_schedule(text):
    """(stop, settle, [(band, frequency, start, end)]) from the deck's 'ripple ...' lines."""
    values, segments = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("ripple "):
            continue
        if match := _SEGMENT.match(line):
            band = match[1]
            if band not in BANDS:
                raise MeasureError(f"segment of unknown band '{band}'")
            frequency, start, end = (_number(match[k], f"segment {name}")
                                     for k, name in ((2, "frequency"), (3, "start"), (4, "end")))
            if not (frequency > 0 and end > start >= 0):
                raise MeasureError(f"segment '{line}' has no positive frequency or span")
            segments.append((band, frequency, start, end))
        elif match := _VALUE.match(line):
            if match[1] in values:
                raise MeasureError(f"'ripple {match[1]}' is given twice")
            values[match[1]] = _number(match[2], match[1])
        else:
            raise MeasureError(f"unparsed schedule line '{line}'")

    for name in ("stop", "settle", "amplitude"):
        if name not in values:
            raise MeasureError(f"the schedule gives no '{name}'")
    if not segments:
        raise MeasureError("the schedule lists no segment")
    # Both bands run at once, so each band's segments follow one another on their own
    for band in BANDS:
        own = [segment for segment in segments if segment[0] == band]
        for (_, _, _, end), (_, _, start, _) in zip(own, own[1:]):
            if not math.isclose(start, end, rel_tol=1e-5, abs_tol=1e-15):
                raise MeasureError(f"segments of band {band} are not contiguous at {end:.6g} s")
    if max(end for _, _, _, end in segments) > values["stop"] * (1 + 1e-5):
        raise MeasureError("a segment ends after the run")
    if values["settle"] < 0:
        raise MeasureError("settling time is negative")

    for band in BANDS:
        given = {round(frequency / 1e6, 3) for name, frequency, _, _ in segments if name == band}
        missing = [f for f in FREQUENCIES_MHZ if f not in given]
        if missing:
            raise MeasureError(f"band {band} has no segment at {missing} MHz")
    seen = [(band, round(frequency)) for band, frequency, _, _ in segments]
    if len(set(seen)) != len(seen):
        raise MeasureError("a band repeats a ripple frequency")
    return values["stop"], values["settle"], segments


def crossings(t, v, reference, edge="rise", share=0.5):
    """Crossings of v through share * reference on the given edge, both sampled at t.

    Each crossing is refined on the cubic through the two samples either side, so the
    period error stays well below that of a straight line between the samples.
    """
    t, v = measure._waveform(t, v)
    _, reference = measure._waveform(t, reference)
    if edge == "rise":
        difference = v - share * reference
    elif edge == "fall":
        difference = share * reference - v
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    found = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    edges = []
    for k in found:
        lo, hi = t[k], t[k + 1]
        linear = lo + (0 - difference[k]) / (difference[k + 1] - difference[k]) * (hi - lo)
        if k < 1 or k + 2 >= t.size or np.any(np.diff(t[k - 1:k + 3]) <= 0):
            edges.append(linear)
            continue
        scale = hi - lo
        coefficients = np.polyfit((t[k - 1:k + 3] - lo) / scale, difference[k - 1:k + 3], 3)
        roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        edges.append(lo + roots[0] * scale if len(roots) == 1 else linear)
    return np.array(edges, dtype=float)


def period_frequencies(edges):
    """(mid-period times, frequencies) of successive rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("need at least two edges for a period")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edges do not increase")
    median = float(np.median(periods))
    odd = np.flatnonzero((periods < 0.5 * median) | (periods > 1.5 * median))
    if odd.size:
        index = int(odd[0])
        raise MeasureError(f"period {periods[index]:.4g} s at {edges[index]:.6g} s is far from "
                           f"the median {median:.4g} s (runt or missing edge)")
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / periods


def sine_fit(times, values, frequency):
    """Least-squares fit of offset, drift and a sine at the given frequency.

    Returns (offset, amplitude, residual rms, amplitude standard error), the offset taken
    at the middle of the window.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("fit times and values differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("fit input holds a value that is not finite")
    if times.size < LEAST_PERIODS:
        raise MeasureError(f"{times.size} periods in the window, need at least {LEAST_PERIODS}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"ripple frequency must be positive, not {frequency}")
    span = times[-1] - times[0]
    if span * frequency < 0.75:
        raise MeasureError(f"the window holds {span * frequency:.2f} ripple periods, need 0.75")

    middle = 0.5 * (times[0] + times[-1])
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), (times - middle) / span,
                             np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 4:
        raise MeasureError("the fit is singular")
    residual = values - basis @ solution
    rms = float(np.sqrt(np.sum(residual ** 2) / max(times.size - 4, 1)))

    # The simulator's period error follows the phase of its fixed step against the cycle,
    # a pattern far above the ripple frequency that barely reaches the fit. So the noise
    # is read from the residual averaged over tenths of a ripple period (batch means),
    # which keeps the slow part that can pass for ripple.
    block = np.floor((times - times[0]) * BLOCKS * frequency).astype(int)
    counts = np.bincount(block)
    sums = np.bincount(block, weights=residual)
    used = counts > 0
    if np.count_nonzero(used) < LEAST_BLOCKS:
        raise MeasureError(f"{np.count_nonzero(used)} blocks of periods, need {LEAST_BLOCKS} to read the noise")
    slow = float(np.sum(sums[used] ** 2 / counts[used]) / max(np.count_nonzero(used) - 4, 1))
    covariance = np.linalg.inv(basis.T @ basis)
    sigma = math.sqrt(slow * max(covariance[2, 2], covariance[3, 3]))
    return float(solution[0]), float(math.hypot(solution[2], solution[3])), rms, sigma


def window_periods(edges, start, end):
    """(mid-period times, frequencies) of the periods wholly inside [start, end]."""
    inside = edges[(edges >= start) & (edges <= end)]
    return period_frequencies(inside)


def deviation(rising, falling, ripple, start, end):
    """Relative deviation of one window: (fitted, raw largest, residual, standard error).

    Periods between falling edges join those between rising edges, which halves the
    variance of the simulator's period noise in the fit.
    """
    parts = [window_periods(edges, start, end) for edges in (rising, falling)]
    times = np.concatenate([part[0] for part in parts])
    frequencies = np.concatenate([part[1] for part in parts])
    order = np.argsort(times, kind="stable")
    t, f = times[order], frequencies[order]
    offset, amplitude, rms, sigma = sine_fit(t, f, ripple)
    if offset <= 0:
        raise MeasureError("fitted mean frequency is not positive")
    raw = float(np.max(np.abs(f / np.mean(f) - 1)))
    return amplitude / offset, raw, rms / offset, sigma / offset


def ripple_amplitude(t, v, frequency, start, end):
    """Amplitude of the sine at frequency in v over [start, end], from an even resampling."""
    t, v = measure._waveform(t, v)
    if not (t[0] <= start < end <= t[-1] + 1e-12):
        raise MeasureError(f"window [{start:.6g}, {end:.6g}] s runs outside the data")
    end = min(end, t[-1])
    # Even points, so the simulator's dense steps at the ring's edges weigh no more
    even = np.linspace(start, end, 4000)
    values = np.interp(even, t, v)
    angle = 2 * math.pi * frequency * even
    basis = np.column_stack([np.ones_like(even), (even - even.mean()) / (end - start),
                             np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(math.hypot(solution[2], solution[3]))


def figures(waves, stop, settle, segments):
    """Figures in percent, by name. Raises where a window can't resolve the limit."""
    t = waves["vdd"][0]
    measure.reached(t, stop, 1e-12)
    series = {}
    for band in BANDS:
        for name, signal, reference in (("ring", f"drive_{band}", f"vreg_{band}"),
                                        ("ckout", f"ckout_{band}", "vdd")):
            series[band, name] = tuple(crossings(t, waves[signal][1], waves[reference][1], edge)
                                       for edge in ("rise", "fall"))

    results = {}
    worst = {"ring": 0.0, "ckout": 0.0}
    raw = {"ring": 0.0, "ckout": 0.0}
    noise = {"ring": 0.0, "ckout": 0.0}
    error = {"ring": 0.0, "ckout": 0.0}
    psrr = math.inf
    for band, ripple, start, end in segments:
        key = f"{'lo' if band == 'low' else 'hi'}{round(ripple / 1e6)}"
        supply = ripple_amplitude(t, waves["vdd"][1], ripple, start + settle, end)
        regulated = ripple_amplitude(t, waves[f"vreg_{band}"][1], ripple, start + settle, end)
        if supply <= 0 or regulated <= 0:
            raise MeasureError(f"no ripple on VDD or VREG at {key} MHz")
        results[f"vreg_{key}_mv"] = 1e3 * regulated
        psrr = min(psrr, 20 * math.log10(supply / regulated))
        shared = f"vref_{round(ripple / 1e6)}_mv"
        if shared not in results:
            results[shared] = 1e3 * ripple_amplitude(t, waves["vref"][1], ripple, start + settle, end)
        for name in ("ring", "ckout"):
            rising, falling = series[band, name]
            try:
                fitted, largest, rms, sigma = deviation(rising, falling, ripple, start + settle, end)
            except MeasureError as failure:
                raise MeasureError(f"{name} at {key} MHz: {failure}") from None
            # CKOUT's figure is printed beside the row, with its own fit error
            if name == "ring" and sigma > RESOLUTION:
                raise MeasureError(
                    f"{name} at {key} MHz: amplitude error {100 * sigma:.4f} % exceeds "
                    f"{100 * RESOLUTION:.4f} % (residual {100 * rms:.4f} %), the fit can't resolve the limit")
            label = key if name == "ring" else f"ck_{key}"
            results[f"{label}_pct"] = 100 * fitted
            worst[name] = max(worst[name], fitted)
            raw[name] = max(raw[name], largest)
            noise[name] = max(noise[name], rms)
            error[name] = max(error[name], sigma)

    results["dev_max_pct"] = 100 * worst["ring"]
    results["ckout_dev_max_pct"] = 100 * worst["ckout"]
    results["raw_max_pct"] = 100 * raw["ring"]
    results["ckout_raw_max_pct"] = 100 * raw["ckout"]
    results["noise_pct"] = 100 * noise["ring"]
    results["ckout_noise_pct"] = 100 * noise["ckout"]
    results["fit_error_pct"] = 100 * error["ring"]
    results["psrr_min_db"] = psrr
    results["ckout_fit_error_pct"] = 100 * error["ckout"]
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as failure:
            raise MeasureError(f"{log}: cannot read ({failure})") from None
        stop, settle, segments = parse_schedule(text)
        waves = measure.read_wrdata(folder / "ripple_waves.txt", WAVES)
        values = figures(waves, stop, settle, segments)
    except MeasureError as failure:
        print(f"error: {failure}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
