#!/usr/bin/env python3
"""Block parameters of the real-number model, fitted from short transistor runs at one corner."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from corner import SpiceError, deck_start, environment, netlist_text, parse_figures, run_ngspice  # noqa: E402


class FitError(RuntimeError):
    pass


BANDS = 8
GRID = 5
TAPS = 56
PSRR_MHZ = [1, 3, 10, 30, 100, 200]
TARGET_HZ = 4.0e9
RATIO = 8
KVDD_MV = 20.0          # VDD moves this much either side for the VDD sensitivities
STEPS_PER_CYCLE = 50
# longer steps stall Newton on the static enable nodes of the ring
MAX_STEP = 3e-12


# ngspice runs

def run_deck(env, cpu, part, name, text, timeout_s=600):
    folder = env["dir"] / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    init = env["dir"] / ".spiceinit"
    if init.is_file():
        (folder / ".spiceinit").write_text(init.read_text())
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        log, _, seconds = run_ngspice(deck, folder / f"{name}.log", timeout_s)
    except SpiceError as error:
        raise FitError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise FitError(f"{name}: ngspice ran past {timeout_s} s") from None
    cpu[part] = cpu.get(part, 0.0) + seconds
    return log


def figures(log, name, pattern, expected):
    found = parse_figures(log, pattern)
    missing = [key for key in expected if key not in found]
    if missing:
        raise FitError(f"{name}: no value for {', '.join(missing[:5])}"
                       f"{' and more' if len(missing) > 5 else ''}")
    return found


def check_stops(values, stops, name):
    # every transient echoes its last time point as NAME_stop
    for key, stop in stops.items():
        last = values.get(key)
        # ngspice echoes five significant digits
        if last is None or not last >= stop * (1 - 1e-4):
            raise FitError(f"{name}: run {key} stopped at {last} s, short of {stop:.4g} s")


def waves(env, file_name, names):
    try:
        return measure.read_wrdata(env["dir"] / "fit" / file_name, names)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def control_head():
    return [".control", "set noaskquit", "set wr_singlescale=false", "set wr_vecnames=false"]


def stop_echo(key):
    return ["let tstop = time[length(time) - 1]", f"echo {key} = $&tstop"]


def thermometer(band):
    return [1 if k <= band else 0 for k in range(BANDS)]


def bits(code, width=8):
    return [(code >> k) & 1 for k in range(width)]


# DAC end points from the real bias, VREFH's dropout

def ends_deck(env):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: DAC end points")]
    lines.append("Vsupply vdd 0 {vdd}")
    for k in range(8):
        lines.append(f"Vd{k} d{k} 0 0")
    lines.append("xbias vdd 0 vdd nb vrefl vrefh sadring_bias")
    lines.append("xdac vdd 0 vrefl vrefh " + " ".join(f"d{k}" for k in range(8)) + " vref sadring_dac")
    lines.append("xldo vdd 0 vdd nb vref vreg sadring_ldo")
    lines.append(".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(vref)=0.45 v(vreg)=0.45 v(xbias.vxf)=0.385")
    lines += control_head()
    for code in (0, 255):
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vd{k} dc = {bit * vdd}")
        lines.append("op")
        for net in ("vref", "vrefl", "vrefh", "nb"):
            lines.append(f"let x = v({net})")
            lines.append(f"echo code{code}_{net} = $&x")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# VDD falls 1 mV/ns, comparable with the droop and far faster than the 35 kHz reference filter,
# so the ramp finds the VREFH regulator's own headroom rather than the bias's line sensitivity
DROP_START = 10e-9
DROP_V = 0.25
DROP_RATE = 1e6


def vrefh_drop_deck(env):
    stop = DROP_START + DROP_V / DROP_RATE
    lines = [deck_start(env, "sadring fit: VREFH regulator dropout")]
    lines.append(f"Vsupply vdd 0 pwl(0 {{vdd}} {DROP_START:.4e} {{vdd}} {stop:.4e} {{vdd-{DROP_V}}})")
    lines.append("Ven en 0 {vdd}")
    lines.append("xbias vdd 0 en nb vrefl vrefh sadring_bias")
    # the DAC string is the only DC load between VREFH and VREFL
    lines.append("Rstring vrefh vrefl {19.2k*rfac}")
    lines.append(".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(xbias.vxf)=0.385")
    lines += control_head()
    lines.append(f"tran 10p {stop:.4e} 0 1n")
    lines += stop_echo("drop_stop")
    lines.append("wrdata vrefh_drop.txt v(vdd) v(vrefh)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stop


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


def fit_ends(env, cpu):
    log = run_deck(env, cpu, "dac", "ends", ends_deck(env), 300)
    keys = [f"code{c}_{n}" for c in (0, 255) for n in ("vref", "vrefl", "vrefh", "nb")]
    values = figures(log, "ends", r"code\d+_\w+", keys)
    if values["code0_nb"] < 0.1:
        raise FitError(f"bias did not start: NB {values['code0_nb']:.3f} V")
    low, high = values["code0_vref"], values["code255_vref"]
    if not 0 < low < high < env["vdd"]:
        raise FitError(f"DAC end points {low:.4f} and {high:.4f} V are out of order")

    text, stop = vrefh_drop_deck(env)
    log = run_deck(env, cpu, "dac", "vrefh_drop", text, 300)
    check_stops(figures(log, "vrefh_drop", "drop_stop", ["drop_stop"]), {"drop_stop": stop}, "vrefh_drop")
    data = waves(env, "vrefh_drop.txt", ["vdd", "vrefh"])
    t, supply = data["vdd"]
    vrefh = data["vrefh"][1]
    before = t <= DROP_START
    if not np.any(before):
        raise FitError("vrefh_drop: no point before the ramp")

    # the model's VREF = VREFL + (VREFH - VREFL) * code / 256 then meets both measured ends
    lsb = (high - low) / 255
    return {
        "dac_vrefl_v": low,
        "dac_vrefh_v": low + 256 * lsb,
        "vrefh_dropout_v": dropout(supply, vrefh, float(np.mean(vrefh[before]))),
    }


# ring frequency on the VREG grid, VREG forced, band drivers on VDD

def band_drivers(band, kit):
    # Kit inverters on VDD drive the band nets for the VDD sensitivity. Their static outputs sit
    # at the rails, so the VREG grid takes the rails from sources and runs with longer steps,
    # which the kit cell's internal nodes do not survive.
    lines = []
    for k, level in enumerate(thermometer(band)):
        if kit:
            lines.append(f"Vbn{k} bn{k} 0 {{{1 - level}*vdd}}")
            lines.append(f"xbdrv{k} 0 vdd bn{k} b{k} INVx1_ASAP7_75t_R")
        else:
            lines.append(f"Vb{k} b{k} 0 {{{level}*vdd}}")
        lines.append(f"Cw_b{k} b{k} 0 {{1f*wire}}")
    return lines


def ring_lines(band, kit, vreg=0.45):
    lines = ["Vsupply vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.5f}"]
    lines += band_drivers(band, kit)
    lines.append("xdco vreg 0 " + " ".join(f"b{k}" for k in range(BANDS)) + " osc sadring_dco")
    lines.append("xbuf vdd vreg 0 osc ckout ckdiv sadring_buf")
    lines.append("Cfabric ckout 0 {50f*cfac}")
    return lines


def guess_hz(band, vreg):
    # rough band and VREG law, used only to size each run's length and time step
    return 1.6e9 * 1.12 ** band * max(0.3, 1 + 3.0 * (vreg - 0.45))


def ring_deck(env, grid):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: ring frequency over bands and VREG")]
    lines += ring_lines(0, False)
    # the divider's clock inverter stands in for the divider on CKDIV
    lines.append("Nload_p ckload ckdiv vdd vdd pmos_slvt l=20n nfin=3")
    lines.append("Nload_n ckload ckdiv 0 0 nmos_slvt l=20n nfin=3")
    lines.append("Cw_ckload ckload 0 {0.15f*wire}")
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.2 v(xdco.ring2)=0.4")
    lines += control_head()
    lines.append("save v(osc) i(vreg)")
    stops = {}
    for band in range(BANDS):
        for k, level in enumerate(thermometer(band)):
            lines.append(f"alter vb{k} dc = {level * vdd}")
        for index, vreg in enumerate(grid):
            hz = guess_hz(band, vreg)
            stop = 0.3e-9 + 9 / hz
            lines.append(f"alter vreg dc = {vreg:.5f}")
            lines.append(f"tran 1p {stop:.4e} 0 {min(MAX_STEP, 1 / (STEPS_PER_CYCLE * hz)):.4e}")
            lines += stop_echo(f"ring_b{band}_{index}_stop")
            lines.append(f"wrdata ring_b{band}_{index}.txt v(osc) i(vreg)")
            lines.append("destroy all")
            stops[f"ring_b{band}_{index}_stop"] = stop
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stops


def cycle_figures(t, v, current, level, skip):
    """Mean frequency and mean current over whole cycles after the first skip rising edges."""
    edges = measure.crossings(t, v, level, "rise")[skip:]
    hz = measure.frequency(t, v, level, skip)
    first, last = edges[0], edges[-1]
    inside = (t > first) & (t < last)
    span = np.concatenate(([first], t[inside], [last]))
    drawn = np.concatenate(([np.interp(first, t, current)], current[inside], [np.interp(last, t, current)]))
    charge = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(span)))
    return hz, charge / (last - first)


def fit_ring(env, cpu, grid):
    text, stops = ring_deck(env, grid)
    log = run_deck(env, cpu, "ring", "ring", text, 900)
    values = figures(log, "ring", r"ring_b\d_\d_stop", stops)
    check_stops(values, stops, "ring")
    table, current = [], []
    for band in range(BANDS):
        row, drawn = [], []
        for index, vreg in enumerate(grid):
            data = waves(env, f"ring_b{band}_{index}.txt", ["osc", "ivreg"])
            t, v = data["osc"]
            try:
                hz, amps = cycle_figures(t, v, data["ivreg"][1], vreg / 2, 3)
            except measure.MeasureError as error:
                raise FitError(f"ring band {band} at {vreg:.3f} V: {error}") from None
            row.append(hz)
            # a source delivering current reads negative
            drawn.append(-amps)
        table.append(row)
        current.append(drawn)
    return table, current


# ring, buffer and divider at the 4.0 GHz point, VREG held, at two VDD values

def subckt_ports(env, cell):
    joined = re.sub(r"\n\+", " ", netlist_text(env))
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise FitError(f"no .subckt {cell} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(env, name, cell, nets):
    # ports not named in nets take their own name, so a port added to a cell meets its partner by name
    ports = subckt_ports(env, cell)
    return f"{name} " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + f" {cell}"


def four_ghz_point(grid, table):
    """Band and VREG of the 4.0 GHz operating point: band 6, else 7, else 5, inside the grid's middle."""
    low, high = grid[0] + 0.1 * (grid[-1] - grid[0]), grid[-1] - 0.1 * (grid[-1] - grid[0])
    for band in (6, 7, 5):
        row = table[band]
        for k in range(len(grid) - 1):
            if row[k] <= TARGET_HZ <= row[k + 1]:
                share = math.log(TARGET_HZ / row[k]) / math.log(row[k + 1] / row[k])
                vreg = grid[k] + share * (grid[k + 1] - grid[k])
                if low <= vreg <= high:
                    return band, vreg
    raise FitError("no band of 5 to 7 reaches 4.0 GHz inside the middle of the VREG grid")


