"""Divider restart: the release after the REF edge that samples SYNC, from REF's lead on CK."""

import sys

import numpy as np

import measure
from corner import deck_start
from .spice import MAX_STEP, FitError, bits, check_stops, control_head, figures, instance, run_deck, stop_echo, waves

RATIO = 4
RESTARTS = 12
# Every restart takes a REF rise with SYNC high and one with SYNC low, so REF runs at 1 GHz
# to keep the deck short. The release hangs on REF's edge alone, not on its period.
REF_PERIOD = 1e-9
REF_FIRST = 0.5e-9
RESTART_PERIOD = 2 * REF_PERIOD
# The restarts are 8 CK periods and 10 ps apart, so REF's lead on the next CK edge falls from
# 130 ps in 10 ps steps. That brackets the release at every corner (39 to 81 ps from ff to ss).
# At a ratio of 4 the second FB rise of each restart still comes before the next SYNC.
FIRST_LEAD = 130e-12
LEAD_STEP = 10e-12
CK_PERIOD = (RESTART_PERIOD - LEAD_STEP) / 8
FIRST_RESTART = REF_FIRST + REF_PERIOD
CK_DELAY = (FIRST_RESTART + FIRST_LEAD) % CK_PERIOD
STOP = REF_FIRST + REF_PERIOD / 2 + RESTARTS * RESTART_PERIOD
# measured CK and REF edges may leave their grids by this much
GRID_TOLERANCE = 0.5e-12


def sync_source(vdd):
    # a kit inverter's input, so SYNC rises with REF's fall and falls with the next one
    points = [f"0 {vdd}"]
    for k in range(RESTARTS):
        rise = REF_FIRST + REF_PERIOD / 2 + k * RESTART_PERIOD
        fall = rise + REF_PERIOD
        points += [f"{rise:.6e} {vdd}", f"{rise + 20e-12:.6e} 0", f"{fall:.6e} 0", f"{fall + 20e-12:.6e} {vdd}"]
    return " ".join(points)


