#!/usr/bin/env python3
"""Static phase error from threshold mismatch: 30 seeds through the PFD and TDC at one corner."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import SpiceError, environment, header_text, netlist_include, run_ngspice  # noqa: E402

SEEDS = range(1, 31)
SIGMA_ONE_FIN = 0.025      # V, threshold sigma of a 1-fin device; sigma / sqrt(nfin) for more
CELLS = ("sadring_pfd", "sadring_tdc")
PERIOD = 0.65e-9
STEP = 3e-12

# one lead a cycle after a warm-up cycle (ps, positive when FB leads), signs mixed
# so that no reading follows a run of one sign
LEADS_PS = [12, -1, 3, -6, 1, -12, 6, -3]
WARM_UP_PS = 100


class McError(RuntimeError):
    pass


# netlist flattening, so that every device gets its own offset

def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    cells = {}
    current = None
    for line in join_continuations(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": ports, "params": defaults, "body": []}
            cells[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["body"].append(line)
    return cells


def substitute(word, params):
    def value(match):
        name = match.group(1).lower()
        return params[name] if name in params else match.group(0)
    return re.sub(r"\{\s*(\w+)\s*\}", value, word)


def flatten(cells, name, prefix, nodes, params, devices):
    """Appends the devices of cell name, its own subcircuits expanded, to devices."""
    cell = cells[name]
    scope = {k.lower(): v for k, v in cell["params"].items()}
    scope.update({k.lower(): v for k, v in params.items()})

    def node(n):
        if n == "0":
            return n
        key = n.lower()
        return nodes[key] if key in nodes else f"{prefix}{n}"

    for line in cell["body"]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            positional = [w for w in words[1:] if "=" not in w]
            child = positional[-1].lower()
            given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if child not in cells:
                raise McError(f"{name}: {words[0]} is a {positional[-1]}, not a cell of ours")
            ports = cells[child]["ports"]
            if len(ports) != len(positional) - 1:
                raise McError(f"{name}: {words[0]} has {len(positional) - 1} nodes, {child} has {len(ports)}")
            inner = {p.lower(): node(n) for p, n in zip(ports, positional[:-1])}
            given = {k.lower(): substitute(v, scope) for k, v in given.items()}
            flatten(cells, child, f"{prefix}{words[0]}_", inner, given, devices)
        elif kind == "N":
            # device: name drain gate source bulk model parameters
            rest = [substitute(w, scope) for w in words[6:]]
            fins = [w.split("=", 1)[1] for w in rest if w.lower().startswith("nfin=")]
            if len(fins) != 1 or not re.fullmatch(r"\d+", fins[0]):
                raise McError(f"{name}: {words[0]} has no plain nfin")
            devices.append({"name": f"N{prefix}{words[0][1:]}",
                            "nodes": [node(n) for n in words[1:5]],
                            "model": words[5], "params": rest, "fins": int(fins[0])})
        elif kind in "RC":
            devices.append({"name": f"{kind}{prefix}{words[0][1:]}",
                            "nodes": [node(n) for n in words[1:3]],
                            "model": None, "params": [substitute(w, scope) for w in words[3:]],
                            "fins": 0})
        else:
            raise McError(f"{name}: element {words[0]} is not handled")


def mismatch_subckt(cells, name, seed_rng):
    """A flat copy of cell name, named name_mc, with a threshold offset on every device."""
    devices = []
    flatten(cells, name, "", {p.lower(): p for p in cells[name]["ports"]}, {}, devices)
    lines = [f".subckt {name}_mc " + " ".join(cells[name]["ports"])]
    count = 0
    for device in devices:
        text = " ".join([device["name"]] + device["nodes"])
        if device["model"]:
            offset = seed_rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(device["fins"]))
            text += " " + " ".join([device["model"]] + device["params"]) + f" delvtrand={offset:.6e}"
            count += 1
        else:
            text += " " + " ".join(device["params"])
        lines.append(text)
    lines.append(f".ends {name}_mc")
    return "\n".join(lines), count


# deck and readings

def fb_edges(vdd):
    """PWL for the FB driver's input: FB rises lead ps before each REF edge, high 450 ps."""
    points = [f"0 {vdd}"]
    for k, lead in enumerate([WARM_UP_PS] + LEADS_PS):
        rise = (1 + k) * PERIOD - lead * 1e-12
        points += [f"{rise - 10e-12:.6e} {vdd}", f"{rise + 10e-12:.6e} 0",
                   f"{rise + 440e-12:.6e} 0", f"{rise + 460e-12:.6e} {vdd}"]
    return " ".join(points)