PATH_STOP = 12e-9


def path_deck(env, band, vreg):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: ring to CKOUT and FB at two supplies")]
    lines += ring_lines(band, True, vreg)
    ratio_bits = bits(RATIO - 3, 3)
    for k in range(3):
        lines.append(f"Vp{k} p{k} 0 {{{ratio_bits[k]}*vdd}}")
    lines.append("Vsync sync 0 0")
    lines.append("Vref ref 0 0")
    lines.append(instance(env, "xdiv", "sadring_div", {"VDD": "vdd", "VSS": "0", "CK": "ckdiv"}))
    # the PFD's clock pin on FB, as a kit gate of the same family
    lines.append("xfbload 0 vdd fb fbload INVx1_ASAP7_75t_SL")
    # The TSPC divider has no operating point, so the run starts from these nodes and zero
    # elsewhere. The level shifter starts uncentred and its settling is read from this run.
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.2 v(xdco.ring2)=0.4 " +
                 " ".join(f"v(b{k})={level * vdd}" for k, level in enumerate(thermometer(band))))
    lines += control_head()
    lines.append("save v(osc) v(ckout) v(ckdiv) v(fb) v(xbuf.bias)")
    stops = {}
    for side, delta in (("low", -KVDD_MV), ("high", KVDD_MV)):
        supply = vdd + delta / 1000
        lines.append(f"alter vsupply dc = {supply:.5f}")
        for k, level in enumerate(thermometer(band)):
            lines.append(f"alter vbn{k} dc = {(1 - level) * supply:.5f}")
        for k in range(3):
            lines.append(f"alter vp{k} dc = {ratio_bits[k] * supply:.5f}")
        lines.append(f"tran 1p {PATH_STOP:.4e} 0 {MAX_STEP:.4e} uic")
        lines += stop_echo(f"path_{side}_stop")
        lines.append(f"wrdata path_{side}.txt v(osc) v(ckout) v(ckdiv) v(fb) v(xbuf.bias)")
        lines.append("destroy all")
        stops[f"path_{side}_stop"] = PATH_STOP
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stops


