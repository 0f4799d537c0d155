#!/usr/bin/env python3
"""Closed loop on transistors at one corner: N = 8, 4.0 GHz, started in LOCK with a 100 ps phase error."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 2e-9
RATIO = 8
TARGET_HZ = 4.0e9
LEAD = 100e-12          # REF leads FB by this much at the first REF edge
SETTLE_START = 12e-9    # first REF edge no earlier than this: bias, LDO and ring settled
CYCLES = 80             # reference cycles after the first edge
STEP = 1e-12            # largest time step; ASAP7 rings need about 1 ps
TOP_BAND = 7
FRACTION_BITS = 4

Q_NETS = [f"Q{k}" for k in range(56)]
D_NETS = [f"D{k}" for k in range(8)]
B_NETS = [f"B{k}" for k in range(8)]
P_NETS = ["P0", "P1", "P2"]


class LoopError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise LoopError(f"run under signoff: {', '.join(missing)} not set")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def header_text(env):
    # SIGNOFF_HEADER may be a path or the text itself
    header = env["header"]
    if "\n" not in header and Path(header).is_file():
        return Path(header).read_text()
    return header


def netlist_include(env):
    netlist = env["netlist"]
    if "\n" not in netlist and Path(netlist).is_file():
        return f".include {netlist}"
    return netlist


def run_ngspice(deck_path, log_path, timeout_s):
    start = time.process_time()
    t0 = time.time()
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    text = Path(log_path).read_text(errors="replace")
    if proc.returncode != 0:
        raise LoopError(f"ngspice exited {proc.returncode} on {deck_path.name}, see {log_path}")
    for line in text.splitlines():
        if re.search(r"\b(error|singular|timestep too small|aborted)\b", line, re.IGNORECASE) \
                and "no error" not in line.lower():
            raise LoopError(f"{deck_path.name}: {line.strip()}")
    children = os.times()
    return text, time.time() - t0, children.children_user + children.children_system


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def thermometer(band):
    return [1 if k <= band else 0 for k in range(8)]


def deck_start(env, title):
    return "\n".join([
        title,
        header_text(env),
        netlist_include(env),
        f".include {ROOT / 'spice' / 'sadring_top.sp'}",
        ".option method=trap",
        "",
    ])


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
    lines.append("Cfabric ckout 0 51f")
    lines.append("Cdivload ckdiv 0 {2f*wire}")
    lines.append(initial_conditions())
    lines.append(".control")
    lines.append("set noaskquit")
    for code in codes:
        for k, bit in enumerate(bits(code, 8)):
            lines.append(f"alter vd{k} dc = {bit * env['vdd']}")
        lines.append(f"tran 1p 8n 0 {STEP}")
        lines.append("let tstop = time[length(time) - 1]")
        lines.append(f"meas tran ta{code} when v(ckout)={env['vdd'] / 2} rise=10")
        lines.append(f"meas tran tb{code} when v(ckout)={env['vdd'] / 2} rise=20")
        lines.append(f"echo code{code}_stop = $&tstop")
        lines.append(f"let f{code} = 10 / (tb{code} - ta{code})")
        lines.append(f"echo code{code}_hz = $&f{code}")
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def initial_conditions():
    # reference filter and regulator start settled; names are the cells' own nets
    path = ROOT / "benches" / "loop_ic.sp"
    return path.read_text() if path.exists() else ""


def parse_figures(text, pattern):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def tune(env, band):
    codes = [64, 192]
    deck = env["dir"] / f"tune_b{band}.sp"
    deck.write_text(tune_deck(env, band, codes))
    text, _, _ = run_ngspice(deck, env["dir"] / f"tune_b{band}.log", 900)
    values = parse_figures(text, r"code\d+_(?:hz|stop)")
    frequency = {}
    for code in codes:
        stop = values.get(f"code{code}_stop")
        hz = values.get(f"code{code}_hz")
        if stop is None or hz is None or stop < 8e-9 * 0.999:
            raise LoopError(f"tuning run of band {band} code {code} did not complete")
        frequency[code] = hz
    gain = (frequency[192] - frequency[64]) / 128.0
    if gain <= 0:
        raise LoopError(f"band {band}: frequency does not rise with code ({frequency})")
    code = 64 + (TARGET_HZ - frequency[64]) / gain
    return frequency, gain, code


def choose_band_and_code(env):
    for band in (TOP_BAND, TOP_BAND - 1, TOP_BAND - 2):
        frequency, gain, code = tune(env, band)
        print(f"tune_b{band}_f64_ghz = {frequency[64] / 1e9:.4f}")
        print(f"tune_b{band}_f192_ghz = {frequency[192] / 1e9:.4f}")
        if 8 <= code <= 247:
            return band, code, gain
        if code < 8:
            continue
        raise LoopError(f"band {band} tops out below 4.0 GHz (code {code:.1f} needed)")
    raise LoopError("no band reaches 4.0 GHz inside its code range")


# TDC step: two leads through the real PFD and TDC, read the held code mid-period
def tdc_deck(env, leads):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring loop tuning: TDC step")]
    lines.append("VDD vdd 0 {vdd}")
    lines.append("Vstim vstim 0 {vdd}")
    ref_points, fb_points = ["0 {0}".format(vdd)], ["0 {0}".format(vdd)]
    for k, lead in enumerate(leads):
        edge = (1 + 2 * k) * 1e-9
        ref_points += [f"{edge - 10e-12:.6e} {vdd}", f"{edge + 10e-12:.6e} 0",
                       f"{edge + 990e-12:.6e} 0", f"{edge + 1010e-12:.6e} {vdd}"]
        fb_edge = edge + lead
        fb_points += [f"{fb_edge - 10e-12:.6e} {vdd}", f"{fb_edge + 10e-12:.6e} 0",
                      f"{fb_edge + 990e-12:.6e} 0", f"{fb_edge + 1010e-12:.6e} {vdd}"]
    lines.append(f"Vrefn refn 0 PWL({' '.join(ref_points)})")
    lines.append(f"Vfbn fbn 0 PWL({' '.join(fb_points)})")
    lines.append("xrefdrv 0 vstim refn ref INVx2_ASAP7_75t_R")
    lines.append("xfbdrv 0 vstim fbn fb INVx2_ASAP7_75t_R")
    lines.append("xpfd vdd 0 ref fb up dn upd start stop sadring_pfd")
    lines.append("xtdc vdd 0 ref fb start stop " + " ".join(f"q{k}" for k in range(56)) + " sgn sadring_tdc")
    stop = 2e-9 * len(leads) + 0.5e-9
    lines.append(".control")
    lines.append("set noaskquit")
    lines.append(f"tran 1p {stop:.4e} 0 {STEP}")
    lines.append("let tstop = time[length(time) - 1]")
    lines.append("echo tdc_stop = $&tstop")
    for k in range(len(leads)):
        read = (2 + 2 * k) * 1e-9
        lines.append(f"let count{k} = 0")
        for bit in range(56):
            lines.append(f"meas tran r{k}_{bit} find v(q{bit}) at={read:.4e}")
            lines.append(f"let count{k} = count{k} + (r{k}_{bit} > {vdd / 2})")
        lines.append(f"echo tdc_count{k} = $&count{k}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stop


def tdc_step(env):
    leads = [150e-12, 300e-12]
    text, stop = tdc_deck(env, leads)
    deck = env["dir"] / "tdc_step.sp"
    deck.write_text(text)
    log, _, _ = run_ngspice(deck, env["dir"] / "tdc_step.log", 600)
    values = parse_figures(log, r"tdc_(?:stop|count\d)")
    if values.get("tdc_stop", 0) < stop * 0.999:
        raise LoopError("TDC step run did not reach its stop time")
    counts = [values.get(f"tdc_count{k}") for k in range(len(leads))]
    if None in counts or counts[1] <= counts[0]:
        raise LoopError(f"TDC step run: codes {counts} for leads {leads}")
    return (leads[1] - leads[0]) / (counts[1] - counts[0])
