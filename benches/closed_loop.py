"""Whole-loop transistor decks at N = 8, started in LOCK from the model's settled state."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_cells  # noqa: E402
import measure  # noqa: E402
from corner import ROOT, SpiceError, deck_start, parse_figures, run_ngspice  # noqa: E402

sys.path.insert(0, str(ROOT))

REF_PERIOD = 2e-9
RATIO = 8
LEAD = 15e-12           # REF ahead of FB at the first REF edge
DRIVER_DELAY = 8e-12    # REF driver, input mid-swing to REF's, so REF's advance is read at the PFD
START = 2.5e-9          # REF held low while the regulator, ring and buffer settle from their presets
# largest time step by process: 3 ps is 83 points a DCO cycle, and at ff the divider stalls Newton at 3 ps
STEPS = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
STEP_OVERRIDE = "SADRING_LOOP_STEP_PS"
# The decks take these kit cells from the kit's schematic netlists: the extracted views'
# sub-femtofarad nodes ring undamped under trap and stall Newton at 3 ps at ff.
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
FRACTION_BITS = 4
INTEGRAL_SHIFT = 19     # the integral's weight in sixteenths of a code, as sadring_acquisition adds it

Q_NETS = [f"Q{k}" for k in range(56)]
D_NETS = [f"D{k}" for k in range(8)]
B_NETS = [f"B{k}" for k in range(8)]
P_NETS = ["P0", "P1", "P2"]
SAVED = {"ref": "v(REF)", "fb": "v(FB)", "lock": "v(lock_a)", "ivdd": "i(VDD)"}
REQUIRED = ["PRESET_BAND", "PRESET_CODE", "PRESET_FRACTION"]
FIXED = {"PRESET_STATE": 4, "PRESET_ENABLE": 1, "PRESET_RATIO": RATIO}


class LoopError(SpiceError):
    pass


def process():
    name = os.environ.get("SIGNOFF_PROCESS", "")
    if name not in STEPS:
        raise LoopError(f"no closed-loop settings for process {name!r}")
    return name


def largest_step():
    # a finer step for the step-size comparisons, given in ps
    override = os.environ.get(STEP_OVERRIDE)
    if override:
        try:
            step = float(override) * 1e-12
        except ValueError:
            raise LoopError(f"{STEP_OVERRIDE} = {override!r} is not a number") from None
        if not 0.5e-12 <= step <= 10e-12:
            raise LoopError(f"{STEP_OVERRIDE} = {override} is out of range")
        return step
    return STEPS[process()]


def schematic_kit_netlist(env):
    """The corner's netlist in the run folder, with KIT_CELLS from the kit's schematics."""
    netlist = env["netlist"]
    if "\n" not in netlist and Path(netlist).is_file():
        netlist = Path(netlist).read_text()
    try:
        text = kit_cells.without_cells(netlist, KIT_CELLS) + "\n".join(kit_cells.schematic_cells(KIT_CELLS))
    except kit_cells.KitCellError as error:
        raise LoopError(str(error)) from None
    path = env["dir"] / "cells_kit_schematic.spice"
    path.write_text(text + "\n")
    return path


def thermometer(band):
    return [1 if k <= band else 0 for k in range(8)]


# start state from the fitted model
def start_state(env):
    from model import fit, run

    params = fit.fit(env)
    workdir = env["dir"] / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    state = run.settled_state(params, workdir, ratio=RATIO)
    missing = [name for name in REQUIRED if name not in state]
    if missing:
        raise LoopError(f"the model's settled state lacks {', '.join(missing)}")
    return params, state, workdir


def wrapper_parameters():
    text = (ROOT / "benches" / "cosim" / "sadring_cosim.sv").read_text()
    return set(re.findall(r"parameter\s+int\s+(\w+)", text))


def logic_presets(state):
    presets = dict(FIXED)
    for name, value in state.items():
        if not name.startswith("PRESET_"):
            continue
        if name in FIXED and int(value) != FIXED[name]:
            raise LoopError(f"the model's state has {name} = {value}, the deck needs {FIXED[name]}")
        presets[name] = int(value)
    # every preset the model hands over must reach the logic, or the deck starts elsewhere
    unknown = sorted(set(presets) - wrapper_parameters())
    if unknown:
        raise LoopError(f"the d_cosim wrapper has no parameter {', '.join(unknown)}")
    return presets


def build_logic(env, presets):
    options = " ".join(f"-G{name}={value}" for name, value in sorted(presets.items()))
    build = env["dir"] / "cosim"
    with open(env["dir"] / "cosim_build.log", "w") as log:
        proc = subprocess.run(["make", "-s", "cosim-lib", f"COSIM_BUILD={build}", "COSIM_NAME=loop",
                               f"COSIM_PARAMS={options}"], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    library = build / "loop.so"
    if proc.returncode != 0 or not library.is_file():
        raise LoopError("building the logic for d_cosim failed, see cosim_build.log")
    return library


def preset_levels(params, state):
    """Reference and regulator levels at the preset code, from the fit."""
    try:
        low, high = float(params["dac_vrefl_v"]), float(params["dac_vrefh_v"])
        offset = float(params["ldo_offset_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"fit result lacks a DAC or regulator figure ({error})") from None
    code = int(state["PRESET_CODE"]) + int(state["PRESET_FRACTION"]) / 2 ** FRACTION_BITS
    if "dac_lsb_v" in params:
        vref = low + float(params["dac_lsb_v"]) * code
    else:
        vref = low + (high - low) * code / 256
    return {"vrefl": low, "vrefh": high, "vref": vref, "vreg": vref + offset}


def held_code(state):
    """The code the DAC holds until REF's first edge: the logic's start sum, the integral rounded to a
    sixteenth as the logic rounds it, with its fraction dropped, since the fraction dithers on the
    reference clock."""
    integral = int(state.get("PRESET_INTEGRAL", 0))
    sixteenths = int(state["PRESET_CODE"]) * 2 ** FRACTION_BITS + int(state["PRESET_FRACTION"]) + \
        ((integral + (1 << (INTEGRAL_SHIFT - 1))) >> INTEGRAL_SHIFT)
    return sixteenths >> FRACTION_BITS


def reference_deck(env, code):
    vdd = env["vdd"]
    lines = [deck_start(env, "sadring closed loop: bias and DAC operating point at the held code")]
    lines.append("Vsupply vdd 0 {vdd}")
    for k in range(8):
        lines.append(f"Vd{k} d{k} 0 {((code >> k) & 1) * vdd}")
    lines.append("xbias vdd 0 vdd nb vrefl vrefh sadring_bias")
    lines.append("xdac vdd 0 vrefl vrefh " + " ".join(f"d{k}" for k in range(8)) + " vref sadring_dac")
    # The regulator's inner nodes start from here too: its NB filter (0.5 us) would otherwise
    # start empty and leave the amplifier starved, and VREG low, for the whole run. About
    # 1 mA stands for the ring; the loop settles the load-dependent nodes within a few ns.
    lines.append("xldo vdd 0 vdd nb vref vreg sadring_ldo")
    lines.append("Rring vreg 0 450")
    lines.append(".nodeset v(nb)=0.32 v(vrefl)=0.45 v(vrefh)=0.58 v(vref)=0.5 v(xbias.vxf)=0.385")
    return lines


def reference_levels(env, code):
    """Every node of the bias and DAC at the code the DAC holds until REF's first edge, from an operating point."""
    lines = reference_deck(env, code) + control(["op", "print all"])
    deck = env["dir"] / "reference_op.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, _, _ = run_ngspice(deck, env["dir"] / "reference_op.log")
    return reference_nodes(text)