def edge_delays(t_in, v_in, level_in, edge_in, t_out, v_out, level_out, edge_out, start=0.0):
    """Mean delay from each input edge after start to the first output edge of the given sense after it."""
    inputs = measure.crossings(t_in, v_in, level_in, edge_in)
    outputs = measure.crossings(t_out, v_out, level_out, edge_out)
    inputs = inputs[inputs >= start]
    delays = []
    for k, edge in enumerate(inputs[:-1]):
        later = outputs[outputs > edge]
        # an output edge past the next input edge belongs to a later cycle or is missing
        if later.size == 0 or later[0] > inputs[k + 1]:
            raise measure.MeasureError(f"no {edge_out} output edge between input edges at "
                                       f"{edge:.6g} and {inputs[k + 1]:.6g} s")
        delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasureError(f"fewer than two {edge_in} input edges after {start:.6g} s")
    return float(np.mean(delays))


def latest_edge_delays(t_clock, v_clock, level_clock, t_out, v_out, level_out, start=0.0):
    """Mean delay from the last rising clock edge before each rising output edge after start."""
    clocks = measure.crossings(t_clock, v_clock, level_clock, "rise")
    outputs = measure.crossings(t_out, v_out, level_out, "rise")
    outputs = outputs[outputs >= start]
    if outputs.size == 0:
        raise measure.MeasureError(f"no rising output edge after {start:.6g} s")
    delays = []
    for edge in outputs:
        earlier = clocks[clocks < edge]
        if earlier.size == 0:
            raise measure.MeasureError(f"no rising clock edge before the output edge at {edge:.6g} s")
        delays.append(edge - earlier[-1])
    return float(np.mean(delays))


