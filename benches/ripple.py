#!/usr/bin/env python3
"""Ripple bench: the ring's period-by-period frequency deviation under VDD ripple, open loop."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
from corner import environment, header_text, netlist_include, run_ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402

BANDS = ("low", "high")
WAVES = ("drive_low", "ckout_low", "vreg_low", "drive_high", "ckout_high", "vreg_high", "vref", "vdd")
SAVED = ("v(xbuf_low.drive)", "v(CKOUT_LOW)", "v(VREG_LOW)", "v(xbuf_high.drive)", "v(CKOUT_HIGH)",
         "v(VREG_HIGH)", "v(VREF)", "v(VDD)")

# Tones
# Every tone is an odd multiple of the base, so every second-order product (a sum, a
# difference or a double) is an even multiple and falls between two tones. One window of
# 1 / BASE holds whole periods of them all.
BASE = 200e6 / 21
MULTIPLES = (1, 3, 5, 7, 9, 11, 13, 15, 17, 19, 21)
# Phases that keep the sum of the eleven 10 mV tones within 34.6 mV of VDD, against 45 mV
# with Schroeder's phases and 110 mV with the tones in phase
PHASES = (4.877, 5.482, 5.115, 4.539, 2.818, 0.275, 3.606, 1.175, 2.475, 4.930, 5.951)
AMPLITUDE = 10e-3
SINGLE = 200e6

# Schedule
START = 3e-9
SINGLE_PERIODS = 4
SINGLE_SETTLE = 5e-9
WINDOW_SETTLE = 3e-9

# Three standard errors of a fitted amplitude must stay within half the specification's
# 0.05 %, or the fit can't tell a pass from a fail and gives no figure.
RESOLUTION = 0.05e-2 / 6
LEAST_PERIODS = 8
LEAST_EDGES = 6
BLOCKS = 10
LEAST_BLOCKS = 7

# Largest step and the simulator's pattern
HARMONICS = 4
# At ff, 0 C and wire 1 a step near 4 ps stalled Newton at a band driver's output, so ff runs
# near 2 ps, as the closed-loop decks do
STEP_TOP = {"tt": 4.0e-12, "ss": 4.0e-12, "ff": 2.0e-12}
PROBE_STOP = 7e-9
PROBE_FROM = 3e-9

# The control repeats the run without ripple at the fastest condition of each corner, where
# the ring has the fewest steps a cycle
CONTROL_AT = {"temp": 0.0, "wire": 1.0}


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} {text} is not finite")
    return value


# Ripple waveform

def tones():
    return tuple(k * BASE for k in MULTIPLES)


def multitone(u, phases=PHASES, multiples=MULTIPLES):
    """Sum of the tones in units of one tone's amplitude, at u seconds into their period."""
    u = np.asarray(u, dtype=float)
    return sum(np.sin(2 * math.pi * k * BASE * u + phase) for k, phase in zip(multiples, phases))


def multitone_peak(phases=PHASES, multiples=MULTIPLES, points=65536):
    u = np.arange(points) / (points * BASE)
    return float(np.max(np.abs(multitone(u, phases, multiples))))


def multitone_zero(phases=PHASES, multiples=MULTIPLES, points=65536):
    """Time into the period of the first rising zero crossing, so the sum starts from zero."""
    u = np.arange(points + 1) / (points * BASE)
    value = multitone(u, phases, multiples)
    found = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    if not found.size:
        raise MeasureError("the sum of the tones never crosses zero")
    k = int(found[0])
    return float(u[k] - value[k] * (u[k + 1] - u[k]) / (value[k + 1] - value[k]))


def schedule():
    """Times of the run: the single tone after the start, then the window of all tones."""
    single_start = START
    single_end = single_start + SINGLE_PERIODS / SINGLE
    window_start = single_end
    stop = window_start + WINDOW_SETTLE + 1 / BASE
    return {
        "single_start": single_start,
        "single_from": single_start + SINGLE_SETTLE,
        "single_end": single_end,
        "window_start": window_start,
        "window_from": window_start + WINDOW_SETTLE,
        "stop": stop,
    }


