"""Bias and DAC: VREF = VREFL + (VREFH - VREFL) D/256, VREFH's dropout, VDD rejection and settling."""

import math

import numpy as np

import measure
from corner import deck_start
from .readings import dropout, rejection_db
from .spice import FitError, bits, check_stops, control_head, figures, run_deck, stop_echo, waves

PSRR_MHZ = [1, 3, 10, 30, 100, 200]


# end points from the real bias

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


# VDD rejection through bias, VREFH and DAC, and the DAC's settling into the regulator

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