def centring_time(t, v, t_clock, v_clock, level_clock, tolerance, tail=10):
    """Time from the first clock edge until the mean of v over each clock cycle stays within tolerance of its final mean."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = measure.crossings(t_clock, v_clock, level_clock, "rise")
    if edges.size < tail + 2:
        raise measure.MeasureError(f"{edges.size} clock edges, need at least {tail + 2}")
    if not tolerance > 0:
        raise measure.MeasureError(f"tolerance must be positive, not {tolerance}")
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t > first) & (t < last)
        span = np.concatenate(([first], t[inside], [last]))
        values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))) / (last - first))
    means = np.array(means)
    final = float(np.mean(means[-tail:]))
    if np.ptp(means[-tail:]) > tolerance:
        raise measure.MeasureError("the cycle mean is still moving over the last cycles (not centred)")
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return 0.0
    return float(edges[outside[-1] + 1] - edges[0])


PATH_SETTLE = 6.5e-9


def fit_path(env, cpu, band, vreg):
    vdd = env["vdd"]
    text, stops = path_deck(env, band, vreg)
    log = run_deck(env, cpu, "path", "path", text, 900)
    check_stops(figures(log, "path", r"path_\w+_stop", stops), stops, "path")
    found = {}
    for side, delta in (("low", -KVDD_MV), ("high", KVDD_MV)):
        supply = vdd + delta / 1000
        data = waves(env, f"path_{side}.txt", ["osc", "ckout", "ckdiv", "fb", "bias"])
        t, osc = data["osc"]
        try:
            measure.reached(t, PATH_STOP, 1e-12)
            after = int(np.sum(measure.crossings(t, osc, vreg / 2, "rise") < PATH_SETTLE))
            hz = measure.frequency(t, osc, vreg / 2, after)
            # the buffer inverts from OSC to CKOUT and to CKDIV
            figure = {"hz": hz}
            for name in ("ckout", "ckdiv"):
                rise = edge_delays(t, osc, vreg / 2, "rise", t, data[name][1], supply / 2, "fall", PATH_SETTLE)
                fall = edge_delays(t, osc, vreg / 2, "fall", t, data[name][1], supply / 2, "rise", PATH_SETTLE)
                figure[name] = 0.5 * (rise + fall)
            figure["div"] = latest_edge_delays(t, data["ckdiv"][1], supply / 2, t, data["fb"][1], supply / 2,
                                               PATH_SETTLE)
            if side == "low":
                figure["centre"] = centring_time(t, data["bias"][1], t, osc, vreg / 2, 0.01 * supply)
        except measure.MeasureError as error:
            raise FitError(f"path at VDD {supply:.3f} V: {error}") from None
        found[side] = figure
    span = 2 * KVDD_MV
    low, high = found["low"], found["high"]
    return {
        "dco_kvdd_ppm_per_mv": 1e6 * (high["hz"] - low["hz"]) / (0.5 * (high["hz"] + low["hz"])) / span,
        "div_delay_ps": 0.5e12 * (low["div"] + high["div"]),
        "div_kvdd_ps_per_mv": 1e12 * (high["div"] - low["div"]) / span,
        "buf_delay_ps": 0.5e12 * (low["ckout"] + high["ckout"]),
        "buf_kvdd_ps_per_mv": 1e12 * (high["ckout"] - low["ckout"]) / span,
        "bufdiv_delay_ps": 0.5e12 * (low["ckdiv"] + high["ckdiv"]),
        "bufdiv_kvdd_ps_per_mv": 1e12 * (high["ckdiv"] - low["ckdiv"]) / span,
        "shift_centre_ns": 1e9 * low["centre"],
    }


# regulator: reference and supply responses, dropout, offset and slew with the ring as load

def ring_load(grid, current):
    # The ring's own cycle-averaged current against VREG, from the ring runs. Far below the DCO
    # rate this is the load the regulator sees, and it carries the ring's incremental conductance,
    # which is larger than I/V.
    points = ", ".join(f"{v:.5f}, {i:.5e}" for v, i in zip(grid, current))
    return f"Bring vreg 0 I = pwl(V(vreg), {points})"


def ldo_deck(env, vref, load):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: regulator small-signal responses and dropout")]
    lines.append(".param acref=0 acvdd=0")
    lines.append("Vsupply vdd 0 {vdd} ac {acvdd}")
    lines.append(f"Vref vref 0 {vref:.5f} ac {{acref}}")
    lines.append("Cw_vref vref 0 {1f*wire}")
    lines.append("xbias vdd 0 vdd nb vrefl vrefh sadring_bias")
    lines.append("Rstring vrefh vrefl {19.2k*rfac}")
    lines.append("xldo vdd 0 vdd nb vref vreg sadring_ldo")
    lines.append(load)
    lines.append(f".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(vreg)={vref:.4f} v(xbias.vxf)=0.385")
    lines += control_head()
    lines.append("op")
    lines.append("let x = v(vreg)")
    lines.append("echo ldo_vreg = $&x")
    lines.append("alterparam acref=1")
    lines.append("reset")
    lines.append("ac dec 40 1e5 1e10")
    lines.append("let gain = mag(v(vreg))")
    lines.append("wrdata ldo_ref.txt gain")
    lines.append("alterparam acref=0")
    lines.append("alterparam acvdd=1")
    lines.append("reset")
    lines.append("ac dec 40 1e5 1e9")
    lines.append("let gain = mag(v(vreg))")
    lines.append("wrdata ldo_vdd.txt gain")
    lines.append("alterparam acvdd=0")
    lines.append("reset")
    lines.append(f"dc vsupply {vdd:.4f} {vdd - 0.25:.4f} -0.002")
    lines.append("let y = v(vreg)")
    lines.append("let points = length(y)")
    lines.append("echo ldo_sweep_points = $&points")
    lines.append("let high = y[0]")
    lines.append("echo ldo_sweep_top = $&high")
    lines.append("wrdata ldo_drop.txt y")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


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


def reversed_sweep(env, name):
    # a downward dc sweep runs from the working point, but wrdata tables must rise
    path = env["dir"] / "fit" / name
    try:
        rows = path.read_text().rstrip("\n").split("\n")
    except OSError as error:
        raise FitError(f"{name}: {error}") from None
    flipped = path.with_name(name.replace(".txt", "_up.txt"))
    flipped.write_text("\n".join(rows[::-1]) + "\n")
    return waves(env, flipped.name, ["y"])["y"]


def fit_ldo(env, cpu, vref, load):
    log = run_deck(env, cpu, "ldo", "ldo", ldo_deck(env, vref, load), 300)
    values = figures(log, "ldo", r"ldo_\w+", ["ldo_vreg", "ldo_sweep_points", "ldo_sweep_top"])
    if values["ldo_sweep_points"] < 120:
        raise FitError(f"ldo: dropout sweep stopped after {values['ldo_sweep_points']:.0f} points")
    reference = waves(env, "ldo_ref.txt", ["gain"])["gain"]
    supply = waves(env, "ldo_vdd.txt", ["gain"])["gain"]
    sweep_vdd, sweep_vreg = reversed_sweep(env, "ldo_drop.txt")
    return {
        "ldo_bw_mhz": bandwidth(*reference) / 1e6,
        "ldo_psrr_db": rejection_db(supply[0], supply[1], [f * 1e6 for f in PSRR_MHZ]),
        "ldo_dropout_v": dropout(sweep_vdd, sweep_vreg, values["ldo_vreg"]),
        "ldo_vreg_dc_v": values["ldo_vreg"],
    }


# VREF path: supply rejection through bias, VREFH and DAC, and the DAC's settling into the regulator

DAC_FROM, DAC_TO = 120, 136     # across the coarse boundary at 128, the slowest decode
DAC_EDGE = 0.3e-9
DAC_STOP = 1.5e-9


def ref_deck(env, code, load):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: VREF path rejection and DAC settling")]
    lines.append(".param acvdd=0")
    lines.append("Vsupply vdd 0 {vdd} ac {acvdd}")
    lines.append("xbias vdd 0 vdd nb vrefl vrefh sadring_bias")
    lines.append("xdac vdd 0 vrefl vrefh " + " ".join(f"d{k}" for k in range(8)) + " vref sadring_dac")
    lines.append("xldo vdd 0 vdd nb vref vreg sadring_ldo")
    lines.append(load)
    # the logic's drivers: kit inverters on VDD, so their outputs carry the supply as the logic's do
    for k, bit in enumerate(bits(code)):
        lines.append(f"Vdn{k} dn{k} 0 {{{1 - bit}*vdd}}")
        lines.append(f"xddrv{k} 0 vdd dn{k} d{k} INVx1_ASAP7_75t_R")
    lines.append(".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(vref)=0.5 v(vreg)=0.5 v(xbias.vxf)=0.385")
    lines += control_head()
    lines.append("alterparam acvdd=1")
    lines.append("reset")
    lines.append("ac dec 40 1e5 1e9")
    lines.append("let gain = mag(v(vref))")
    lines.append("wrdata ref_vdd.txt gain")
    lines.append("alterparam acvdd=0")
    lines.append("reset")
    start, end = bits(DAC_FROM), bits(DAC_TO)
    for k in range(8):
        a, b = (1 - start[k]) * vdd, (1 - end[k]) * vdd
        lines.append(f"alter vdn{k} pwl = [ 0 {a} {DAC_EDGE - 10e-12:.4e} {a} {DAC_EDGE + 10e-12:.4e} {b} ]")
    lines.append(f"tran 1p {DAC_STOP:.4e} 0 2e-12")
    lines += stop_echo("dac_stop")
    lines.append("wrdata ref_step.txt v(vref)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def rise_time_constant(t, v, start, fraction=1 - math.exp(-1)):
    """Time from start until v has covered fraction of its step, the step read before start and at the end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    before = v[t <= start]
    if before.size == 0 or t[-1] <= start:
        raise measure.MeasureError(f"the record does not span the step at {start:.6g} s")
    initial, final = float(before[-1]), float(v[-1])
    if abs(final - initial) < 1e-6:
        raise measure.MeasureError("the step is too small to time")
    level = initial + fraction * (final - initial)
    edge = "rise" if final > initial else "fall"
    after = t >= start
    found = measure.crossings(t[after], v[after], level, edge)
    if found.size == 0:
        raise measure.MeasureError(f"v never crosses {level:.6g} after the step")
    return float(found[0] - start)


