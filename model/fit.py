#!/usr/bin/env python3
"""Block parameters of the real-number model, fitted from short transistor runs at one corner."""

import fcntl
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from corner import (SpiceError, deck_start, environment, header_text, netlist_text, parse_figures,  # noqa: E402
                    run_ngspice)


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

def run_deck(env, cpu, part, name, text):
    folder = run_deck_folder(env)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        log, _, seconds = run_ngspice(deck, folder / f"{name}.log")
    except SpiceError as error:
        raise FitError(str(error)) from None
    cpu[part] = cpu.get(part, 0.0) + seconds
    return log


def run_deck_folder(env):
    folder = env["dir"] / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    # decks run two at a time here, so the start-up file is written only when it differs
    init = env["dir"] / ".spiceinit"
    local = folder / ".spiceinit"
    if init.is_file() and (not local.is_file() or local.read_text() != init.read_text()):
        local.write_text(init.read_text())
    return folder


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
    log = run_deck(env, cpu, "dac", "ends", ends_deck(env))
    keys = [f"code{c}_{n}" for c in (0, 255) for n in ("vref", "vrefl", "vrefh", "nb")]
    values = figures(log, "ends", r"code\d+_\w+", keys)
    if values["code0_nb"] < 0.1:
        raise FitError(f"bias did not start: NB {values['code0_nb']:.3f} V")
    low, high = values["code0_vref"], values["code255_vref"]
    if not 0 < low < high < env["vdd"]:
        raise FitError(f"DAC end points {low:.4f} and {high:.4f} V are out of order")

    text, stop = vrefh_drop_deck(env)
    log = run_deck(env, cpu, "dac", "vrefh_drop", text)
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
    # at the rails, so the VREG grid takes the rails from sources and spares the kit cells'
    # parasitic nodes in its forty runs.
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
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.15 v(xdco.ring2)=0.3")
    lines += control_head()
    lines.append("save v(osc) i(vreg)")
    stops = {}
    for band in range(BANDS):
        for k, level in enumerate(thermometer(band)):
            lines.append(f"alter vb{k} dc = {level * vdd}")
        for index, vreg in enumerate(grid):
            hz = guess_hz(band, vreg)
            stop = 0.2e-9 + 8 / hz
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
    log = run_deck(env, cpu, "ring", "ring", text)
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
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.15 v(xdco.ring2)=0.3 " +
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
    log = run_deck(env, cpu, "path", "path", text)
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
    # At tt and ff the 4 GHz reference sits far below the supply, so the sweep runs on below it
    bottom = min(vdd - 0.25, vref - 0.05)
    lines.append(f"dc vsupply {vdd:.4f} {bottom:.4f} -0.002")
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
    log = run_deck(env, cpu, "ldo", "ldo", ldo_deck(env, vref, load))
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
    log = run_deck(env, cpu, "dac", "ref", ref_deck(env, code, load))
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


