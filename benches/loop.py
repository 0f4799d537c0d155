#!/usr/bin/env python3
"""Closed loop on transistors at one corner: N = 8, 4.0 GHz, started in LOCK with a 100 ps phase error."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from corner import (ROOT, SpiceError, deck_start, environment, netlist_text,  # noqa: E402
                    parse_figures, run_ngspice)

REF_PERIOD = 2e-9
RATIO = 8
TARGET_HZ = 4.0e9
LEAD = 100e-12          # REF leads FB by this much at the first REF edge
SETTLE_START = 8e-9     # first REF edge no earlier than this: regulator, ring and divider settled
CYCLES = 40             # reference cycles after the first edge: settling, the lock flag, 20 more
STEP = 2e-12            # largest time step: 125 points a DCO cycle
TOP_BAND = 7
FRACTION_BITS = 4

Q_NETS = [f"Q{k}" for k in range(56)]
D_NETS = [f"D{k}" for k in range(8)]
B_NETS = [f"B{k}" for k in range(8)]
P_NETS = ["P0", "P1", "P2"]


LoopError = SpiceError






def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def thermometer(band):
    return [1 if k <= band else 0 for k in range(8)]



# tuning run: the ring through the real bias, DAC and regulator at fixed codes
def tune_deck(env, band, codes):
    lines = [deck_start(env, "sadring loop tuning: band and code for 4.0 GHz")]
    lines.append("VDD vdd 0 {vdd}")
    lines.append("Ven en 0 {vdd}")
    for k, level in enumerate(thermometer(band)):
        lines.append(f"Vb{k} b{k} 0 {{{level}*vdd}}")
    for k in range(8):
        lines.append(f"Vd{k} d{k} 0 0")
    lines.append("xbias vdd 0 en nb vrefl vrefh sadring_bias")
    lines.append("xdac vdd 0 vrefl vrefh " + " ".join(f"d{k}" for k in range(8)) + " vref sadring_dac")
    lines.append("xldo vdd 0 en nb vref vreg sadring_ldo")
    lines.append("xdco vreg 0 " + " ".join(f"b{k}" for k in range(8)) + " osc sadring_dco")
    lines.append("xbuf vdd vreg 0 osc ckout ckdiv sadring_buf")
    lines.append("Cfabric ckout 0 {50f*cfac}")
    lines.append("Cdivload ckdiv 0 {2f*wire}")
    lines.append(initial_conditions(""))
    lines.append(".control")
    lines.append("set noaskquit")
    for code in codes:
        for k, bit in enumerate(bits(code, 8)):
            lines.append(f"alter vd{k} dc = {bit * env['vdd']}")
        lines.append(f"tran 1p 8n 0 {STEP}")
        lines.append("let tstop = time[length(time) - 1]")
        lines.append(f"meas tran ta{code} when v(ckout)={env['vdd'] / 2} rise=10")
        lines.append(f"meas tran tb{code} when v(ckout)={env['vdd'] / 2} rise=20")
        lines.append(f"meas tran vr{code} avg v(vreg) from=6n to=8n")
        lines.append(f"echo code{code}_stop = $&tstop")
        lines.append(f"echo code{code}_vreg = $&vr{code}")
        lines.append(f"let f{code} = 10 / (tb{code} - ta{code})")
        lines.append(f"echo code{code}_hz = $&f{code}")
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def initial_conditions(prefix):
    # reference filters charged and the start-up timer done, so the 50 kHz filters need no
    # microseconds of settling; the values are typical ones, and the tuning run uses the same
    nodes = {"VREFL": 0.4515, "VREFH": 0.5820, "NB": 0.3329, "xbias.vxf": 0.3842,
             "xbias.vx": 0.3842, "xbias.pb": 0.3836, "xbias.tm": "{vdd}"}
    return ".ic " + " ".join(f"v({prefix}{node})={value}" for node, value in nodes.items())



def tune(env, band):
    codes = [64, 192]
    deck = env["dir"] / f"tune_b{band}.sp"
    deck.write_text(tune_deck(env, band, codes))
    text, _, _ = run_ngspice(deck, env["dir"] / f"tune_b{band}.log", 900)
    values = parse_figures(text, r"code\d+_(?:hz|stop|vreg)")
    frequency, vreg = {}, {}
    for code in codes:
        stop = values.get(f"code{code}_stop")
        hz = values.get(f"code{code}_hz")
        if stop is None or hz is None or stop < 8e-9 * 0.999:
            raise LoopError(f"tuning run of band {band} code {code} did not complete")
        frequency[code] = hz
        vreg[code] = values.get(f"code{code}_vreg")
        if vreg[code] is None:
            raise LoopError(f"tuning run of band {band} code {code}: no VREG reading")
    gain = (frequency[192] - frequency[64]) / 128.0
    if gain <= 0:
        raise LoopError(f"band {band}: frequency does not rise with code ({frequency})")
    code = 64 + (TARGET_HZ - frequency[64]) / gain
    level = vreg[64] + (vreg[192] - vreg[64]) * (code - 64) / 128
    return frequency, gain, code, level


def choose_band_and_code(env):
    # the band whose code for 4.0 GHz lies nearest mid-range; band 6 is the design's choice
    for band in (TOP_BAND - 1, TOP_BAND, TOP_BAND - 2):
        frequency, gain, code, level = tune(env, band)
        print(f"tune_b{band}_f64_ghz = {frequency[64] / 1e9:.4f}")
        print(f"tune_b{band}_f192_ghz = {frequency[192] / 1e9:.4f}")
        if 32 <= code <= 224:
            return band, code, gain, level
    raise LoopError("no band reaches 4.0 GHz inside the middle of its code range")


# TDC step: two leads through the real PFD and TDC, read the held code mid-period
def tdc_deck(env, leads):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring loop tuning: TDC step")]
    lines.append("VDD vdd 0 {vdd}")
    lines.append("Vstim vstim 0 {vdd}")
    ref_edges = [(1 + 2 * k) * 1e-9 for k in range(len(leads))]
    lines.append(f"Vrefn refn 0 PWL({inverted_pulses(ref_edges, vdd)})")
    lines.append(f"Vfbn fbn 0 PWL({inverted_pulses([e + lead for e, lead in zip(ref_edges, leads)], vdd)})")
    lines.append("xrefdrv 0 vstim refn ref INVx2_ASAP7_75t_R")
    lines.append("xfbdrv 0 vstim fbn fb INVx2_ASAP7_75t_R")
    lines.append("xpfd vdd 0 ref fb up dn upd start stop sadring_pfd")
    lines.append("xtdc vdd 0 ref fb start stop " + " ".join(f"q{k}" for k in range(56)) + " sgn sadring_tdc")
    stop = 2e-9 * len(leads) + 0.5e-9
    lines.append(".control")
    lines.append("set noaskquit")
    lines.append(f"tran 1p {stop:.4e} 0 {STEP} uic")
    lines.append("let tstop = time[length(time) - 1]")
    lines.append("echo tdc_stop = $&tstop")
    for k in range(len(leads)):
        read = (2 + 2 * k) * 1e-9
        lines.append(f"let count{k} = 0")
        for bit in range(56):
            lines.append(f"meas tran r{k}_{bit} find v(q{bit}) at={read:.4e}")
            lines.append(f"let count{k} = count{k} + (r{k}_{bit} gt {vdd / 2})")
        lines.append(f"echo tdc_count{k} = $&count{k}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stop


def tdc_step(env):
    # the first cycle only wakes the PFD and line up from the zero start
    leads = [200e-12, 150e-12, 300e-12]
    text, stop = tdc_deck(env, leads)
    deck = env["dir"] / "tdc_step.sp"
    deck.write_text(text)
    log, _, _ = run_ngspice(deck, env["dir"] / "tdc_step.log", 600)
    values = parse_figures(log, r"tdc_(?:stop|count\d)")
    if values.get("tdc_stop", 0) < stop * 0.999:
        raise LoopError("TDC step run did not reach its stop time")
    counts = [values.get(f"tdc_count{k}") for k in (1, 2)]
    if None in counts or counts[1] <= counts[0]:
        raise LoopError(f"TDC step run: codes {counts} for leads {leads[1:]}")
    return (leads[2] - leads[1]) / (counts[1] - counts[0])


def build_logic(env, band, code, fraction, gains):
    params = {
        "PRESET_STATE": 4, "PRESET_ENABLE": 1, "PRESET_RATIO": RATIO, "PRESET_BAND": band,
        "PRESET_CODE": code, "PRESET_FRACTION": fraction,
        "PRESET_KP": gains["kp"], "PRESET_KI": gains["ki"], "PRESET_KQ0": gains["kq0"],
    }
    options = " ".join(f"-G{name}={value}" for name, value in params.items())
    build = env["dir"] / "cosim"
    with open(env["dir"] / "cosim_build.log", "w") as log:
        proc = subprocess.run(["make", "-s", "cosim-lib", f"COSIM_BUILD={build}", "COSIM_NAME=loop",
                               f"COSIM_PARAMS={options}"], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT, timeout=900)
    library = build / "loop.so"
    if proc.returncode != 0 or not library.is_file():
        raise LoopError("building the logic for d_cosim failed, see cosim_build.log")
    return library


# loop gains from the measured ring and TDC: Kp in codes per TDC step (Q4.4),
# Ki in 1/1024 code per step per update
def loop_gains(kdco_hz, step_s):
    phase_per_code = REF_PERIOD * kdco_hz / TARGET_HZ      # FB phase per code per update
    proportional = 0.25 * step_s / phase_per_code             # a quarter of the error each update
    integral = proportional / 40.0                            # PI zero near 2 MHz
    kp = max(1, min(255, round(proportional * 16)))
    ki = max(1, min(255, round(integral * 1024)))
    return {"kp": kp, "ki": ki, "kq0": kp, "phase_per_code": phase_per_code}


def logic_buffers():
    # logic outputs reach the blocks through kit inverter pairs on the logic's own supply
    lines = []
    outputs = D_NETS + B_NETS + P_NETS + ["SYNC", "BIAS_EN", "LDO_EN"]
    for net in outputs:
        lines.append(f"xl_{net.lower()}a 0 vddl {net.lower()}_l {net.lower()}_m INVx1_ASAP7_75t_R")
        lines.append(f"xl_{net.lower()}b 0 vddl {net.lower()}_m {net} INVx2_ASAP7_75t_R")
    return lines


def inverted_pulses(edges, vdd):
    # PWL points for a kit inverter's input, so its output rises at each edge; 20 ps edges, 1 ns high
    points = [f"0 {vdd}"]
    for edge in edges:
        points += [f"{edge - 10e-12:.6e} {vdd}", f"{edge + 10e-12:.6e} 0",
                   f"{edge + 990e-12:.6e} 0", f"{edge + 1010e-12:.6e} {vdd}"]
    return " ".join(points)


def reference_source(first_edge, stop, vdd):
    edges = []
    if first_edge is not None:
        count = int((stop - first_edge) / REF_PERIOD) + 1
        edges = [first_edge + k * REF_PERIOD for k in range(count) if first_edge + k * REF_PERIOD < stop]
    return f"Vrefn refn 0 PWL({inverted_pulses(edges, vdd)})"


def loop_deck(env, library, band, code, first_edge, stop, save, vreg):
    vdd = env["vdd"]
    ones = thermometer(band)
    lines = [deck_start(env, "sadring closed loop, N = 8 at 4.0 GHz")]
    lines.append("VDD vdd 0 {vdd}")
    lines.append("VDDL vddl 0 {vdd}")
    lines.append("Vstim vstim 0 {vdd}")
    lines.append(reference_source(first_edge, stop, vdd))
    lines.append("xrefdrv 0 vstim refn REF INVx2_ASAP7_75t_R")
    # RST_N must fall after the start: the two-state model acts only on an edge
    lines.append("Vrst rst_a 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0 1.5n 0 1.52n {vdd})")
    lines.append("Vlow low_a 0 0")
    lines.append("")
    lines.append("xtop vdd 0 REF BIAS_EN LDO_EN " + " ".join(D_NETS + B_NETS + P_NETS) +
                 " SYNC CKOUT FB UP DN UPD " + " ".join(Q_NETS) + " SGN sadring_top")
    lines.append("Cfabric CKOUT 0 {50f*cfac}")
    lines.append("Cw_ref REF 0 {1f*wire}")
    lines.append("")
    lines.append(".model to_digital adc_bridge in_low={0} in_high={0} rise_delay=1p fall_delay=1p".format(vdd / 2))
    lines.append(f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p input_load=1e-15")
    lines.append(f".model logic_model d_cosim simulation=\"{library}\" delay=1p")
    inputs = Q_NETS[::-1] + ["low_a", "UPD", "DN", "UP", "SGN", "rst_a", "FB", "REF"]
    digital_inputs = [f"{n.lower()}_d" for n in inputs]
    lines.append(f"abridge_in [{' '.join(inputs)}] [{' '.join(digital_inputs)}] to_digital")
    outputs = ["state2", "state1", "state0", "LOCK", "LDO_EN", "BIAS_EN", "SYNC", "P2", "P1", "P0"] + \
        B_NETS[::-1] + D_NETS[::-1]
    digital_outputs = [f"{n.lower()}_o" for n in outputs]
    lines.append(f"alogic [{' '.join(digital_inputs)}] [{' '.join(digital_outputs)}] logic_model")
    analog = [f"{n.lower()}_l" if n not in ("state2", "state1", "state0", "LOCK") else f"{n.lower()}_a"
              for n in outputs]
    lines.append(f"abridge_out [{' '.join(digital_outputs)}] [{' '.join(analog)}] to_analog")
    lines += logic_buffers()
    lines.append("")
    # the run starts from these values and zero elsewhere (uic): the TSPC divider has no
    # operating point of its own
    lines.append(initial_conditions("xtop."))
    lines.append(f".ic v(xtop.VREG)={vreg:.4f} " + " ".join(f"v({n})={ones[k] * vdd}" for k, n in enumerate(B_NETS)))
    # ring nodes below VREG, and the buffer's coupling node at its trip point
    lines.append(".ic v(xtop.xdco.ring0)=0 v(xtop.xdco.ring1)=0.2 v(xtop.xdco.ring2)=0.4 v(xtop.xbuf.drive)=0.26")
    lines.append(".control")
    lines.append("set noaskquit")
    lines.append("set wr_singlescale=false")
    lines.append("set wr_vecnames=false")
    lines.append(f"save {' '.join(save)}")
    lines.append(f"tran 1p {stop:.6e} 0 {STEP} uic")
    lines.append("let tstop = time[length(time) - 1]")
    lines.append("echo run_stop = $&tstop")
    lines.append("let points = length(time)")
    lines.append("echo run_points = $&points")
    lines.append(f"wrdata waves.txt {' '.join(save)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def finfet_count(netlist_text):
    # transistors and fins in sadring_top, flattened through the subcircuits and their parameters
    joined = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    cells, current = {}, None
    for raw in joined:
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            fields = line.split()
            current = fields[1].lower()
            defaults = dict(f.lower().split("=", 1) for f in fields[2:] if "=" in f)
            cells[current] = (defaults, [])
        elif lower.startswith(".ends"):
            current = None
        elif current and line and line[0] in "NnMmXx":
            cells[current][1].append(line)

    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

    def value(text, scope):
        if isinstance(text, float):
            return text
        text = text.strip("{}'\" ").lower()
        match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?[a-z]*", text)
        if match:
            try:
                return float(match.group(1)) * suffixes.get(match.group(2) or "", 1.0)
            except ValueError:
                pass
        try:
            return float(eval(text, {"__builtins__": {}}, dict(scope)))
        except Exception:
            raise LoopError(f"cannot evaluate {text!r} for the FinFET count") from None

    def count(cell, given, depth=0):
        if depth > 20 or cell not in cells:
            raise LoopError(f"cannot flatten {cell} for the FinFET count")
        defaults, lines = cells[cell]
        scope = dict(given)
        for name, text in defaults.items():
            if name not in scope:
                scope[name] = value(text, {k: v for k, v in scope.items()})
        devices, fins = 0, 0
        for line in lines:
            fields = line.split()
            if line[0] in "NnMm":
                given_fins = [f for f in fields if f.lower().startswith("nfin=")]
                devices += 1
                fins += int(round(value(given_fins[0].split("=", 1)[1], scope))) if given_fins else 1
            else:
                names = [f for f in fields[1:] if "=" not in f]
                passed = {k: value(v, scope) for k, v in
                          (f.lower().split("=", 1) for f in fields[1:] if "=" in f)}
                inner = count(names[-1].lower(), passed, depth + 1)
                devices += inner[0]
                fins += inner[1]
        return devices, fins
    return count("sadring_top", {})



def main():
    env = environment()
    vdd = env["vdd"]

    # ring and TDC at this corner set the preset code and the loop gains
    band, code_exact, kdco, vreg = choose_band_and_code(env)
    step = tdc_step(env)
    gains = loop_gains(kdco, step)
    code = int(code_exact)
    fraction = int((code_exact - code) * 2 ** FRACTION_BITS)
    print(f"preset_band = {band}")
    print(f"preset_code = {code_exact:.3f}")
    print(f"kdco_mhz_per_code = {kdco / 1e6:.4f}")
    print(f"tdc_step_ps = {step * 1e12:.3f}")
    print(f"kp_q44 = {gains['kp']}")
    print(f"ki_per1024 = {gains['ki']}")
    library = build_logic(env, band, code, fraction, gains)

    # pre-run with REF held low: the ring's frequency in the whole deck, and where FB falls
    save = ["v(REF)", "v(FB)", "v(lock_a)", "i(VDD)", "v(xtop.VREG)"]
    names = ["ref", "fb", "lock", "ivdd", "vreg"]
    probe_stop = SETTLE_START + 1.5 * REF_PERIOD
    deck = env["dir"] / "probe.sp"
    deck.write_text(loop_deck(env, library, band, code, None, probe_stop, save, vreg))
    run_ngspice(deck, env["dir"] / "probe.log", 3600)
    waves = measure.read_wrdata(env["dir"] / "waves.txt", names)
    t_fb, v_fb = waves["fb"]
    measure.reached(t_fb, probe_stop, 2e-12)
    edges = [e for e in measure.crossings(t_fb, v_fb, vdd / 2, "rise") if e > 2e-9]
    if len(edges) < 3:
        raise LoopError(f"pre-run: {len(edges)} FB edges after 2 ns")
    probe_hz = RATIO * (len(edges) - 1) / (edges[-1] - edges[0])
    print(f"probe_ghz = {probe_hz / 1e9:.4f}")

    # the whole deck runs a little off the tuning run: correct the code by the measured gain
    # and move the predicted FB edges by the period change
    code_exact += (TARGET_HZ - probe_hz) / kdco
    new_code = int(code_exact)
    fraction = int((code_exact - new_code) * 2 ** FRACTION_BITS)
    print(f"preset_code_corrected = {code_exact:.3f}")
    if new_code != code:
        scale = probe_hz / (probe_hz + (new_code - code) * kdco)
        edges = [edges[0] + (e - edges[0]) * scale for e in edges]
        code = new_code
    library = build_logic(env, band, code, fraction, gains)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    later = [e for e in edges if e > SETTLE_START]
    target = later[0] if later else edges[-1] + period * (1 + int((SETTLE_START - edges[-1]) / period))
    first_edge = target - LEAD

    # the closed loop: REF leads FB by 100 ps at its first edge
    stop = first_edge + CYCLES * REF_PERIOD + 0.5e-9
    deck = env["dir"] / "loop.sp"
    deck.write_text(loop_deck(env, library, band, code, first_edge, stop, save, vreg))
    text, wall, cpu = run_ngspice(deck, env["dir"] / "loop.log", 3600)
    report(env, names, stop, text, cpu)


def report(env, names, stop, text, cpu):
    vdd = env["vdd"]
    points = parse_figures(text, r"run_(?:stop|points)")
    waves = measure.read_wrdata(env["dir"] / "waves.txt", names)
    t_ref, v_ref = waves["ref"]
    t_fb, v_fb = waves["fb"]
    t_lock, v_lock = waves["lock"]
    t_i, i_vdd = waves["ivdd"]
    measure.reached(t_ref, stop, 2e-12)

    errors = measure.phase_errors(t_ref, v_ref, t_fb, v_fb, vdd / 2)
    lock_flag = bool(v_lock[-1] > vdd / 2)
    locked, spe, worst = measure.lock_figures(errors, lock_flag)
    last = errors[-20:]
    t0, t1 = last[0][0], last[-1][0]
    power = measure.mean_power(t_i, i_vdd, vdd, t0, t1)

    first = errors[0][1]
    print(f"first_error_ps = {first * 1e12:.2f}")
    try:
        settled = measure.settle_time(errors, 30e-12)
        print(f"settle_cycles = {(settled - errors[0][0]) / REF_PERIOD:.0f}")
    except measure.MeasureError as error:
        print(f"error never settled within 30 ps: {error}", file=sys.stderr)
    print(f"worst_error_ps = {worst * 1e12:.2f}")
    print(f"lock_flag = {int(lock_flag)}")
    print(f"locked = {int(locked)}")
    print(f"spe_ps = {spe * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    devices, fins = finfet_count(netlist_text(env))
    print(f"transistors = {devices}")
    print(f"fins = {fins}")
    print(f"cycles = {len(errors)}")
    print(f"cpu_s = {cpu:.0f}")
    if not points.get("run_points"):
        raise LoopError("the loop run printed no point count")
    print(f"steps = {points['run_points']:.0f}")
    print(f"cost_ms_per_step = {1e3 * cpu / points['run_points']:.3f}")

    with open(env["dir"] / "errors.txt", "w") as table:
        for when, error in errors:
            table.write(f"{when:.6e} {error:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