# The simulator's pattern

def folds(ring_hz, step, harmonics=HARMONICS):
    """Frequencies at which the first harmonics of a fixed step's pattern appear in periods.

    The error of an edge follows its phase against the step, so its m-th harmonic is
    sampled once a ring period and folds to |m / (step * f) - nearest integer| * f.
    """
    if not (ring_hz > 0 and step > 0):
        raise MeasureError(f"ring frequency {ring_hz} and step {step} must be positive")
    found = []
    for m in range(1, harmonics + 1):
        cycles = m / (step * ring_hz)
        found.append(abs(cycles - round(cycles)) * ring_hz)
    return found


def clearance(fold_hz, segments):
    """Least distance in bins from any fold to any tone, over (tones, bin) segments."""
    least = math.inf
    for frequencies, width in segments:
        for fold in fold_hz:
            for tone in frequencies:
                least = min(least, abs(fold - tone) / width)
    return least


def segments_of(plan):
    return ((tones(), BASE), ((SINGLE,), 1 / (plan["single_end"] - plan["single_from"])))


def steps(process):
    """Candidate steps, from the process's largest down by 1.25 %."""
    if process not in STEP_TOP:
        raise MeasureError(f"no largest step for process {process!r}")
    top = STEP_TOP[process]
    return tuple(round(top * (1 - k * 0.00005), 18) for k in range(251))


def choose_step(ring_hz, plan, candidates):
    """Largest step whose folds in every band clear every tone by the widest margin.

    Returns (step, clearance in bins). The margin is taken over the candidates and ties go
    to the larger step. A set where no candidate clears a bin gives no step.
    """
    if not ring_hz:
        raise MeasureError("no ring frequency to choose the step from")
    segments = segments_of(plan)
    best = None
    for step in sorted(candidates, reverse=True):
        margin = min(clearance(folds(f, step), segments) for f in ring_hz.values())
        if best is None or margin > best[1] + 1e-9:
            best = (step, margin)
    if best is None or best[1] <= 1:
        raise MeasureError("every step lets a fold of its pattern land within a bin of a tone")
    return best


def refuse_folds(ring_hz, step, frequencies, width, label):
    for fold in folds(ring_hz, step):
        for tone in frequencies:
            if abs(fold - tone) < width:
                raise MeasureError(
                    f"{label}: the step's pattern folds to {fold / 1e6:.2f} MHz, within a bin "
                    f"({width / 1e6:.2f} MHz) of the {tone / 1e6:.2f} MHz tone")


# Edges and fits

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
    """(mid-period times, frequencies) of successive edges."""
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


def mean_frequency(edges, start, end):
    """Ring frequency from a straight line through the edges in [start, end]."""
    inside = np.asarray(edges, dtype=float)
    inside = inside[(inside >= start) & (inside <= end)]
    period_frequencies(inside)
    if inside.size < LEAST_EDGES:
        raise MeasureError(f"{inside.size} edges in [{start:.3g}, {end:.3g}] s, need {LEAST_EDGES}")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1 / slope