def ring_regulator_deck(env, title, band, vref, supply, reference, stop, name):
    lines = [deck_start(env, title)]
    lines.append(f"Vsupply vdd 0 {supply}")
    lines.append(f"Vref vref 0 {reference}")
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
    lines.append(".ic v(xdco.ring0)=0 v(xdco.ring1)=0.15 v(xdco.ring2)=0.3")
    lines += control_head()
    lines.append("save v(osc) v(vreg) v(vref)")
    lines.append(f"tran 1p {stop:.4e} 0 {MAX_STEP:.4e}")
    lines += stop_echo(f"{name}_stop")
    lines.append(f"wrdata {name}.txt v(osc) v(vreg) v(vref)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def slew_deck(env, band, vref, lsb):
    low = vref - SLEW_CODES * lsb
    edge = 20e-12
    reference = (f"pwl(0 {vref:.5f} {SLEW_DOWN:.4e} {vref:.5f} {SLEW_DOWN + edge:.4e} {low:.5f} "
                 f"{SLEW_UP:.4e} {low:.5f} {SLEW_UP + edge:.4e} {vref:.5f})")
    return ring_regulator_deck(env, "sadring fit: regulator offset and slew with the ring as load",
                               band, vref, "{vdd}", reference, SLEW_STOP, "slew")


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
    # the search starts at the last point before the step, which a fast step may leave behind at once
    window[np.flatnonzero(times < start)[-1]] = True
    lower = measure.crossings(times[window], values[window], initial + 0.2 * step, edge)
    upper = measure.crossings(times[window], values[window], initial + 0.8 * step, edge)
    if lower.size == 0 or upper.size == 0 or upper[0] <= lower[0]:
        raise measure.MeasureError(f"the step at {start:.6g} s does not pass 20 % and 80 % in order")
    return 0.6 * abs(step) / (upper[0] - lower[0])


def slower(down, up):
    """The slower of the two slew rates, which sets how long a large code step takes."""
    if not (down > 0 and up > 0):
        raise FitError(f"slew rates {down} and {up} must both be positive")
    return min(down, up)


def fit_slew(env, cpu, band, vref, lsb):
    log = run_deck(env, cpu, "ldo", "slew", slew_deck(env, band, vref, lsb))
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
    return {"ldo_offset_v": offset, "ldo_slew_v_per_ns": slower(down, up) * 1e-9,
            "slew_down_v_per_ns": down * 1e-9, "slew_up_v_per_ns": up * 1e-9, "slew_ring_ghz": hz / 1e9}


# A check of the averaged load: the regulator with the ring itself and 10 mV of VDD ripple at
# 200 MHz, the frequency nearest the DCO rate, where the ring's pulsed current departs most from
# its average. Lower frequencies would need microseconds of ring.

CHECK_HZ = 200e6
CHECK_RIPPLE = 0.01
CHECK_SETTLE = 7e-9
CHECK_STOP = CHECK_SETTLE + 4 / CHECK_HZ
CHECK_LIMIT_DB = 3.0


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


def fit_ripple_check(env, cpu, band, vref):
    supply = f"sin({{vdd}} {CHECK_RIPPLE} {CHECK_HZ:.4e} {CHECK_SETTLE:.4e})"
    text = ring_regulator_deck(env, "sadring fit: regulator supply rejection with the ring itself",
                               band, vref, supply, f"{vref:.5f}", CHECK_STOP, "ripple")
    log = run_deck(env, cpu, "ldo", "ripple", text)
    check_stops(figures(log, "ripple", "ripple_stop", ["ripple_stop"]), {"ripple_stop": CHECK_STOP}, "ripple")
    data = waves(env, "ripple.txt", ["osc", "vreg", "vref"])
    t, osc = data["osc"]
    try:
        edges = measure.crossings(t, osc, vref / 2, "rise")
        edges = edges[edges >= CHECK_SETTLE]
        # whole ring cycles take out the ring's own ripple at the DCO rate
        middle, vreg = cycle_means(t, data["vreg"][1], edges)
        amplitude = tone_amplitude(middle, vreg, CHECK_HZ)
    except measure.MeasureError as error:
        raise FitError(f"ripple check: {error}") from None
    if not amplitude > 0:
        raise FitError("ripple check: no ripple on VREG")
    return 20 * math.log10(CHECK_RIPPLE / amplitude)


# PFD and TDC: codes, sign and delays at a few leads, REF and FB through kit inverters

TDC_PERIOD = 2e-9
TDC_FIRST = 1e-9
# e = t(FB) - t(REF) in ps for each cycle, and the supply offset in mV. The step comes from the
# codes at 100 and 400 ps, so one code of quantization is about 3 % of it; 400 ps stays inside
# the line's range at every corner.
TDC_CYCLES = [(400, 0), (100, 0), (-100, 0), (0, 0), (3, 0), (-3, 0), (6, 0), (-6, 0),
              (100, -KVDD_MV), (100, KVDD_MV)]
TDC_STEP = 2e-12


def driver_pulses(edges, vdd, high=1e-9):
    # a kit inverter's input, so its output rises at each edge with a 20 ps ramp
    points = [f"0 {vdd}"]
    for edge in edges:
        points += [f"{edge - 10e-12:.6e} {vdd}", f"{edge + 10e-12:.6e} 0",
                   f"{edge + high - 10e-12:.6e} 0", f"{edge + high + 10e-12:.6e} {vdd}"]
    return " ".join(points)


def supply_steps(vdd, cycles):
    # the supply moves in the idle half of the cycle before the one that uses it
    points = [f"0 {vdd:.5f}"]
    level = vdd
    for k, (_, offset) in enumerate(cycles):
        target = vdd + offset / 1000
        if target != level:
            at = TDC_FIRST + k * TDC_PERIOD - 0.6e-9
            points += [f"{at:.6e} {level:.5f}", f"{at + 0.2e-9:.6e} {target:.5f}"]
            level = target
    return " ".join(points)


def tdc_deck(env, cycles=TDC_CYCLES, step=TDC_STEP):
    vdd = env["vdd"]
    ref_edges = [TDC_FIRST + k * TDC_PERIOD for k in range(len(cycles))]
    fb_edges = [edge + lead * 1e-12 for edge, (lead, _) in zip(ref_edges, cycles)]
    stop = TDC_FIRST + len(cycles) * TDC_PERIOD - 0.5e-9
    lines = [deck_start(env, "sadring fit: PFD and TDC codes, sign and delays")]
    # the kit flip-flops' stacked nodes stall Newton without a shunt on every node
    lines.append(".option rshunt=1e10")
    lines.append(f"Vsupply vdd 0 pwl({supply_steps(vdd, cycles)})")
    lines.append("Vstim vstim 0 {vdd}")
    # a 4 ps RC rounds the sources' corners, where the kit's extracted drivers stall Newton at ff
    lines.append(f"Vrefn refn_source 0 pwl({driver_pulses(ref_edges, vdd)})")
    lines.append(f"Vfbn fbn_source 0 pwl({driver_pulses(fb_edges, vdd, 450e-12)})")
    lines.append("Rrefn refn_source refn 1k")
    lines.append("Crefn refn 0 4f")
    lines.append("Rfbn fbn_source fbn 1k")
    lines.append("Cfbn fbn 0 4f")
    lines.append("xrefdrv 0 vstim refn ref INVx2_ASAP7_75t_R")
    lines.append("xfbdrv 0 vstim fbn fb INVx2_ASAP7_75t_R")
    lines.append("Cw_ref ref 0 {1f*wire}")
    lines.append("Cw_fb fb 0 {1f*wire}")
    lines += pfd_tdc_lines(env)
    lines += control_head()
    saved = ["v(vdd)", "v(ref)", "v(fb)", "v(start)", "v(stop)", "v(sgn)"] + [f"v(q{k})" for k in range(TAPS)]
    lines.append("save " + " ".join(saved))
    lines.append(f"tran 1p {stop:.4e} 0 {step:.4e} uic")
    lines += stop_echo("tdc_stop")
    lines.append("wrdata tdc.txt " + " ".join(saved))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stop, ref_edges


def pfd_tdc_lines(env):
    # Ports are matched by name, so the PFD's raw flip-flop outputs reach the TDC's mutex when
    # both cells have them (UPQ, DNQ), and REF and FB reach a TDC that takes those instead.
    nets = {"VDD": "vdd", "VSS": "0"}
    return [instance(env, "xpfd", "sadring_pfd", nets), instance(env, "xtdc", "sadring_tdc", nets)]


def thermometer_code(levels):
    """Number of ones in a thermometer code read from tap 0 up; a one above a zero is a bubble."""
    ones = [bool(level) for level in levels]
    count = sum(ones)
    if ones != [True] * count + [False] * (len(ones) - count):
        raise measure.MeasureError("code " + "".join("1" if one else "0" for one in ones) + " has a bubble")
    return count


def read_cycles(data, ref_edges, vdd, cycles):
    """Per cycle: lead e, code, SGN level, and the START and STOP delays from the first and second input edge."""
    t, ref = data["ref"]
    fb = data["fb"][1]
    reference = measure.crossings(t, ref, vdd / 2, "rise")
    feedback = measure.crossings(t, fb, vdd / 2, "rise")
    starts = measure.crossings(t, data["start"][1], vdd / 2, "rise")
    stops = measure.crossings(t, data["stop"][1], vdd / 2, "rise")
    rows = []
    for nominal, (lead, offset) in zip(ref_edges, cycles):
        supply = vdd + offset / 1000
        near = reference[np.abs(reference - nominal) < 0.25 * TDC_PERIOD]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} REF edges near {nominal:.4g} s")
        r = float(near[0])
        near = feedback[np.abs(feedback - r) < 0.25 * TDC_PERIOD]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} FB edges near the REF edge at {r:.4g} s")
        f = float(near[0])
        first, second = min(r, f), max(r, f)
        start = starts[(starts > first) & (starts < first + 0.25 * TDC_PERIOD)]
        stop = stops[(stops > second) & (stops < second + 0.25 * TDC_PERIOD)]
        if start.size != 1 or stop.size != 1:
            raise measure.MeasureError(f"cycle at {r:.4g} s: {start.size} START and {stop.size} STOP edges")
        read = r + 0.5 * TDC_PERIOD
        levels = [np.interp(read, t, data[f"q{k}"][1]) > supply / 2 for k in range(TAPS)]
        rows.append({"e": f - r, "code": thermometer_code(levels), "offset": offset,
                     "sgn": bool(np.interp(read, t, data["sgn"][1]) > supply / 2),
                     "start": float(start[0]) - first, "stop": float(stop[0]) - second})
    return rows


