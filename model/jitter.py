"""Random-jitter estimate from .noise at the ring's bias points and its impulse sensitivity."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from corner import SpiceError, deck_start, environment, run_ngspice  # noqa: E402
from measure import MeasureError, crossings, read_wrdata, reached  # noqa: E402

REF_HZ = 500e6
RATIOS = (4, 8)
BAND_LOW_HZ = 1e6
BAND_HIGH_HZ = 250e6
REFERENCE_FLOOR_DBC = -150.0
RING_NODES = 3

# kicks: one ring node, fixed times, phases spread over the cycle
KICK_COUNT = 24
KICK_SPACING_CYCLES = 4
KICK_SETTLE_CYCLES = 1.5
KICK_CHARGE_C = 1.0e-15
KICK_WIDTH_S = 2.0e-12
START_SETTLE_S = 1.5e-9
STEPS_PER_CYCLE = 200

NOISE_FREQUENCIES_HZ = (1e6, 1e7, 1e8, 1e9)
GRID_POINTS = 400

LOOP_LATENCY = 2
DESIGN_BANDWIDTH_HZ = 20e6

SOURCES = ("ring_thermal", "ring_flicker", "tdc", "sigma_delta", "vreg", "reference")
REFERENCE_LIKE = ("tdc", "reference")


class JitterError(RuntimeError):
    pass


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


# Spectra and integration

def frequency_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate_rms(f, psd):
    """Root of the trapezoid integral of a one-sided PSD over its own frequency grid."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise JitterError("spectrum needs matching one-dimensional frequency and PSD arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise JitterError("spectrum holds a value that is not finite")
    if np.any(np.diff(f) <= 0):
        raise JitterError("spectrum frequencies must rise")
    if np.any(psd < 0):
        raise JitterError("spectrum has a negative density")
    return math.sqrt(float(_trapezoid(psd, f)))


def sampled_white_psd(f, variance, rate=REF_HZ):
    """One-sided PSD (s^2/Hz) of white timing noise of the given variance a sample."""
    return np.full_like(np.asarray(f, dtype=float), variance * 2 / rate)


def phase_noise_dbc(timing_psd, carrier_hz):
    """L(f) in dBc/Hz from a one-sided timing PSD in s^2/Hz."""
    phase_psd = np.asarray(timing_psd) * (2 * math.pi * carrier_hz) ** 2
    return 10 * np.log10(phase_psd / 2)


def timing_psd_from_dbc(dbc, carrier_hz):
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * math.pi * carrier_hz) ** 2


# Loop

