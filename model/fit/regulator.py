"""Regulator: VREG = VREF + offset through one pole, a slew limit, VDD rejection and dropout."""

import math

import numpy as np

import measure
from corner import deck_start
from .readings import bandwidth, cycle_means, dropout, rejection_db, tone_amplitude
from .reference import PSRR_MHZ
from .ring import band_drivers
from .spice import (BANDS, MAX_STEP, FitError, check_stops, control_head, figures, run_deck,
                    stop_echo, waves)


# small-signal responses and dropout with the ring's averaged load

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


# offset at 4.0 GHz and slew on a large code step, with the ring itself as load

SLEW_CODES = 64
# The regulator and the ring settle from the held start within 2 ns. The slow step down needs
# its whole 5 ns, the fast step up 3.5 ns.
SLEW_SETTLE = 3e-9
SLEW_DOWN = 5e-9
SLEW_UP = 10e-9
SLEW_STOP = 13.5e-9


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


CHECK_HZ = 200e6
CHECK_RIPPLE = 0.01
CHECK_SETTLE = 3e-9
CHECK_STOP = CHECK_SETTLE + 3 / CHECK_HZ
CHECK_LIMIT_DB = 3.0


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