def zero_edge(step, far, near):
    """Zero-bin edge on one side, bracketed by a far lead's code under a uniform step and by near leads' codes.

    far is (|e|, code) with code >= 1; near is a list of (|e|, code) on the same side. Returns |edge|.
    """
    size, code = far
    if code < 1:
        raise measure.MeasureError(f"the lead of {size * 1e12:.1f} ps reads Q = 0")
    low, high = size - code * step, size - (code - 1) * step
    for distance, value in near:
        if value == 0:
            low = max(low, distance)
        else:
            high = min(high, distance)
    if low > high:
        raise measure.MeasureError(f"codes disagree on the zero-bin edge ({low * 1e12:.2f} to {high * 1e12:.2f} ps)")
    return 0.5 * (low + high)


def sign_offset(rows):
    """Lead above which SGN reads REF first, bracketed by the leads that read each way."""
    late = [row["sgn"] for row in rows if row["e"] > 50e-12]
    early = [row["sgn"] for row in rows if row["e"] < -50e-12]
    if not late or not early or len(set(late)) != 1 or len(set(early)) != 1 or late[0] == early[0]:
        raise measure.MeasureError("SGN does not read one level for REF first and the other for FB first")
    ref_first = late[0]
    below = [row["e"] for row in rows if row["sgn"] != ref_first]
    above = [row["e"] for row in rows if row["sgn"] == ref_first]
    low, high = max(below), min(above)
    if low >= high:
        raise measure.MeasureError(f"SGN is not monotonic in the lead ({low * 1e12:.2f} and {high * 1e12:.2f} ps)")
    if high - low > 12e-12:
        raise measure.MeasureError(f"SGN changes between {low * 1e12:.2f} and {high * 1e12:.2f} ps, "
                                   "outside the small leads")
    return 0.5 * (low + high)


