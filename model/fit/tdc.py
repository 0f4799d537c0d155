"""PFD and TDC: step, zero-bin edges, sign offset and delay, REF and FB through kit inverters."""

import sys

import numpy as np

import measure
from corner import deck_start
from .spice import KVDD_MV, FitError, check_stops, control_head, figures, instance, run_deck, stop_echo, waves

TAPS = 56
# The codes of a 400 ps lead are settled 0.5 ns after REF at ss, so the cycles come at 1 GHz.
# Codes and delays are those of 500 MHz cycles to 0.01 ps.
TDC_PERIOD = 1e-9
TDC_FIRST = 1e-9
TDC_READ = 0.65e-9
# the supply ramps after the read, 0.3 to 0.1 ns ahead of the REF edge of the cycle that uses it
TDC_RAMP = 0.3e-9
TDC_WINDOW = 0.45e-9
# e = t(FB) - t(REF) in ps for each cycle, and the supply offset in mV. The step comes from the
# codes at 100 and 400 ps, so one code of quantization is about 3 % of it; 400 ps stays inside
# the line's range at every corner.
TDC_CYCLES = [(400, 0), (100, 0), (-100, 0), (0, 0), (3, 0), (-3, 0), (6, 0), (-6, 0),
              (100, -KVDD_MV), (100, KVDD_MV)]
TDC_STEP = 2e-12


def driver_pulses(edges, vdd, high):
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
            at = TDC_FIRST + k * TDC_PERIOD - TDC_RAMP
            points += [f"{at:.6e} {level:.5f}", f"{at + 0.2e-9:.6e} {target:.5f}"]
            level = target
    return " ".join(points)


def tdc_deck(env, cycles=TDC_CYCLES, step=TDC_STEP):
    vdd = env["vdd"]
    ref_edges = [TDC_FIRST + k * TDC_PERIOD for k in range(len(cycles))]
    fb_edges = [edge + lead * 1e-12 for edge, (lead, _) in zip(ref_edges, cycles)]
    stop = ref_edges[-1] + TDC_READ + 0.1e-9
    lines = [deck_start(env, "sadring fit: PFD and TDC codes, sign and delays")]
    # the kit flip-flops' stacked nodes stall Newton without a shunt on every node
    lines.append(".option rshunt=1e10")
    lines.append(f"Vsupply vdd 0 pwl({supply_steps(vdd, cycles)})")
    lines.append("Vstim vstim 0 {vdd}")
    # a 4 ps RC rounds the sources' corners, where the kit's extracted drivers stall Newton at ff
    lines.append(f"Vrefn refn_source 0 pwl({driver_pulses(ref_edges, vdd, 0.5 * TDC_PERIOD)})")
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
        near = feedback[np.abs(feedback - r) < TDC_WINDOW]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} FB edges near the REF edge at {r:.4g} s")
        f = float(near[0])
        first, second = min(r, f), max(r, f)
        start = starts[(starts > first) & (starts < first + TDC_WINDOW)]
        stop = stops[(stops > second) & (stops < second + TDC_WINDOW)]
        if start.size != 1 or stop.size != 1:
            raise measure.MeasureError(f"cycle at {r:.4g} s: {start.size} START and {stop.size} STOP edges")
        read = r + TDC_READ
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
        raise measure.MeasureError(f"SGN is not monotonic in REF's advance "
                                   f"({low * 1e12:.2f} and {high * 1e12:.2f} ps)")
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
    text, stop, edges = tdc_deck(env, TDC_CYCLES, TDC_STEP)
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