def tone_fit(times, values, frequencies):
    """Least-squares fit of offset, drift and a sine at each frequency.

    Returns (offset, amplitudes, residual rms, amplitude standard errors), the offset taken
    at the middle of the window.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = [float(f) for f in frequencies]
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("fit times and values differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("fit input holds a value that is not finite")
    if not frequencies:
        raise MeasureError("no frequency to fit")
    if times.size < max(LEAST_PERIODS, 2 + 2 * len(frequencies) + 1):
        raise MeasureError(f"{times.size} periods in the window, too few for {len(frequencies)} tones")
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"ripple frequency must be positive, not {frequency}")
    span = times[-1] - times[0]
    if span * min(frequencies) < 0.75:
        raise MeasureError(f"the window holds {span * min(frequencies):.2f} periods of the lowest tone, need 0.75")

    middle = 0.5 * (times[0] + times[-1])
    columns = [np.ones_like(times), (times - middle) / span]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the fit is singular")
    residual = values - basis @ solution
    rms = float(np.sqrt(np.sum(residual ** 2) / max(times.size - basis.shape[1], 1)))
    covariance = np.linalg.inv(basis.T @ basis)

    # The simulator's period error follows the phase of its step against the cycle, a
    # pattern far above the tone that barely reaches its fit. So the noise is read from the
    # residual averaged over tenths of the tone's period (batch means), which keeps the slow
    # part that can pass for ripple.
    amplitudes, sigmas = [], []
    for index, frequency in enumerate(frequencies):
        amplitudes.append(float(math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])))
        block = np.floor((times - times[0]) * BLOCKS * frequency).astype(int)
        counts = np.bincount(block)
        sums = np.bincount(block, weights=residual)
        used = counts > 0
        blocks = int(np.count_nonzero(used))
        if blocks < LEAST_BLOCKS:
            raise MeasureError(f"{blocks} blocks of periods at {frequency / 1e6:.3g} MHz, need {LEAST_BLOCKS}")
        # terms the blocks can follow take their share of the freedom
        followed = 2 + 2 * sum(1 for other in frequencies if other < 0.5 * BLOCKS * frequency)
        slow = float(np.sum(sums[used] ** 2 / counts[used]) / max(blocks - followed, 1))
        variance = max(covariance[2 + 2 * index, 2 + 2 * index], covariance[3 + 2 * index, 3 + 2 * index])
        sigmas.append(math.sqrt(slow * variance))
    return float(solution[0]), amplitudes, rms, sigmas


def window_periods(edges, start, end):
    """(mid-period times, frequencies) of the periods wholly inside [start, end]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    return period_frequencies(inside)


def deviation(rising, falling, frequencies, start, end):
    """Relative deviations at the frequencies over one window.

    Returns (mean frequency, deviations, raw largest, residual, standard errors), all but
    the first relative to the mean. Periods between falling edges join those between
    rising edges, which halves the variance of the simulator's period noise in the fit.
    """
    parts = [window_periods(edges, start, end) for edges in (rising, falling)]
    times = np.concatenate([part[0] for part in parts])
    values = np.concatenate([part[1] for part in parts])
    order = np.argsort(times, kind="stable")
    t, f = times[order], values[order]
    offset, amplitudes, rms, sigmas = tone_fit(t, f, frequencies)
    if offset <= 0:
        raise MeasureError("fitted mean frequency is not positive")
    raw = float(np.max(np.abs(f / np.mean(f) - 1)))
    return (offset, [a / offset for a in amplitudes], raw, rms / offset, [s / offset for s in sigmas])