def restart_deck(env):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring fit: divider restarts against REF's lead on CK")]
    lines.append("Vsupply vdd 0 {vdd}")

    # the div bench's drivers and wire loads
    lines.append(f"Vck cks 0 pulse(0 {{vdd}} {CK_DELAY:.6e} 20p 20p {CK_PERIOD / 2 - 20e-12:.6e} {CK_PERIOD:.6e})")
    lines.append("xck1 0 vdd cks ckm INVx2_ASAP7_75t_R")
    lines.append("xck2 0 vdd ckm ck INVx4_ASAP7_75t_SL")
    lines.append("Cw_ckm ckm 0 {0.15f*wire}")
    lines.append("Cw_ck ck 0 {1f*wire}")
    lines.append(f"Vref refs 0 pulse({{vdd}} 0 {REF_FIRST:.6e} 20p 20p {REF_PERIOD / 2 - 20e-12:.6e} {REF_PERIOD:.6e})")
    lines.append("xref 0 vdd refs ref INVx2_ASAP7_75t_R")
    lines.append("Cw_ref ref 0 {1f*wire}")
    lines.append(f"Vsync syncs 0 pwl({sync_source(vdd)})")
    lines.append("xsync 0 vdd syncs sync INVx2_ASAP7_75t_R")
    lines.append("Cw_sync sync 0 {1f*wire}")
    for k, level in enumerate(bits(RATIO - 3, 3)):
        lines.append(f"Vp{k} p{k} 0 {{{level}*vdd}}")

    lines.append(instance(env, "xdiv", "sadring_div", {"VDD": "vdd", "VSS": "0"}))

    # FB loads: the PFD's flip-flop clock and the TDC's sign sampler
    lines.append("xpfd 0 vdd fb 0 pfd_qn DFFHQNx1_ASAP7_75t_R")
    lines.append("xsgn 0 vdd fb sgn_n INVx1_ASAP7_75t_SL")
    lines.append("Cw_pfd_qn pfd_qn 0 {0.15f*wire}")
    lines.append("Cw_sgn_n sgn_n 0 {0.15f*wire}")

    # The TSPC divider has no operating point, so the run starts from zero and the first
    # restart sets its state.
    lines += control_head()
    lines.append("save v(ck) v(ref) v(sync) v(fb)")
    lines.append(f"tran 1p {STOP:.4e} 0 {MAX_STEP:.4e} uic")
    lines += stop_echo("restart_stop")
    lines.append("wrdata restart.txt v(ck) v(ref) v(sync) v(fb)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def on_grid(edges, name):
    """First edge and period of edges that repeat at one period, within GRID_TOLERANCE."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} {name} edges, need at least 3")
    index = np.arange(edges.size)
    period, first = np.polyfit(index, edges, 1)
    worst = float(np.max(np.abs(edges - first - period * index)))
    if worst > GRID_TOLERANCE:
        raise measure.MeasureError(f"{name} edges stray {worst * 1e12:.2f} ps from a period of {period * 1e12:.3f} ps")
    return float(first), float(period)


def edge_after(ck, start, end):
    """CK edges between start and end, so 1 when end follows the first CK edge after start."""
    return int(np.sum((ck > start) & (ck < end)))


def read_restarts(data, vdd, stop):
    """Edges at the divider's pins and, for each restart, its SYNC, REF edge, lead and FB rises."""
    t, ck = data["ck"]
    level = vdd / 2
    measure.reached(t, stop, 1e-12)
    ck_rises = measure.crossings(t, ck, level, "rise")
    ref_rises = measure.crossings(t, data["ref"][1], level, "rise")
    sync_rises = measure.crossings(t, data["sync"][1], level, "rise")
    sync_falls = measure.crossings(t, data["sync"][1], level, "fall")
    fb_rises = measure.crossings(t, data["fb"][1], level, "rise")
    if sync_rises.size == 0:
        raise measure.MeasureError("SYNC never rises")
    ck_first, ck_period = on_grid(ck_rises, "CK")
    ref_first, ref_period = on_grid(ref_rises, "REF")

    rows = []
    ends = list(sync_rises[1:]) + [t[-1]]
    for rise, end in zip(sync_rises, ends):
        falls = sync_falls[sync_falls > rise]
        if falls.size == 0 or falls[0] > end:
            raise measure.MeasureError(f"SYNC rises at {rise:.6g} s and does not fall before the next restart")
        fall = float(falls[0])
        restart = ref_rises[(ref_rises > rise) & (ref_rises < fall)]
        if restart.size != 1:
            raise measure.MeasureError(f"{restart.size} REF rises while SYNC is high from {rise:.6g} s")
        ref = float(restart[0])
        next_ck = ck_rises[ck_rises > ref]
        if next_ck.size == 0:
            raise measure.MeasureError(f"no CK edge after the REF edge at {ref:.6g} s")
        # FB is compared from the second CK edge after SYNC's rise, when the parking edge's
        # own FB level has settled, to the next SYNC rise
        parking = ck_rises[ck_rises > rise]
        if parking.size < 2:
            raise measure.MeasureError(f"no CK edges after SYNC's rise at {rise:.6g} s")
        start = float(parking[1])
        window = fb_rises[(fb_rises >= start) & (fb_rises < end)]
        rows.append({"sync": (float(rise), fall), "ref": ref, "lead": float(next_ck[0]) - ref,
                     "start": start, "end": float(end), "fb": [float(f) for f in window],
                     "parked": bool(np.interp(ref, t, data["fb"][1]) < level)})
    return {"ck_first": ck_first, "ck_period": ck_period, "ref_first": ref_first, "ref_period": ref_period,
            "ck_rises": ck_rises, "restarts": rows}


def first_edges(observed):
    """The CK edge after the restart edge of REF on which FB first rises, for each restart (1 or 2)."""
    edges = []
    for row in observed["restarts"]:
        if not row["fb"]:
            raise measure.MeasureError(f"FB does not rise after the REF edge at {row['ref']:.6g} s")
        first = row["fb"][0]
        if first < row["ref"]:
            raise measure.MeasureError(f"FB rises at {first:.6g} s, before the restart edge of REF at "
                                       f"{row['ref']:.6g} s, so it was not held low")
        if not row["parked"]:
            raise measure.MeasureError(f"FB is high at the restart edge of REF at {row['ref']:.6g} s")
        edge = edge_after(observed["ck_rises"], row["ref"], first)
        if edge not in (1, 2):
            raise measure.MeasureError(f"FB rises on CK edge {edge} after the REF edge at {row['ref']:.6g} s")
        edges.append(edge)
    return edges


def release(leads, edges):
    """Lead of REF on CK above which FB rises on the first CK edge: the midpoint between the classes."""
    if len(leads) != len(edges):
        raise measure.MeasureError(f"{len(leads)} leads and {len(edges)} edges")
    if any(edge not in (1, 2) for edge in edges):
        raise measure.MeasureError(f"edges must be 1 or 2, not {sorted(set(edges))}")
    first = [lead for lead, edge in zip(leads, edges) if edge == 1]
    second = [lead for lead, edge in zip(leads, edges) if edge == 2]
    if not first or not second:
        raise measure.MeasureError(f"{len(first)} restarts on the first CK edge and {len(second)} on the second, "
                                   "so the leads do not bracket the release")
    low, high = max(second), min(first)
    if low >= high:
        raise measure.MeasureError(f"a lead of {low * 1e12:.2f} ps gives the second CK edge and "
                                   f"{high * 1e12:.2f} ps the first")
    return 0.5 * (low + high)


def restart_record(observed, edges, ratio):
    # the model's check drives its divider from these, so it is kept in ps
    ps = 1e12
    return {
        "ratio": ratio,
        "ck_first_ps": observed["ck_first"] * ps, "ck_period_ps": observed["ck_period"] * ps,
        "ref_first_ps": observed["ref_first"] * ps, "ref_period_ps": observed["ref_period"] * ps,
        "sync_ps": [[rise * ps, fall * ps] for rise, fall in (row["sync"] for row in observed["restarts"])],
        "window_ps": [[row["start"] * ps, row["end"] * ps] for row in observed["restarts"]],
        "ref_ps": [row["ref"] * ps for row in observed["restarts"]],
        "lead_ps": [row["lead"] * ps for row in observed["restarts"]],
        "edge": edges,
        "fb_ps": [[f * ps for f in row["fb"]] for row in observed["restarts"]],
    }


def fit_restart(env, cpu):
    log = run_deck(env, cpu, "restart", "restart", restart_deck(env))
    check_stops(figures(log, "restart", "restart_stop", ["restart_stop"]), {"restart_stop": STOP}, "restart")
    data = waves(env, "restart.txt", ["ck", "ref", "sync", "fb"])
    try:
        observed = read_restarts(data, env["vdd"], STOP)
        edges = first_edges(observed)
        leads = [row["lead"] for row in observed["restarts"]]
        for lead, edge in sorted(zip(leads, edges)):
            print(f"restart lead {lead * 1e12:.2f} ps: FB on CK edge {edge}", file=sys.stderr)
        boundary = release(leads, edges)
    except measure.MeasureError as error:
        raise FitError(f"restart: {error}") from None
    return {"div_release_ps": boundary * 1e12, "div_restarts": restart_record(observed, edges, RATIO)}