def logic_gains(rtl_dir=ROOT / "rtl"):
    """Kp (codes a step), Ki (codes a step an update) and the calibrated ring gain (steps an update a code)."""
    text = (Path(rtl_dir) / "sadring_acquisition.sv").read_text()
    found = {}
    for name in ("PRESET_KP", "PRESET_KI", "GAIN_NOMINAL"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise JitterError(f"sadring_acquisition has no parameter {name}")
        found[name] = int(match.group(1))
    # Kp is Q4.4, Ki in 1/1024 code, and the gain calibration scales both so that the ring's
    # measured gain reads GAIN_NOMINAL/256 steps an update a code
    return {"kp": found["PRESET_KP"] / 16, "ki": found["PRESET_KI"] / 1024,
            "ring_gain": found["GAIN_NOMINAL"] / 256}


def open_loop(f, gain, integral_ratio, latency=LOOP_LATENCY, period=1 / REF_HZ):
    """Loop gain L(z) of the sampled PI loop.

    The code computed from the error of update k first moves the edge of update k + latency.
    The logic reads the TDC half a period after REF and the regulator follows within about a
    nanosecond, so the code changes the ring near the next REF edge: latency 2.
    """
    z = np.exp(2j * math.pi * np.asarray(f, dtype=float) * period)
    accumulate = 1 / (1 - 1 / z)
    return gain * (1 + integral_ratio * accumulate) * z ** (-latency) * accumulate


def transfers(f, gain, integral_ratio, latency=LOOP_LATENCY, period=1 / REF_HZ):
    """|H|^2 (reference to output) and |1 - H|^2 (ring to output)."""
    loop = open_loop(f, gain, integral_ratio, latency, period)
    low = loop / (1 + loop)
    return np.abs(low) ** 2, np.abs(1 - low) ** 2


def loop_figures(gain, integral_ratio, latency=LOOP_LATENCY, period=1 / REF_HZ):
    f = np.logspace(5, math.log10(0.5 / period), 4000)
    low, _ = transfers(f, gain, integral_ratio, latency, period)
    db = 10 * np.log10(low)
    below = np.flatnonzero(db < -3)
    if below.size == 0:
        raise JitterError("closed loop never falls 3 dB below its low-frequency gain")
    return float(f[below[0]]), float(db.max())


def gain_for_bandwidth(bandwidth, integral_ratio, latency=LOOP_LATENCY, period=1 / REF_HZ):
    """Proportional loop gain that puts the closed loop's -3 dB point at bandwidth."""
    low, high = 1e-3, 1.0
    if not loop_figures(low, integral_ratio, latency, period)[0] < bandwidth < \
            loop_figures(high, integral_ratio, latency, period)[0]:
        raise JitterError(f"no loop gain from {low} to {high} gives {bandwidth / 1e6:.1f} MHz")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if loop_figures(middle, integral_ratio, latency, period)[0] < bandwidth:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Ring operating point from the fitted parameters

def _field(params, key):
    if key not in params:
        raise JitterError(f"parameters lack {key}")
    return params[key]


def operating_point(params, ratio):
    """Band, VREG, DAC code and gains that put the ring at ratio x 500 MHz nearest mid-code."""
    target = ratio * REF_HZ
    grid = np.asarray(_field(params, "dco_vreg_v"), dtype=float)
    table = np.asarray(_field(params, "dco_f_ghz"), dtype=float) * 1e9
    low, high = float(_field(params, "dac_vrefl_v")), float(_field(params, "dac_vrefh_v"))
    lsb = float(params.get("dac_lsb_v", (high - low) / 256))
    offset = float(params.get("ldo_offset_v", 0.0))
    if grid.ndim != 1 or grid.size < 3 or table.shape != (8, grid.size):
        raise JitterError(f"ring fit must hold 8 bands on a VREG grid, not {table.shape}")
    if np.any(np.diff(grid) <= 0) or not (high > low and lsb > 0):
        raise JitterError("VREG grid or DAC range out of order")

    middle = low + 128 * lsb + offset
    best = None
    for band in range(8):
        log_f = np.log(table[band])
        if np.any(np.diff(log_f) <= 0):
            raise JitterError(f"band {band}: frequency does not rise with VREG")
        if not log_f[0] <= math.log(target) <= log_f[-1]:
            continue
        vreg = float(np.interp(math.log(target), log_f, grid))
        code = (vreg - offset - low) / lsb
        if not 0 <= code <= 255:
            continue
        if best is None or abs(vreg - middle) < abs(best[1] - middle):
            best = (band, vreg, code)
    if best is None:
        raise JitterError(f"no band reaches {target / 1e9:.1f} GHz inside the DAC range")

    band, vreg, code = best
    fit = np.polyfit(grid, np.log(table[band]), 2)
    sensitivity = float(np.polyval(np.polyder(fit), vreg))
    return {"ratio": ratio, "f_hz": target, "band": band, "vreg_v": vreg, "code": int(round(code)),
            "vreg_sensitivity_per_v": sensitivity, "code_gain": sensitivity * lsb}


# Impulse sensitivity from kicks

def kick_times(period):
    start = START_SETTLE_S + 2 * period
    return np.array([start + k * KICK_SPACING_CYCLES * period + (k / KICK_COUNT) * period
                     for k in range(KICK_COUNT)])


def phase_shifts(edge_classes, kicks, period_guess, start=0.0, settle_cycles=KICK_SETTLE_CYCLES):
    """Phases (cycles after a rising edge of the first class) and edge shifts (s) of every kick.

    edge_classes holds one sorted array of crossing times for each node and edge, from start
    on, and the fit shares the period and each segment's time offset among them. Edges are
    counted, so a runt or a missed edge leaves a residual and fails. A positive shift means
    later edges.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must rise, at least two of them")
    if not edge_classes:
        raise JitterError("no edges")
    bounds = np.concatenate(([start], kicks, [np.inf]))
    edge_classes = [np.asarray(edges, dtype=float) for edges in edge_classes]
    edge_classes = [edges[edges > start] for edges in edge_classes]
    if any(edges.size < 2 for edges in edge_classes):
        raise JitterError("an edge class has fewer than two edges")
    reference = float(edge_classes[0][0])

    rows, times = [], []
    segments = kicks.size + 1
    columns = 1 + segments + len(edge_classes) - 1
    for index, edges in enumerate(edge_classes):
        if np.any(np.diff(edges) <= 0):
            raise JitterError(f"edge class {index}: times do not rise")
        for segment in range(segments):
            opened = bounds[segment] + settle_cycles * period_guess if segment else start
            inside = np.flatnonzero((edges > opened) & (edges < bounds[segment + 1]))
            if inside.size < 2:
                raise JitterError(f"edge class {index}: {inside.size} settled edges in segment {segment}")
            for count in inside:
                edge = edges[count]
                row = np.zeros(columns)
                row[0] = count
                row[1 + segment] = 1
                if index:
                    row[segments + index] = 1
                rows.append(row)
                times.append(edge - reference)
    matrix, times = np.array(rows), np.array(times)
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < columns:
        raise JitterError("edge fit is singular")
    residual = times - matrix @ solution
    period = float(solution[0])
    if abs(period / period_guess - 1) > 0.2:
        raise JitterError(f"fitted period {period:.4g} s is far from {period_guess:.4g} s")
    if np.max(np.abs(residual)) > 0.05 * period:
        raise JitterError("edges do not follow one period between kicks (runt, missed edge or unsettled kick)")

    offsets = solution[1:1 + segments] + reference
    shifts = np.diff(offsets)
    phases = np.mod((kicks - offsets[:-1]) / period, 1.0)
    return phases, shifts, period


def isf_from_shifts(shifts, period, charge):
    """Gamma/q_max (1/C): an injected charge that makes the edges late retards the phase."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / period / charge


def cycle_mean(phases, values):
    """Mean over one cycle of samples at the given phases (0..1), trapezoid rule with wrap-around."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    p = np.concatenate((phases[order], [phases[order][0] + 1]))
    v = np.concatenate((values[order], [values[order][0]]))
    return float(_trapezoid(v, p))


# ngspice decks

def _sparse_deck(env, title):
    """A deck start without KLU, which breaks .noise in ngspice."""
    lines = deck_start(env, title).splitlines()
    lines = [re.sub(r"\s+klu\b", "", line, flags=re.IGNORECASE) if line.lower().startswith(".option") else line
             for line in lines]
    if any(line.lower().startswith(".option") and "klu" in line.lower() for line in lines):
        raise JitterError("deck start still selects KLU")
    return "\n".join(lines) + "\n"


def _ring_lines(env, op):
    vdd = env["vdd"]
    lines = ["Vsupply VDD 0 {vdd}", "Venable EN 0 {vdd}"]
    lines += [f"Vb{k} B{k} 0 {vdd if k <= op['band'] else 0}" for k in range(8)]
    lines += [
        "xdco VREG 0 B0 B1 B2 B3 B4 B5 B6 B7 OSC sadring_dco",
        "xbuf VDD VREG 0 OSC CKOUT CKDIV sadring_buf",
        "Cfabric CKOUT 0 {50f*cfac}",
        "Nload_p ckload CKDIV VDD VDD pmos_slvt l=20n nfin=3",
        "Nload_n ckload CKDIV 0 0 nmos_slvt l=20n nfin=3",
        "Cw_ckload ckload 0 {0.15f*wire}",
    ]
    return lines


def _check_log(text, stop_s, name):
    match = re.findall(r"^\s*stop_reached\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match or float(match[-1]) < stop_s * (1 - 1e-6):
        raise JitterError(f"{name}: run did not reach {stop_s:.4g} s")


def isf_run(env, op, folder):
    """One transient with the kicks; returns kick phases, shifts per coulomb, and bias points."""
    period = 1 / op["f_hz"]
    kicks = kick_times(period)
    stop = kicks[-1] + (KICK_SPACING_CYCLES + 1) * period
    points = ["0 0"]
    for t in kicks:
        points.append(f"{t:.6e} 0 {t + KICK_WIDTH_S / 2:.6e} {2 * KICK_CHARGE_C / KICK_WIDTH_S:.6e} "
                      f"{t + KICK_WIDTH_S:.6e} 0")
    deck = deck_start(env, f"sadring jitter: ring kicks at N = {op['ratio']}")
    deck += "\n".join(_ring_lines(env, op) + [
        f"Vreg VREG 0 {op['vreg_v']:.6f}",
        f"Ikick 0 xdco.ring0 pwl({' '.join(points)})",
        ".nodeset v(xbuf.bias)=0.333 v(xbuf.shifted)=0.333",
        ".ic v(xdco.ring0)=0 v(xdco.ring1)=0.15 v(xdco.ring2)=0.3",
        ".control",
        "save v(xdco.ring0) v(xdco.ring1) v(xdco.ring2)",
        f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}",
        "let stop_reached = time[length(time) - 1]",
        "print stop_reached",
        f"wrdata ring_n{op['ratio']}.txt v(xdco.ring0) v(xdco.ring1) v(xdco.ring2)",
        ".endc", ".end", ""])
    path = folder / f"kicks_n{op['ratio']}.sp"
    path.write_text(deck)
    text, _, cpu = run_ngspice(path, folder / f"kicks_n{op['ratio']}.log")
    _check_log(text, stop, path.name)

    try:
        waves = read_wrdata(folder / f"ring_n{op['ratio']}.txt", ["ring0", "ring1", "ring2"])
        reached(waves["ring0"][0], stop, period / 10)
        level = op["vreg_v"] / 2
        classes = [crossings(*waves[name], level, edge) for name in ("ring0", "ring1", "ring2")
                   for edge in ("rise", "fall")]
    except MeasureError as error:
        raise JitterError(f"{path.name}: {error}") from None
    centres = kicks + KICK_WIDTH_S / 2
    phases, shifts, measured = phase_shifts(classes, centres, period, start=START_SETTLE_S)
    isf = isf_from_shifts(shifts, measured, KICK_CHARGE_C)

    t, _ = waves["ring0"]
    bias = [tuple(float(np.interp(k, t, waves[name][1])) for name in ("ring0", "ring1", "ring2"))
            for k in kicks]
    (folder / f"ring_n{op['ratio']}.txt").unlink()
    return {"phases": phases, "isf_per_c": isf, "period_s": measured, "bias": bias, "cpu_s": cpu}


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise JitterError(f"{path}: cannot read ({error})") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise JitterError(f"{path}: raw header lacks its counts") from None
    if "complex" in header.get("Flags", ""):
        raise JitterError(f"{path}: complex plot, expected a real one")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise JitterError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
    if len(names) != count or index + 1 + count >= len(lines) \
            or not lines[index + 1 + count].startswith("Values:"):
        raise JitterError(f"{path}: variable list cut off")
    values = []
    for line in lines[index + 2 + count:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise JitterError(f"{path}: non-numeric value '{line.strip()}'") from None
    if len(values) != count * points or points < 1:
        raise JitterError(f"{path}: {len(values)} values, expected {count * points}")
    table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: value is not finite")
    result = {}
    for column, name in enumerate(names):
        # ngspice repeats a few device noise names; the repeats hold the same generator or zero
        result[name] = np.maximum(result[name], table[:, column]) if name in result else table[:, column]
    return result


def node_noise(vectors, frequencies=NOISE_FREQUENCIES_HZ):
    """Total white density (A^2/Hz) and each device's flicker density (A^2/Hz at each frequency)."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise JitterError(f"noise output lacks {name}")
    f = vectors["frequency"]
    if f.size != len(frequencies) or not np.allclose(f, frequencies, rtol=1e-6, atol=0):
        raise JitterError(f"noise frequencies {list(f)} differ from {list(frequencies)}")
    total = vectors["onoise_spectrum"] ** 2
    flicker = {name[len("onoise_"):-len("_1overf")]: vectors[name] ** 2
               for name in vectors if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise JitterError("noise output has no device flicker terms")
    if np.any(total <= 0):
        raise JitterError("noise output has no noise")
    white = float(total[-1] - sum(value[-1] for value in flicker.values()))
    if white <= 0:
        raise JitterError("flicker exceeds the total at the highest frequency")
    return white, flicker


def noise_run(env, op, bias, folder):
    """.noise with the three ring nodes frozen at each bias point; current into ring0's source."""
    # The same 1 Tohm shunt: at ff the 20 nm ring's disabled stacks left a floating node at one
    # bias point and its operating point failed.
    deck = _sparse_deck(env, f"sadring jitter: ring noise at N = {op['ratio']}") + ".option rshunt=1e12\n"
    control = ["set filetype=ascii"]
    for index, (v0, v1, v2) in enumerate(bias):
        control += [f"alter vf0 dc = {v0:.6f}", f"alter vf1 dc = {v1:.6f}", f"alter vf2 dc = {v2:.6f}",
                    f"noise v(sense) vreg dec 1 {NOISE_FREQUENCIES_HZ[0]:g} {NOISE_FREQUENCIES_HZ[-1]:g} 1",
                    "setplot previous", f"write noise_n{op['ratio']}_{index}.raw", f"echo noise_done = {index}"]
    deck += "\n".join(_ring_lines(env, op) + [
        f"Vreg VREG 0 {op['vreg_v']:.6f} ac 1",
        "Vf0 xdco.ring0 0 0", "Vf1 xdco.ring1 0 0", "Vf2 xdco.ring2 0 0",
        "Hsense sense 0 Vf0 1",
        ".control"] + control + [".endc", ".end", ""])
    path = folder / f"noise_n{op['ratio']}.sp"
    path.write_text(deck)
    text, _, cpu = run_ngspice(path, folder / f"noise_n{op['ratio']}.log")
    done = [int(x) for x in re.findall(r"^noise_done = (\d+)", text, re.M)]
    if done != list(range(len(bias))):
        raise JitterError(f"{path.name}: noise runs finished {done}, expected {len(bias)}")
    results = []
    for index in range(len(bias)):
        raw = folder / f"noise_n{op['ratio']}_{index}.raw"
        results.append(node_noise(read_ascii_raw(raw)))
        raw.unlink()
    return results, cpu


def vreg_noise_run(env, op, folder):
    """VREG noise density (V^2/Hz) of the bias, DAC and regulator at the operating code, ring as load."""
    code = op["code"]
    vdd = env["vdd"]
    # A 1 Tohm shunt on every node lets the operating point converge at ff (it stalled at
    # the band nets); its own noise is far below the devices'.
    deck = _sparse_deck(env, f"sadring jitter: regulator noise at N = {op['ratio']}") + ".option rshunt=1e12\n"
    bits = [f"Vd{k} D{k} 0 {vdd if code >> k & 1 else 0}" for k in range(8)]
    deck += "\n".join([line for line in _ring_lines(env, op) if not line.startswith("Vsupply")] + bits + [
        "Vsupply VDD 0 {vdd} ac 1",
        "xbias VDD 0 EN NB VREFL VREFH sadring_bias",
        "xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac",
        "xldo VDD 0 EN NB VREF VREG sadring_ldo",
        ".nodeset v(NB)=0.32 v(VREFL)=0.45 v(VREFH)=0.58 v(VREF)=0.45 v(VREG)=0.457",
        ".nodeset v(xbias.vxf)=0.385 v(xbuf.bias)=0.333 v(xbuf.shifted)=0.333",
        ".control", "set filetype=ascii",
        "op", "let vreg_dc = v(VREG)", "print vreg_dc",
        "noise v(VREG) vsupply dec 10 1e5 1e9 1",
        "setplot previous", f"write vreg_noise_n{op['ratio']}.raw", "echo noise_done = 0",
        ".endc", ".end", ""])
    path = folder / f"vreg_n{op['ratio']}.sp"
    path.write_text(deck)
    text, _, cpu = run_ngspice(path, folder / f"vreg_n{op['ratio']}.log")
    if not re.search(r"^noise_done = 0", text, re.M):
        raise JitterError(f"{path.name}: noise run did not finish")
    match = re.search(r"^vreg_dc\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise JitterError(f"{path.name}: no VREG operating point")
    vreg_dc = float(match.group(1))
    # a regulator out of regulation would give another circuit's noise
    if abs(vreg_dc - op["vreg_v"]) > 0.03:
        raise JitterError(f"{path.name}: VREG is {vreg_dc:.4f} V at code {code}, not near {op['vreg_v']:.4f} V")
    raw = folder / f"vreg_noise_n{op['ratio']}.raw"
    vectors = read_ascii_raw(raw)
    raw.unlink()
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise JitterError(f"{path.name}: noise output lacks {name}")
    f = vectors["frequency"]
    if f.size < 2 or f[0] > BAND_LOW_HZ * 1.001 or f[-1] < BAND_HIGH_HZ * 0.999:
        raise JitterError(f"{path.name}: noise does not span the band")
    return f, vectors["onoise_spectrum"] ** 2, block_shares(vectors), vreg_dc, cpu


VREG_BLOCKS = {"xbias": "bias", "xdac": "dac", "xldo": "ldo"}


def block_shares(vectors):
    """Output noise density (V^2/Hz) of each block's own generators: bias, DAC, regulator, and the load."""
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own total shares its name with its generators, so only generators are summed
    generators = [name for name in names if not any(other.startswith(name + "_") for other in names)]
    if not generators:
        raise JitterError("noise output has no device generators")
    shares = {block: np.zeros_like(vectors["frequency"]) for block in list(VREG_BLOCKS.values()) + ["load"]}
    for name in generators:
        parts = name.split(".")
        block = VREG_BLOCKS.get(parts[1], "load") if len(parts) > 2 else "load"
        shares[block] = shares[block] + vectors["onoise_" + name] ** 2
    total = vectors["onoise_spectrum"] ** 2
    if not np.allclose(sum(shares.values()), total, rtol=0.02, atol=0):
        raise JitterError("device noise terms do not add up to the total")
    return shares


# Phase noise of the ring from the ISF and the frozen bias points

def ring_timing_psd(f, isf, noises, carrier_hz):
    """Open-loop timing PSDs (s^2/Hz) of the ring's thermal and flicker noise, every node alike."""
    phases = isf["phases"]
    gamma = isf["isf_per_c"]
    if len(noises) != len(phases):
        raise JitterError("one noise result is needed at every kick")
    white = np.array([n[0] for n in noises])
    thermal = RING_NODES * cycle_mean(phases, gamma ** 2 * white)

    devices = sorted(set().union(*[n[1].keys() for n in noises]))
    log_grid = np.log(NOISE_FREQUENCIES_HZ)
    flicker = np.zeros_like(f)
    for device in devices:
        density = np.array([n[1].get(device, np.zeros(len(NOISE_FREQUENCIES_HZ))) for n in noises])
        for column, frequency in enumerate(f):
            # power-law interpolation between the noise frequencies
            at = np.array([math.exp(np.interp(math.log(frequency), log_grid, np.log(np.maximum(row, 1e-60))))
                           for row in density])
            flicker[column] += cycle_mean(phases, gamma * np.sqrt(at)) ** 2
    flicker *= RING_NODES
    omega = 2 * math.pi * f
    scale = 1 / (omega ** 2 * (2 * math.pi * carrier_hz) ** 2)
    return thermal * scale, flicker * scale


# Estimate

def spectra(env, params, op, folder):
    """Open-loop timing PSDs of every source at one operating point, and the closed-loop ones."""
    f = frequency_grid()
    period = 1 / REF_HZ
    # the regulator's noise deck needs nothing of the ring's, so it runs beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        regulator = pool.submit(vreg_noise_run, env, op, folder)
        isf = isf_run(env, op, folder)
        noises, noise_cpu = noise_run(env, op, isf["bias"], folder)
        vreg_f, vreg_density, vreg_shares, vreg_dc, vreg_cpu = regulator.result()
    thermal, flicker = ring_timing_psd(f, isf, noises, op["f_hz"])

    step = float(_field(params, "tdc_step_ps")) * 1e-12
    tdc = sampled_white_psd(f, step ** 2 / 12)

    ldo_pole = float(_field(params, "ldo_bw_mhz")) * 1e6
    hold = 1 / (1 + (f / ldo_pole) ** 2)
    if "dac_tau_ns" in params:
        hold = hold / (1 + (2 * math.pi * f * float(params["dac_tau_ns"]) * 1e-9) ** 2)
    # first-order shaping of the code error is undone by the ring's phase integration
    sigma_delta = sampled_white_psd(f, (period * op["code_gain"]) ** 2 / 12) * hold

    def at_ring(density):
        density = np.exp(np.interp(np.log(f), np.log(vreg_f), np.log(np.maximum(density, 1e-60))))
        return density * op["vreg_sensitivity_per_v"] ** 2 / (2 * math.pi * f) ** 2

    vreg = at_ring(vreg_density)

    reference = timing_psd_from_dbc(np.full_like(f, REFERENCE_FLOOR_DBC), REF_HZ)

    gains = logic_gains()
    gain = gains["kp"] * gains["ring_gain"]
    ratio = gains["ki"] / gains["kp"]
    low, high = transfers(f, gain, ratio)
    bandwidth, peaking = loop_figures(gain, ratio)

    open_loop_psd = {"ring_thermal": thermal, "ring_flicker": flicker, "tdc": tdc,
                     "sigma_delta": sigma_delta, "vreg": vreg, "reference": reference}
    closed = {name: psd * (low if name in REFERENCE_LIKE else high) for name, psd in open_loop_psd.items()}
    vreg_parts = {block: integrate_rms(f, at_ring(density) * high) for block, density in vreg_shares.items()}

    # the same sources in a loop whose gain gives the design's 20 MHz, for comparison
    design_gain = gain_for_bandwidth(DESIGN_BANDWIDTH_HZ, ratio)
    design_low, design_high = transfers(f, design_gain, ratio)
    design = math.sqrt(sum(integrate_rms(f, psd * (design_low if name in REFERENCE_LIKE else design_high)) ** 2
                           for name, psd in open_loop_psd.items()))
    return {
        "f_hz": f, "open": open_loop_psd, "closed": closed, "loop_bw_hz": bandwidth,
        "loop_peaking_db": peaking, "loop_gain": gain, "vreg_dc_v": vreg_dc,
        "design_gain": design_gain, "design_rms_s": design, "vreg_parts_s": vreg_parts,
        "isf_rms_per_c": math.sqrt(cycle_mean(isf["phases"], isf["isf_per_c"] ** 2)),
        "isf_dc_per_c": cycle_mean(isf["phases"], isf["isf_per_c"]),
        "ring_period_s": isf["period_s"],
        "cpu_s": isf["cpu_s"] + noise_cpu + vreg_cpu,
        "isf": {"phases": isf["phases"].tolist(), "isf_per_c": isf["isf_per_c"].tolist()},
    }


def estimate(env, params, workdir):
    """Random jitter in ps rms over 1 to 250 MHz by source, worst of N = 4 and 8; an estimate."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((Path(env["dir"]) / ".spiceinit").read_text())
    result = {"estimate": True, "corner": env["corner"], "ratios": {}}
    # the ratios' decks have their own files and run at once
    operating = {ratio: operating_point(params, ratio) for ratio in RATIOS}
    with ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
        runs = {ratio: pool.submit(spectra, env, params, operating[ratio], folder) for ratio in RATIOS}
        runs = {ratio: future.result() for ratio, future in runs.items()}
    for ratio in RATIOS:
        op = operating[ratio]
        run = runs[ratio]
        f = run["f_hz"]
        by_source = {name: integrate_rms(f, psd) * 1e12 for name, psd in run["closed"].items()}
        total = math.sqrt(sum(value ** 2 for value in by_source.values()))
        result["ratios"][ratio] = {
            "op": op, "rms_ps": total, "sources_ps": by_source,
            "loop_bw_mhz": run["loop_bw_hz"] / 1e6, "loop_peaking_db": run["loop_peaking_db"],
            "loop_gain": run["loop_gain"], "vreg_dc_v": run["vreg_dc_v"],
            "design_loop_gain": run["design_gain"], "design_rms_ps": run["design_rms_s"] * 1e12,
            "vreg_parts_ps": {block: value * 1e12 for block, value in run["vreg_parts_s"].items()},
            "isf_rms_per_fc": run["isf_rms_per_c"] * 1e-15, "isf_dc_per_fc": run["isf_dc_per_c"] * 1e-15,
            "ring_period_ps": run["ring_period_s"] * 1e12, "cpu_s": run["cpu_s"], "isf": run["isf"],
            "f_hz": f.tolist(),
            "closed_dbc": {name: phase_noise_dbc(psd, op["f_hz"]).tolist() for name, psd in run["closed"].items()},
            "open_dbc": {name: phase_noise_dbc(psd, op["f_hz"]).tolist() for name, psd in run["open"].items()},
        }
    result.update(worst_case(result["ratios"]))
    return result


def worst_case(ratios):
    """The worst ratio's total and, source by source, the larger rms of the ratios."""
    if not ratios:
        raise JitterError("no ratio was estimated")
    worst = max(ratios, key=lambda ratio: ratios[ratio]["rms_ps"])
    summary = {"worst_ratio": worst, "rj_rms_ps": ratios[worst]["rms_ps"]}
    for name in SOURCES:
        summary[f"{name}_ps"] = max(entry["sources_ps"][name] for entry in ratios.values())
    return summary


def _commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter JSON in place of the fit; {corner} is replaced")
    args = parser.parse_args()
    env = environment()
    if args.params:
        params = json.loads(Path(args.params.replace("{corner}", env["corner"])).read_text())
    else:
        from model.fit import fit
        params = fit(env)

    result = estimate(env, params, Path(env["dir"]) / "jitter")
    result["commit"] = _commit()
    result["conditions"] = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
                            "wire": float(os.environ.get("SIGNOFF_WIRE", "1"))}
    result["params"] = args.params.replace("{corner}", env["corner"]) if args.params else "model.fit"
    (Path(env["dir"]) / "jitter.json").write_text(json.dumps(result, indent=1, default=float))

    print("note: random jitter is an estimate from .noise at frozen bias points and the ring's "
          "impulse sensitivity; the cards give no flicker parameters, so BSIM-CMG's defaults apply")
    for ratio in RATIOS:
        entry = result["ratios"][ratio]
        op = entry["op"]
        print(f"note: N = {ratio}: band {op['band']}, VREG {op['vreg_v']:.4f} V, code {op['code']}, "
              f"loop {entry['loop_bw_mhz']:.1f} MHz, {entry['loop_peaking_db']:.2f} dB, "
              f"{entry['rms_ps']:.3f} ps rms; {entry['design_rms_ps']:.3f} ps in a loop of "
              f"{DESIGN_BANDWIDTH_HZ / 1e6:.0f} MHz (gain {entry['design_loop_gain']:.3f} against "
              f"{entry['loop_gain']:.3f})")
        for name in SOURCES:
            print(f"rj_n{ratio}_{name}_ps = {entry['sources_ps'][name]:.4f}")
        print(f"note: N = {ratio}: regulator-path noise by block (ps rms), " + ", ".join(
            f"{block} {value:.3f}" for block, value in entry["vreg_parts_ps"].items()))
    for name in SOURCES:
        print(f"rj_{name}_ps = {result[name + '_ps']:.4f}")
    print(f"rj_rms_ps = {result['rj_rms_ps']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, SpiceError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
