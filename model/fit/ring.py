"""Ring: f(band, VREG) and its current on a VREG grid, VREG forced, band drivers on VDD."""

import math

import numpy as np

import measure
from corner import deck_start
from .spice import (BANDS, MAX_STEP, STEPS_PER_CYCLE, FitError, check_stops, control_head,
                    figures, run_deck, stop_echo, thermometer, waves)

GRID = 5
TARGET_HZ = 4.0e9
# The ring is at its own rate from the first cycle after its start, so one edge is skipped
# and three cycles are timed. Twice as many move f by under 1e-4.
RING_CYCLES = 4
RING_SKIP = 1


def vreg_grid(ends):
    low = ends["dac_vrefl_v"]
    top = low + (ends["dac_vrefh_v"] - low) * 255 / 256
    return [float(v) for v in np.linspace(low, top, GRID)]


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
            stop = 0.2e-9 + RING_CYCLES / hz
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
                hz, amps = cycle_figures(t, v, data["ivreg"][1], vreg / 2, RING_SKIP)
            except measure.MeasureError as error:
                raise FitError(f"ring band {band} at {vreg:.3f} V: {error}") from None
            row.append(hz)
            # a source delivering current reads negative
            drawn.append(-amps)
        table.append(row)
        current.append(drawn)
    return table, current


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


def ring_load(grid, current):
    # The ring's own cycle-averaged current against VREG, from the ring runs. Far below the DCO
    # rate this is the load the regulator sees, and it carries the ring's incremental conductance,
    # which is larger than I/V.
    points = ", ".join(f"{v:.5f}, {i:.5e}" for v, i in zip(grid, current))
    return f"Bring vreg 0 I = pwl(V(vreg), {points})"