def fit_ref(env, cpu, code, load):
    log = run_deck(env, cpu, "dac", "ref", ref_deck(env, code, load), 300)
    check_stops(figures(log, "ref", "dac_stop", ["dac_stop"]), {"dac_stop": DAC_STOP}, "ref")
    supply = waves(env, "ref_vdd.txt", ["gain"])["gain"]
    t, vref = waves(env, "ref_step.txt", ["vref"])["vref"]
    try:
        tau = rise_time_constant(t, vref, DAC_EDGE)
    except measure.MeasureError as error:
        raise FitError(f"DAC step: {error}") from None
    return {
        "dac_tau_ns": tau * 1e9,
        "vref_psrr_db": rejection_db(supply[0], supply[1], [f * 1e6 for f in PSRR_MHZ]),
    }


# regulator with the ring itself as load: offset at 4.0 GHz and slew on a large code step

SLEW_CODES = 64
SLEW_SETTLE = 7e-9       # regulator and ring settled from the held start
SLEW_DOWN = 10e-9
SLEW_UP = 15e-9
SLEW_STOP = 19e-9


def slew_deck(env, band, vref, lsb):
    vdd = env["vdd"]
    low = vref - SLEW_CODES * lsb
    edge = 20e-12
    lines = [deck_start(env, "sadring fit: regulator offset and slew with the ring as load")]
    lines.append("Vsupply vdd 0 {vdd}")
    lines.append(f"Vref vref 0 pwl(0 {vref:.5f} {SLEW_DOWN:.4e} {vref:.5f} {SLEW_DOWN + edge:.4e} {low:.5f} "
                 f"{SLEW_UP:.4e} {low:.5f} {SLEW_UP + edge:.4e} {vref:.5f})")
    lines.append("Cw_vref vref 0 {1f*wire}")
    lines.append("xbias vdd 0 vdd nb vrefl vrefh sadring_bias")
    lines.append("Rstring vrefh vrefl {19.2k*rfac}")
    lines.append("xldo vdd 0 vdd nb vref vreg sadring_ldo")
    lines += band_drivers(band, False)
    lines.append("xdco vreg 0 " + " ".join(f"b{k}" for k in range(BANDS)) + " osc sadring_dco")
    lines.append("xbuf vdd vreg 0 osc ckout ckdiv sadring_buf")
    lines.append("Cfabric ckout 0 {50f*cfac}")
    lines.append("Nload_p ckload ckdiv vdd vdd pmos_slvt l=20n nfin=3")
    lines.append("Nload_n ckload ckdiv 0 0 nmos_slvt l=20n nfin=3")
    lines.append("Cw_ckload ckload 0 {0.15f*wire}")
    lines.append(f".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(vreg)={vref:.4f} v(xbias.vxf)=0.385")
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.2 v(xdco.ring2)=0.4")
    lines += control_head()
    lines.append("save v(osc) v(vreg) v(vref)")
    lines.append(f"tran 1p {SLEW_STOP:.4e} 0 {MAX_STEP:.4e}")
    lines += stop_echo("slew_stop")
    lines.append("wrdata slew.txt v(osc) v(vreg) v(vref)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def cycle_means(t, v, edges):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t > first) & (t < last)
        span = np.concatenate(([first], t[inside], [last]))
        values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))) / (last - first))
    return 0.5 * (edges[:-1] + edges[1:]), np.array(means)


