"""Buffer and divider: delays from the ring to CKOUT, CKDIV and FB, and their VDD sensitivity at 4.0 GHz."""

import numpy as np

import measure
from corner import deck_start
from .readings import cycle_means
from .ring import ring_lines
from .spice import (KVDD_MV, MAX_STEP, FitError, bits, check_stops, control_head, figures,
                    instance, run_deck, stop_echo, thermometer, waves)

RATIO = 8
# Supply offset, start of the reading and stop of each run. The low run lasts until the level
# shifter has centred, which it times. The delays move under 0.1 ps while it centres, so the
# high run is read from an earlier start.
PATH_RUNS = {"low": (-KVDD_MV, 6.5e-9, 12e-9), "high": (KVDD_MV, 3.5e-9, 6e-9)}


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
    for side, (delta, _, stop) in PATH_RUNS.items():
        supply = vdd + delta / 1000
        lines.append(f"alter vsupply dc = {supply:.5f}")
        for k, level in enumerate(thermometer(band)):
            lines.append(f"alter vbn{k} dc = {(1 - level) * supply:.5f}")
        for k in range(3):
            lines.append(f"alter vp{k} dc = {ratio_bits[k] * supply:.5f}")
        lines.append(f"tran 1p {stop:.4e} 0 {MAX_STEP:.4e} uic")
        lines += stop_echo(f"path_{side}_stop")
        lines.append(f"wrdata path_{side}.txt v(osc) v(ckout) v(ckdiv) v(fb) v(xbuf.bias)")
        lines.append("destroy all")
        stops[f"path_{side}_stop"] = stop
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
    _, means = cycle_means(t, v, edges)
    final = float(np.mean(means[-tail:]))
    if np.ptp(means[-tail:]) > tolerance:
        raise measure.MeasureError("the cycle mean is still moving over the last cycles (not centred)")
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return 0.0
    return float(edges[outside[-1] + 1] - edges[0])


def fit_path(env, cpu, band, vreg):
    vdd = env["vdd"]
    text, stops = path_deck(env, band, vreg)
    log = run_deck(env, cpu, "path", "path", text)
    check_stops(figures(log, "path", r"path_\w+_stop", stops), stops, "path")
    found = {}
    for side, (delta, settle, stop) in PATH_RUNS.items():
        supply = vdd + delta / 1000
        data = waves(env, f"path_{side}.txt", ["osc", "ckout", "ckdiv", "fb", "bias"])
        t, osc = data["osc"]
        try:
            measure.reached(t, stop, 1e-12)
            after = int(np.sum(measure.crossings(t, osc, vreg / 2, "rise") < settle))
            hz = measure.frequency(t, osc, vreg / 2, after)
            # the buffer inverts from OSC to CKOUT and to CKDIV
            figure = {"hz": hz}
            for name in ("ckout", "ckdiv"):
                rise = edge_delays(t, osc, vreg / 2, "rise", t, data[name][1], supply / 2, "fall", settle)
                fall = edge_delays(t, osc, vreg / 2, "fall", t, data[name][1], supply / 2, "rise", settle)
                figure[name] = 0.5 * (rise + fall)
            figure["div"] = latest_edge_delays(t, data["ckdiv"][1], supply / 2, t, data["fb"][1], supply / 2,
                                               settle)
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