def tdc_figures(rows):
    nominal = [row for row in rows if row["offset"] == 0]
    big = sorted((row for row in nominal if abs(row["e"]) > 50e-12), key=lambda row: row["e"])
    positive = [row for row in big if row["e"] > 0]
    negative = [row for row in big if row["e"] < 0]
    if len(positive) < 2 or not negative:
        raise measure.MeasureError("need two large positive leads and one large negative lead")
    short, long = positive[0], positive[-1]
    if long["code"] <= short["code"]:
        raise measure.MeasureError(f"codes {short['code']} and {long['code']} do not rise with the lead")
    step = (long["e"] - short["e"]) / (long["code"] - short["code"])
    small = [row for row in nominal if abs(row["e"]) <= 50e-12]
    # a lead within a fraction of a ps of zero counts on both sides
    zero_pos = zero_edge(step, (short["e"], short["code"]),
                         [(row["e"], row["code"]) for row in small if row["e"] > -0.5e-12])
    zero_neg = zero_edge(step, (-negative[-1]["e"], negative[-1]["code"]),
                         [(-row["e"], row["code"]) for row in small if row["e"] < 0.5e-12])
    delays = [0.5 * (row["start"] + row["stop"]) for row in big]
    supplies = {row["offset"]: 0.5 * (row["start"] + row["stop"]) for row in rows if row["offset"] != 0}
    if sorted(supplies) != [-KVDD_MV, KVDD_MV]:
        raise measure.MeasureError("the PFD needs one cycle at each supply offset")
    return {
        "tdc_step_ps": step * 1e12,
        "tdc_taps": TAPS,
        "tdc_zero_pos_ps": zero_pos * 1e12,
        "tdc_zero_neg_ps": -zero_neg * 1e12,
        "tdc_sign_offset_ps": sign_offset(nominal) * 1e12,
        "pfd_delay_ps": float(np.mean(delays)) * 1e12,
        "pfd_kvdd_ps_per_mv": (supplies[KVDD_MV] - supplies[-KVDD_MV]) * 1e12 / (2 * KVDD_MV),
    }