def slew_rate(times, values, start, end):
    """Slew between 20 % and 80 % of the step that begins at start, from values settled before start and before end."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    before = values[times < start]
    window = (times >= start) & (times < end)
    if before.size == 0 or not np.any(window):
        raise measure.MeasureError(f"no points around the step at {start:.6g} s")
    initial, final = float(before[-1]), float(values[window][-1])
    step = final - initial
    if abs(step) < 1e-4:
        raise measure.MeasureError(f"the step at {start:.6g} s moves only {step * 1e3:.3f} mV")
    edge = "rise" if step > 0 else "fall"
    lower = measure.crossings(times[window], values[window], initial + 0.2 * step, edge)
    upper = measure.crossings(times[window], values[window], initial + 0.8 * step, edge)
    if lower.size == 0 or upper.size == 0 or upper[0] <= lower[0]:
        raise measure.MeasureError(f"the step at {start:.6g} s does not pass 20 % and 80 % in order")
    return 0.6 * abs(step) / (upper[0] - lower[0])


def fit_slew(env, cpu, band, vref, lsb):
    log = run_deck(env, cpu, "ldo", "slew", slew_deck(env, band, vref, lsb), 600)
    check_stops(figures(log, "slew", "slew_stop", ["slew_stop"]), {"slew_stop": SLEW_STOP}, "slew")
    data = waves(env, "slew.txt", ["osc", "vreg", "vref"])
    t, osc = data["osc"]
    try:
        edges = measure.crossings(t, osc, vref / 2, "rise")
        middle, vreg = cycle_means(t, data["vreg"][1], edges)
        if middle.size < 20:
            raise measure.MeasureError(f"only {middle.size} ring cycles in the run")
        settled = (middle > SLEW_SETTLE) & (middle < SLEW_DOWN)
        if np.count_nonzero(settled) < 4:
            raise measure.MeasureError("fewer than four ring cycles before the step")
        offset = float(np.mean(vreg[settled])) - vref
        hz = measure.frequency(t[t > SLEW_SETTLE], osc[t > SLEW_SETTLE], vref / 2)
        down = slew_rate(middle, vreg, SLEW_DOWN, SLEW_UP)
        up = slew_rate(middle, vreg, SLEW_UP, SLEW_STOP)
    except measure.MeasureError as error:
        raise FitError(f"slew run: {error}") from None
    # the slower direction sets how long a large code step takes
    return {"ldo_offset_v": offset, "ldo_slew_v_per_ns": min(down, up) * 1e-9,
            "slew_down_v_per_ns": down * 1e-9, "slew_up_v_per_ns": up * 1e-9, "slew_ring_ghz": hz / 1e9}


def main():
    env = environment()
    cpu = {}
    print(fit_slew(env, cpu, 6, 0.535, 0.13/255))
    print(cpu)


if __name__ == "__main__":
    main()