def seed_deck(env, subckts):
    vdd = env["vdd"]
    cycles = len(LEADS_PS) + 1
    stop = (cycles + 0.6) * PERIOD
    q = " ".join(f"q{k}" for k in range(56))
    lines = ["mc: PFD and TDC with threshold mismatch", header_text(env), netlist_include(env)]
    lines += subckts
    lines += [
        "VDD vdd 0 pwl(0 0 200p {vdd})",
        # REF at 1.54 GHz: every decision is over within 150 ps of the edges, and FB
        # keeps the divider's shortest level of 450 ps, so the shorter period changes
        # no reading. A 4 ps RC rounds the sources' corners, where the kit's drivers
        # stall Newton.
        f"Vref ref_source 0 pulse({vdd} 0 {PERIOD - 10e-12:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})",
        "Rref ref_source refs {1k*rfac}",
        "Cref refs 0 {4f*cfac}",
        "Xref 0 vdd refs ref INVx2_ASAP7_75t_R",
        "Cw_ref ref 0 {1f*wire}",
        f"Vfb fb_source 0 pwl({fb_edges(vdd)})",
        "Rfb fb_source fbs {1k*rfac}",
        "Cfb fbs 0 {4f*cfac}",
        "Xfb 0 vdd fbs fb INVx2_ASAP7_75t_R",
        "Cw_fb fb 0 {1f*wire}",
        "Xpfd vdd 0 ref fb up dn upd start stop upq dnq sadring_pfd_mc",
        f"Xtdc vdd 0 upq dnq start stop {q} sgn sadring_tdc_mc",
        ".option method=trap klu rshunt=1e10 cshunt=1e-17",
        ".save v(ref) v(fb) v(sgn)",
        ".control",
        "set noaskquit",
        f"tran 1p {stop:.4e} 0 {STEP:.1e} uic",
        "let last = time[length(time)-1]",
        "echo mc_stop = $&last",
    ]
    for k in range(1, cycles):
        lines += [
            "let tr = -99",
            "let tf = -99",
            "let sv = -99",
            f"meas tran tr when v(ref)={vdd / 2} rise={k + 1}",
            f"meas tran tf when v(fb)={vdd / 2} rise={k + 1}",
            f"meas tran sv find v(sgn) at={(k + 1.5) * PERIOD:.4e}",
            "let lead = (tr - tf) * 1e12",
            f"echo reading {k} $&tr $&lead $&sv",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def parse_readings(text, count, vdd):
    """(lead in ps, sign) for each cycle; any cycle missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^reading (\d+) (\S+) (\S+) (\S+)\s*$", line.strip())
        if not match:
            continue
        try:
            k = int(match.group(1))
            ref, lead, sign = (float(match.group(i)) for i in (2, 3, 4))
        except ValueError:
            raise McError(f"garbled reading: {line.strip()}") from None
        if ref < 0 or sign < -1 or abs(lead) > 1e3 or not np.isfinite(lead):
            raise McError(f"failed measurement in reading {k}: {line.strip()}")
        if vdd * 0.2 < sign < vdd * 0.8:
            raise McError(f"SGN undecided in reading {k}: {sign:.3f} V")
        found[k] = (lead, 1 if sign > vdd / 2 else 0)
    if sorted(found) != list(range(1, count + 1)):
        raise McError(f"readings {sorted(found)} of {count}")
    return [found[k] for k in range(1, count + 1)]


def zero_crossing(readings):
    """Lead at which SGN turns from REF-first (0) to FB-first (1), midway between readings."""
    ordered = sorted(readings)
    signs = [s for _, s in ordered]
    flips = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    if flips == 0:
        raise McError(f"no sign change between {ordered[0][0]:.1f} and {ordered[-1][0]:.1f} ps")
    if flips > 1 or signs[0] != 0:
        raise McError("SGN is not monotonic in REF's advance: " +
                      ", ".join(f"{lead:.1f}:{s}" for lead, s in ordered))
    k = signs.index(1)
    return (ordered[k - 1][0] + ordered[k][0]) / 2


def statistics(crossings):
    """Mean, sample sigma and |mean| + 3 sigma of the crossings (ps)."""
    values = np.asarray(crossings, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise McError(f"{values.size} usable crossings")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def main():
    env = environment()
    cells = parse_subckts(Path(env["netlist"]).read_text()
                          if "\n" not in env["netlist"] else env["netlist"])
    missing = [c for c in CELLS if c not in cells]
    if missing:
        raise McError(f"cells missing from the netlist: {', '.join(missing)}")

    crossings = []
    cpu_total = 0.0
    for seed in SEEDS:
        rng = np.random.default_rng(seed)
        subckts = []
        devices = 0
        for cell in CELLS:
            text, count = mismatch_subckt(cells, cell, rng)
            subckts.append(text)
            devices += count
        deck_text, stop = seed_deck(env, subckts)
        deck = env["dir"] / f"seed{seed}.sp"
        deck.write_text(deck_text)
        log, _, cpu = run_ngspice(deck, env["dir"] / f"seed{seed}.log")
        cpu_total += cpu
        reached = re.search(r"^mc_stop = (\S+)\s*$", log, re.MULTILINE)
        if not reached or float(reached.group(1)) < stop - 1e-12:
            raise McError(f"seed {seed}: the run stopped before {stop:.3e} s")
        crossing = zero_crossing(parse_readings(log, len(LEADS_PS), env["vdd"]))
        crossings.append(crossing)
        print(f"seed {seed}: crossing {crossing:+.2f} ps, {devices} devices with offsets", flush=True)

    mean, sigma, spread = statistics(crossings)
    print(f"spe_mean_ps = {mean:.3f}")
    print(f"spe_sigma_ps = {sigma:.3f}")
    print(f"spe_3sigma_ps = {spread:.3f}")
    print(f"seeds = {len(crossings)}")
    print(f"cpu_s = {cpu_total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (McError, SpiceError, OSError) as error:
        print(f"mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