def fit_tdc(env, cpu):
    text, stop, edges = tdc_deck(env)
    log = run_deck(env, cpu, "tdc", "tdc", text)
    check_stops(figures(log, "tdc", "tdc_stop", ["tdc_stop"]), {"tdc_stop": stop}, "tdc")
    names = ["vdd", "ref", "fb", "start", "stop", "sgn"] + [f"q{k}" for k in range(TAPS)]
    data = waves(env, "tdc.txt", names)
    try:
        measure.reached(data["ref"][0], stop, 1e-12)
        rows = read_cycles(data, edges, env["vdd"], TDC_CYCLES)
        for row in rows:
            print(f"tdc_cycle e = {row['e'] * 1e12:.2f} ps, Q = {row['code']}, SGN = {int(row['sgn'])}, "
                  f"VDD {row['offset']:+.0f} mV", file=sys.stderr)
        return tdc_figures(rows)
    except measure.MeasureError as error:
        raise FitError(f"tdc: {error}") from None


# the whole fit

def vreg_grid(ends):
    low = ends["dac_vrefl_v"]
    top = low + (ends["dac_vrefh_v"] - low) * 255 / 256
    return [float(v) for v in np.linspace(low, top, GRID)]


def fit(env, cpu=None):
    """Every block parameter of the model at env's corner, from short transistor runs."""
    cpu = {} if cpu is None else cpu
    params = {"corner": env["corner"], "vdd_v": env["vdd"], "temp_c": env["temp"]}
    run_deck_folder(env)

    # Two decks at a time: the TDC beside the ring, then the path beside the regulator's.
    # Each branch keeps its own CPU parts.
    with ThreadPoolExecutor(max_workers=2) as pool:
        tdc = pool.submit(fit_tdc, env, cpu)
        ends = fit_ends(env, cpu)
        grid = vreg_grid(ends)
        table, current = fit_ring(env, cpu, grid)
        band, vreg = four_ghz_point(grid, table)
        path = pool.submit(fit_path, env, cpu, band, vreg)

        load = ring_load(grid, current[band])
        lsb = (ends["dac_vrefh_v"] - ends["dac_vrefl_v"]) / 256
        code = min(255, max(0, round((vreg - ends["dac_vrefl_v"]) / lsb)))
        reference = fit_ref(env, cpu, code, load)
        regulator = fit_ldo(env, cpu, vreg, load)
        slew = fit_slew(env, cpu, band, vreg, lsb)
        checked = fit_ripple_check(env, cpu, band, vreg)
        fitted_path, fitted_tdc = path.result(), tdc.result()

    params["dco_vreg_v"] = grid
    params["dco_f_ghz"] = [[hz / 1e9 for hz in row] for row in table]
    params.update(ends)
    params.update(fitted_path)
    params.update(reference)
    params.update({key: regulator[key] for key in ("ldo_bw_mhz", "ldo_psrr_db", "ldo_dropout_v")})
    params["psrr_mhz"] = list(PSRR_MHZ)
    params.update({key: slew[key] for key in ("ldo_offset_v", "ldo_slew_v_per_ns")})
    params.update(fitted_tdc)

    # the averaged ring load and the ring itself must agree on the regulator's operating point
    averaged = regulator["ldo_vreg_dc_v"] - vreg
    if abs(averaged - slew["ldo_offset_v"]) > 3e-3:
        raise FitError(f"regulator offset {1e3 * averaged:.2f} mV with the ring's averaged load against "
                       f"{1e3 * slew['ldo_offset_v']:.2f} mV with the ring itself")
    if abs(checked - params["ldo_psrr_db"][PSRR_MHZ.index(200)]) > CHECK_LIMIT_DB:
        raise FitError(f"regulator rejection at 200 MHz {params['ldo_psrr_db'][-1]:.1f} dB with the ring's "
                       f"averaged load against {checked:.1f} dB with the ring itself")
    cpu["operating_point"] = {"band": band, "vreg_v": vreg, "code": code, "ripple_check_db": checked,
                              "slew_down_v_per_ns": slew["slew_down_v_per_ns"],
                              "slew_up_v_per_ns": slew["slew_up_v_per_ns"],
                              "averaged_load_offset_v": averaged}
    return {key: plain(value) for key, value in params.items()}