def ripple_amplitudes(t, v, frequencies, start, end):
    """Amplitudes of the sines at the frequencies in v over [start, end], from an even resampling."""
    t, v = measure._waveform(t, v)
    if not (t[0] <= start < end <= t[-1] + 1e-12):
        raise MeasureError(f"window [{start:.6g}, {end:.6g}] s runs outside the data")
    end = min(end, t[-1])
    # Even points, so the simulator's dense steps at the ring's edges weigh no more
    even = np.linspace(start, end, 8000)
    values = np.interp(even, t, v)
    columns = [np.ones_like(even), (even - even.mean()) / (end - start)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * even
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return [float(math.hypot(solution[2 + 2 * k], solution[3 + 2 * k])) for k in range(len(frequencies))]


def agree(single, window, label):
    """The single tone and the window's same tone must read alike within the resolution."""
    if abs(single - window) > RESOLUTION:
        raise MeasureError(
            f"{label}: the single tone reads {100 * single:.4f} % and the window "
            f"{100 * window:.4f} % at {SINGLE / 1e6:.0f} MHz, more than {100 * RESOLUTION:.4f} % apart")


def key(frequency):
    return f"{frequency / 1e6:.1f}".replace(".", "p")


def figures(waves, plan, step, control=False):
    """Figures in percent, by name. Raises where a window can't resolve the limit."""
    t = waves["vdd"][0]
    measure.reached(t, plan["stop"], 1e-12)
    windows = [("window", tones(), plan["window_from"], plan["stop"], BASE)]
    if not control:
        windows.append(("single", (SINGLE,), plan["single_from"], plan["single_end"],
                        1 / (plan["single_end"] - plan["single_from"])))

    results = {}
    worst = {"ring": 0.0, "ckout": 0.0}
    raw = {"ring": 0.0, "ckout": 0.0}
    noise = {"ring": 0.0, "ckout": 0.0}
    error = {"ring": 0.0, "ckout": 0.0}
    read = {}
    psrr = math.inf
    for band in BANDS:
        for name, signal, reference in (("ring", f"drive_{band}", f"vreg_{band}"),
                                        ("ckout", f"ckout_{band}", "vdd")):
            rising, falling = (crossings(t, waves[signal][1], waves[reference][1], edge)
                               for edge in ("rise", "fall"))
            for segment, frequencies, start, end, width in windows:
                label = f"{name} {band} {segment}"
                try:
                    mean, deviations, largest, rms, sigmas = deviation(rising, falling, frequencies, start, end)
                except MeasureError as failure:
                    raise MeasureError(f"{label}: {failure}") from None
                refuse_folds(mean, step, frequencies, width, label)
                if name == "ring":
                    results[f"{'control_' if control else ''}ring_{band}_{segment}_mhz"] = mean / 1e6
                for frequency, value, sigma in zip(frequencies, deviations, sigmas):
                    # CKOUT's figure is printed beside the row, with its own fit error
                    if name == "ring" and sigma > RESOLUTION:
                        raise MeasureError(
                            f"{label} at {frequency / 1e6:.1f} MHz: amplitude error {100 * sigma:.4f} % "
                            f"exceeds {100 * RESOLUTION:.4f} % (residual {100 * rms:.4f} %), "
                            f"the fit can't resolve the limit")
                    prefix = ("control_" if control else "") + ("" if name == "ring" else "ck_")
                    tag = "single_" if segment == "single" else ""
                    results[f"{prefix}{band}_{tag}{key(frequency)}_pct"] = 100 * value
                    worst[name] = max(worst[name], value)
                    error[name] = max(error[name], sigma)
                read[name, band, segment] = deviations
                raw[name] = max(raw[name], largest)
                noise[name] = max(noise[name], rms)

        if not control:
            agree(read["ring", band, "single"][0], read["ring", band, "window"][-1], f"ring {band}")
            for segment, frequencies, start, end, _ in windows:
                supply = ripple_amplitudes(t, waves["vdd"][1], frequencies, start, end)
                regulated = ripple_amplitudes(t, waves[f"vreg_{band}"][1], frequencies, start, end)
                for frequency, outer, inner in zip(frequencies, supply, regulated):
                    if outer <= 0 or inner <= 0:
                        raise MeasureError(f"no ripple on VDD or VREG at {frequency / 1e6:.1f} MHz")
                    psrr = min(psrr, 20 * math.log10(outer / inner))
                if segment == "window":
                    results[f"vreg_{band}_{key(SINGLE)}_mv"] = 1e3 * regulated[-1]
            if band == BANDS[0]:
                vref = ripple_amplitudes(t, waves["vref"][1], (SINGLE,), plan["window_from"], plan["stop"])
                results[f"vref_{key(SINGLE)}_mv"] = 1e3 * vref[0]

    if control:
        # Without ripple every tone must read below a third of the resolution
        results["control_max_pct"] = 100 * worst["ring"]
        results["ck_control_max_pct"] = 100 * worst["ckout"]
        if worst["ring"] >= RESOLUTION / 3:
            raise MeasureError(
                f"the control without ripple reads {100 * worst['ring']:.4f} %, not below a third of "
                f"the resolution ({100 * RESOLUTION / 3:.4f} %)")
        return results

    results["dev_max_pct"] = 100 * worst["ring"]
    results["ckout_dev_max_pct"] = 100 * worst["ckout"]
    results["single_max_pct"] = 100 * max(read["ring", band, "single"][0] for band in BANDS)
    results["ck_single_max_pct"] = 100 * max(read["ckout", band, "single"][0] for band in BANDS)
    results["raw_max_pct"] = 100 * raw["ring"]
    results["ckout_raw_max_pct"] = 100 * raw["ckout"]
    results["noise_pct"] = 100 * noise["ring"]
    results["ckout_noise_pct"] = 100 * noise["ckout"]
    results["fit_error_pct"] = 100 * error["ring"]
    results["ckout_fit_error_pct"] = 100 * error["ckout"]
    results["psrr_min_db"] = psrr
    return results


# Decks

# The static drivers are the kit's schematic inverter, since the extracted view's milliohm
# segments stall Newton at a 4 ps step.
DRIVER = "INVx1_ASAP7_75t_R"

def drivers():
    """Static band and code inputs: a bit is high where its inverter's input is grounded."""
    bits = {"L": [0, 1, 1, 1, 1, 1, 1, 1], "H": [0] * 8, "D": [1, 1, 1, 1, 1, 1, 1, 0]}
    lines = []
    for prefix, levels in bits.items():
        for index, low in enumerate(levels):
            node = f"{prefix}{index}"
            lines.append(f"X{node.lower()} 0 VDD {'VDD' if low else '0'} {node} {DRIVER}")
            lines.append(f"Cw_{node.lower()} {node} 0 {{1f*wire}}")
    return lines


def supply(plan, amplitude):
    if amplitude == 0:
        return ["Vsupply VDD 0 {vdd}"]
    zero = multitone_zero()
    terms = " + ".join(f"sin({2 * math.pi * k * BASE:.10e}*(time-{plan['window_start'] - zero:.10e})+{phase})"
                       for k, phase in zip(MULTIPLES, PHASES))
    single = f"sin({2 * math.pi * SINGLE:.10e}*(time-{plan['single_start']:.10e}))"
    return [
        f"Bsupply VDD 0 V = vdd + {amplitude}*("
        f"(time >= {plan['single_start']:.10e} && time < {plan['single_end']:.10e} ? {single} : 0)",
        f"+ + (time >= {plan['window_start']:.10e} ? ({terms}) : 0))",
    ]


BODY = """
* Shared bias and DAC
xbias VDD 0 VDD NB VREFL VREFH sadring_bias
xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac

* lowest band
xldo_low VDD 0 VDD NB VREF VREG_LOW sadring_ldo
xdco_low VREG_LOW 0 L0 L1 L2 L3 L4 L5 L6 L7 OSC_LOW sadring_dco
xbuf_low VDD VREG_LOW 0 OSC_LOW CKOUT_LOW CKDIV_LOW sadring_buf
Cfabric_low CKOUT_LOW 0 {50f*cfac}
Nload_low_p ckload_low CKDIV_LOW VDD VDD pmos_slvt l=20n nfin=3
Nload_low_n ckload_low CKDIV_LOW 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_low ckload_low 0 {0.15f*wire}

* highest band
xldo_high VDD 0 VDD NB VREF VREG_HIGH sadring_ldo
xdco_high VREG_HIGH 0 H0 H1 H2 H3 H4 H5 H6 H7 OSC_HIGH sadring_dco
xbuf_high VDD VREG_HIGH 0 OSC_HIGH CKOUT_HIGH CKDIV_HIGH sadring_buf
Cfabric_high CKOUT_HIGH 0 {50f*cfac}
Nload_high_p ckload_high CKDIV_HIGH VDD VDD pmos_slvt l=20n nfin=3
Nload_high_n ckload_high CKDIV_HIGH 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_high ckload_high 0 {0.15f*wire}

* Ring start
* With two regulators the operating point needs these hints and a 1 Tohm shunt on every node
.nodeset v(NB)=0.33 v(VREFL)=0.38 v(VREFH)=0.50 v(VREF)=0.44 v(VREG_LOW)=0.44 v(VREG_HIGH)=0.44 v(xbias.vxf)=0.385
.nodeset v(xbuf_low.bias)=0.35 v(xbuf_low.shifted)=0.35 v(xbuf_high.bias)=0.35 v(xbuf_high.shifted)=0.35
.ic v(xdco_low.ring0)=0 v(xdco_low.ring1)=0.15 v(xdco_low.ring2)=0.3 v(xbuf_low.drive)=0.26
.ic v(xdco_high.ring0)=0 v(xdco_high.ring1)=0.15 v(xdco_high.ring2)=0.3 v(xbuf_high.drive)=0.26
"""


def deck(env, title, plan, step, stop, amplitude, waves_file):
    """Both rings at mid code, in the lowest and highest band, on one bias and one DAC.

    The DAC takes most of every time point, so the two rings share it and it drives two
    regulator inputs where the product has one. At tt that raised VREF's ripple at
    200 MHz by about 5 % and the figure by about 4 %, so the figure errs high.
    """
    lines = [
        f"* {title}",
        header_text(env),
        netlist_include(env),
        ".option method=trap itl1=500 klu rshunt=1e12",
        *kit_cells.schematic_cells([DRIVER]),
        "",
        "* Supply",
        *supply(plan, amplitude),
        "",
        "* Band and code drivers",
        *drivers(),
        BODY,
        ".control",
        "set noaskquit",
        "set wr_singlescale=false",
        "set wr_vecnames=false",
        f"save {' '.join(SAVED)}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "rusage time",
        "let tlast = time[length(time) - 1]",
        "let points = length(time)",
        "echo ripple_stop = $&tlast",
        "echo ripple_points = $&points",
        f"wrdata {waves_file} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_values(text):
    values = {}
    for line in text.splitlines():
        if match := re.match(r"^\s*ripple_(stop|points)\s*=\s*(\S+)\s*$", line):
            values[match[1]] = _number(match[2], f"ripple_{match[1]}")
    for name in ("stop", "points"):
        if name not in values:
            raise MeasureError(f"the run's log gives no ripple_{name}")
    return values


def simulate(env, name, plan, step, stop, amplitude):
    folder = env["dir"]
    path = folder / f"{name}.sp"
    path.write_text(deck(env, f"ripple bench, {name}", plan, step, stop, amplitude, f"{name}_waves.txt"))
    text, _, cpu = run_ngspice(path, folder / f"{name}.log")
    values = run_values(text)
    measure.reached([values["stop"]], stop, 1e-12)
    waves = measure.read_wrdata(folder / f"{name}_waves.txt", WAVES)
    measure.reached(waves["vdd"][0], stop, 1e-12)
    return waves, cpu, values["points"]


def probe_frequencies(waves):
    """Ring frequency in each band without ripple, for the step's choice."""
    t = waves["vdd"][0]
    found = {}
    for band in BANDS:
        edges = crossings(t, waves[f"drive_{band}"][1], waves[f"vreg_{band}"][1], "rise")
        found[band] = mean_frequency(edges, PROBE_FROM, PROBE_STOP)
    return found


def is_control(env):
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    return math.isclose(env["temp"], CONTROL_AT["temp"]) and math.isclose(wire, CONTROL_AT["wire"])


def main():
    env = environment()
    plan = schedule()

    # Ring frequencies without ripple at the largest step, for the step's choice
    candidates = steps(os.environ.get("SIGNOFF_PROCESS", ""))
    waves, cpu, _ = simulate(env, "probe", plan, candidates[0], PROBE_STOP, 0.0)
    ring_hz = probe_frequencies(waves)
    step, margin = choose_step(ring_hz, plan, candidates)
    for band, frequency in ring_hz.items():
        print(f"probe_{band}_ghz = {frequency / 1e9:.6f}")
    print(f"step_ps = {step * 1e12:.4f}")
    print(f"fold_margin_bins = {margin:.2f}")

    waves, spent, points = simulate(env, "ripple", plan, step, plan["stop"], AMPLITUDE)
    cpu += spent
    values = figures(waves, plan, step)
    values["points"] = points
    if is_control(env):
        waves, spent, _ = simulate(env, "control", plan, step, plan["stop"], 0.0)
        cpu += spent
        values.update(figures(waves, plan, step, control=True))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, MeasureError) as failure:
        print(f"ripple bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