def reference_nodes(text):
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"^\s*((?:xbias|xdac|xldo)\.[\w.]+|nb|vrefl|vrefh|vref)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    missing = [n for n in ("nb", "vrefl", "vrefh", "vref", "xbias.pgr", "xbias.vxf", "xldo.nbf") if n not in nodes]
    if missing:
        raise LoopError(f"the reference operating point printed no {', '.join(missing)}, see reference_op.log")
    return nodes


def initial_conditions(levels, vdd):
    # The references' filters have time constants of 0.15 to 4.5 us, so the bias and DAC start
    # at their operating point with the start-up timer run out. Left at zero, the VREFH
    # regulator's inner nodes pulled VREFL and VREFH 1 mV low for tens of ns. The buffer's
    # coupling node starts at its trip point, or it needs several ns to centre.
    nodes = {f"xtop.{name.upper() if '.' not in name else name}": value
             for name, value in levels["reference_nodes"].items()}
    nodes.update({
        "xtop.VREG": levels["vreg"],
        "xtop.xbuf.drive": levels["vreg"] / 2, "xtop.xbuf.bias": vdd / 2, "xtop.xbuf.shifted": vdd / 2,
        # ring nodes spread below VREG so it starts at once
        "xtop.xdco.ring0": 0.0, "xtop.xdco.ring1": 0.15, "xtop.xdco.ring2": 0.3,
    })
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in nodes.items())