def fit_key(env):
    """A digest of all that decides the fit: the corner's header and netlist as the benches
    get them, the conditions, and the sources of the fit and the benches' helpers."""
    digest = hashlib.sha256()
    for text in (header_text(env), netlist_text(env)):
        # signoff heads each bench's netlist with a comment naming the bench
        lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
        digest.update("\n".join(lines).encode())
    digest.update(f"{env['corner']} {env['vdd']} {env['temp']}".encode())
    for folder in ("model", "benches"):
        for source in sorted((ROOT / folder).glob("*.py")):
            digest.update(source.name.encode() + source.read_bytes())
    return digest.hexdigest()[:20]


def shared_fit(env, cpu=None):
    """fit(env), run once for every bench of the tree that asks with the same key.

    The benches of one corner (loop, step, model) fit the same blocks from the same
    netlist; the first to ask runs the fit and leaves fit.json under build/fits/KEY, and
    the others wait on its lock and read it. A fit that failed leaves nothing, so the
    next bench runs it again and fails on its own."""
    folder = ROOT / "build" / "fits" / fit_key(env)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = folder / "fit.json"
        if result.is_file():
            made = (folder / "made_by.txt").read_text().strip()
            print(f"fit: shared, run by {made}", file=sys.stderr, flush=True)
            return json.loads(result.read_text())
        params = fit(env, cpu)
        (folder / "made_by.txt").write_text(f"{env['dir']}\n")
        partial = folder / f"fit.json.{os.getpid()}"
        partial.write_text(json.dumps(params, indent=1) + "\n")
        partial.replace(result)
        return params


def plain(value):
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def printed(params):
    lines = []
    for key, value in params.items():
        if key == "dco_f_ghz":
            for band, row in enumerate(value):
                lines += [f"fit_dco_f_ghz_b{band}_{k} = {hz:.5g}" for k, hz in enumerate(row)]
        elif key in ("ldo_psrr_db", "vref_psrr_db"):
            lines += [f"fit_{key}_{mhz}mhz = {db:.4g}" for mhz, db in zip(PSRR_MHZ, value)]
        elif isinstance(value, list):
            lines += [f"fit_{key}_{k} = {item:.6g}" for k, item in enumerate(value)]
        elif isinstance(value, str):
            continue
        else:
            lines.append(f"fit_{key} = {value:.6g}")
    return lines


def main():
    env = environment()
    cpu = {}
    params = fit(env, cpu)
    for line in printed(params):
        print(line)
    point = cpu.pop("operating_point")
    print(f"fit_point_band = {point['band']}")
    print(f"fit_point_vreg_v = {point['vreg_v']:.5f}")
    print(f"fit_point_code = {point['code']}")
    print(f"fit_slew_down_v_per_ns = {point['slew_down_v_per_ns']:.5g}")
    print(f"fit_slew_up_v_per_ns = {point['slew_up_v_per_ns']:.5g}")
    print(f"fit_ldo_psrr_ring_200mhz_db = {point['ripple_check_db']:.4g}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    (env["dir"] / "fit.json").write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