def logic_buffers():
    # logic outputs reach the blocks through kit inverter pairs on the logic's own supply
    lines = []
    for net in D_NETS + B_NETS + P_NETS + ["SYNC", "BIAS_EN", "LDO_EN"]:
        lines.append(f"xl_{net.lower()}a 0 vddl {net.lower()}_l {net.lower()}_m INVx1_ASAP7_75t_R")
        lines.append(f"xl_{net.lower()}b 0 vddl {net.lower()}_m {net} INVx2_ASAP7_75t_R")
    return lines


def reference_pattern(first, count, vdd, step_at=None, step=100e-12):
    """PWL of the REF driver's input: edge k at first + k periods, earlier by step from step_at on."""
    if first is None:
        return f"0 {vdd} 1 {vdd}"
    points = [f"0 {vdd}"]
    for k in range(count):
        edge = first + k * REF_PERIOD - (step if step_at is not None and k >= step_at else 0.0)
        points += [f"{edge - 10e-12:.6e} {vdd}", f"{edge + 10e-12:.6e} 0",
                   f"{edge + 990e-12:.6e} 0", f"{edge + 1010e-12:.6e} {vdd}"]
    return " ".join(points)


def netlist(env, library, band, levels, pattern):
    vdd = env["vdd"]
    ones = thermometer(band)
    lines = [deck_start(env, "sadring closed loop, N = 8 at 4.0 GHz")]
    lines.append("VDD vdd 0 {vdd}")
    lines.append("VDDL vddl 0 {vdd}")
    lines.append("Vstim vstim 0 {vdd}")
    # a 4 ps RC rounds the source's corners, where the kit's extracted driver stalls Newton
    lines.append(f"Vrefn refn_source 0 PWL({pattern})")
    lines.append("Rrefn refn_source refn 1k")
    lines.append("Crefn refn 0 4f")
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
    lines.append(f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p")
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
    # operating point of its own, and the PFD and TDC have none together
    lines.append(initial_conditions(levels, vdd))
    lines.append(".ic " + " ".join(f"v({n})={ones[k] * vdd}" for k, n in enumerate(B_NETS)))
    return lines


def start_control(vdd):
    """Control lines of the start run: where FB rises last, and the ring's period."""
    half = vdd / 2
    window = START - 1.5e-9
    return [
        "save v(FB) v(xtop.ckdiv)",
        f"tran 1p {START:.6e} 0 {largest_step():.3e} uic",
        "let tstop = time[length(time) - 1]",
        "echo start_stop = $&tstop",
        f"meas tran fb_last when v(FB)={half} rise=last",
        f"meas tran ck_first when v(xtop.ckdiv)={half} rise=1 from={window:.6e}",
        f"meas tran ck_fifth when v(xtop.ckdiv)={half} rise=5 from={window:.6e}",
        "echo start_fb_last = $&fb_last",
        "echo start_ck_first = $&ck_first",
        "echo start_ck_fifth = $&ck_fifth",
    ]


def main_control(stop, saved=SAVED):
    return [
        f"save {' '.join(saved.values())}",
        f"tran 1p {stop:.6e} 0 {largest_step():.3e} uic",
        "rusage time",
        "let tstop = time[length(time) - 1]",
        "echo run_stop = $&tstop",
        "let points = length(time)",
        "echo run_points = $&points",
        f"wrdata waves.txt {' '.join(saved.values())}",
    ]


def control(lines):
    return [".control", "set noaskquit", "set wr_singlescale=false", "set wr_vecnames=false"] + \
        lines + [".endc", ".end"]


def finfet_count(text):
    # transistors and fins in sadring_top, flattened through the subcircuits and their parameters
    joined = []
    for raw in text.splitlines():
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


def prepare(env, extra=None):
    """Fit, model state, logic library and levels; prints the start."""
    params, state, workdir = start_state(env)
    # the fit keeps the netlist signoff hands over; the decks from here on use this one
    env["netlist"] = str(schematic_kit_netlist(env))
    print(f"largest_step_ps = {largest_step() * 1e12:g}")
    presets = logic_presets(state)
    presets.update(extra or {})
    levels = preset_levels(params, state)
    levels["reference_nodes"] = reference_levels(env, held_code(state))
    levels["vref"] = levels["reference_nodes"]["vref"]
    levels["vreg"] = levels["vref"] + float(params["ldo_offset_v"])
    for name, value in sorted(presets.items()):
        print(f"{name.lower()} = {value}")
    print(f"preset_vreg_v = {levels['vreg']:.4f}")
    library = build_logic(env, presets)
    return params, state, workdir, library, levels


def first_reference(env, library, band, levels):
    """Start run with REF held low: the REF driver's first input edge, LEAD ahead of FB."""
    lines = netlist(env, library, band, levels, reference_pattern(None, 0, env["vdd"]))
    deck = env["dir"] / "start.sp"
    deck.write_text("\n".join(lines + control(start_control(env["vdd"]))) + "\n")
    text, _, cpu = run_ngspice(deck, env["dir"] / "start.log")
    values = parse_figures(text, r"start_\w+")
    missing = [k for k in ("stop", "fb_last", "ck_first", "ck_fifth") if f"start_{k}" not in values]
    if missing:
        raise LoopError(f"start run printed no {', '.join(missing)}, see start.log")
    if values["start_stop"] < START - 1e-12:
        raise LoopError(f"start run stopped at {values['start_stop']:.4g} s")
    fb_period = RATIO / 4 * (values["start_ck_fifth"] - values["start_ck_first"])
    if abs(fb_period / REF_PERIOD - 1) > 0.1:
        raise LoopError(f"FB period {fb_period * 1e12:.1f} ps in the start run: the preset is not near 4.0 GHz")
    edge = measure.next_edge(values["start_fb_last"], fb_period, START + 0.2e-9 + LEAD)
    print(f"start_fb_period_ps = {fb_period * 1e12:.2f}")
    print(f"start_cpu_s = {cpu:.1f}")
    return edge - LEAD - DRIVER_DELAY, cpu


def run_deck(env, name, library, band, levels, first, count, step_at=None, extra=None):
    """The closed loop from t = 0: count REF edges from first, with FB windows for all; extra
    names more saved signals by their names in waves."""
    stop = first + (count - 0.3) * REF_PERIOD
    pattern = reference_pattern(first, count + 1, env["vdd"], step_at)
    saved = dict(SAVED, **(extra or {}))
    lines = netlist(env, library, band, levels, pattern) + control(main_control(stop, saved))
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, _, cpu = run_ngspice(deck, env["dir"] / f"{name}.log")
    values = parse_figures(text, r"run_(?:stop|points)")
    for key in ("run_stop", "run_points"):
        if key not in values:
            raise LoopError(f"{name} run printed no {key}, see {name}.log")
    waves = measure.read_wrdata(env["dir"] / "waves.txt", list(saved))
    measure.reached(waves["ref"][0], stop, 2e-12)
    return text, cpu, values, waves


def bench_cpu():
    """CPU seconds of every process this bench has started so far (fit, model, builds, ngspice)."""
    times = os.times()
    return times.children_user + times.children_system


def print_cost(cpu, start_cpu, values, cycles):
    # the main run repeats the start run before REF's first edge, so its cost comes off
    steps = values["run_points"]
    print(f"cycles = {cycles}")
    print(f"cpu_s = {cpu + start_cpu:.0f}")
    print(f"steps = {steps:.0f}")
    print(f"cost_s_per_cycle = {(cpu - start_cpu) / cycles:.2f}")
    print(f"cost_ms_per_step = {1e3 * cpu / steps:.2f}")
    print(f"bench_cpu_s = {bench_cpu():.0f}")
