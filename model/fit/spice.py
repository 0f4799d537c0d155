"""ngspice runs of the fit, and the deck lines the blocks share."""

import re
import threading

import measure
from corner import SpiceError, netlist_text, parse_figures, run_ngspice


class FitError(RuntimeError):
    pass


BANDS = 8
KVDD_MV = 20.0          # VDD moves this much either side for the VDD sensitivities
STEPS_PER_CYCLE = 50
# longer steps stall Newton on the static enable nodes of the ring
MAX_STEP = 3e-12
# decks of one fit run at once and add to the same CPU parts
_CPU_LOCK = threading.Lock()


# decks and their logs

def run_deck(env, cpu, part, name, text):
    folder = run_deck_folder(env)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        log, _, seconds = run_ngspice(deck, folder / f"{name}.log")
    except SpiceError as error:
        raise FitError(str(error)) from None
    with _CPU_LOCK:
        cpu[part] = cpu.get(part, 0.0) + seconds
    print(f"fit: {name} deck, {seconds:.1f} CPU-seconds", flush=True)
    return log


def run_deck_folder(env):
    folder = env["dir"] / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    # decks run several at a time here, so the start-up file is written only when it differs
    init = env["dir"] / ".spiceinit"
    local = folder / ".spiceinit"
    if init.is_file() and (not local.is_file() or local.read_text() != init.read_text()):
        local.write_text(init.read_text())
    return folder


def figures(log, name, pattern, expected):
    found = parse_figures(log, pattern)
    missing = [key for key in expected if key not in found]
    if missing:
        raise FitError(f"{name}: no value for {', '.join(missing[:5])}"
                       f"{' and more' if len(missing) > 5 else ''}")
    return found


def check_stops(values, stops, name):
    # every transient echoes its last time point as NAME_stop
    for key, stop in stops.items():
        last = values.get(key)
        # ngspice echoes five significant digits
        if last is None or not last >= stop * (1 - 1e-4):
            raise FitError(f"{name}: run {key} stopped at {last} s, short of {stop:.4g} s")


def waves(env, file_name, names):
    try:
        return measure.read_wrdata(env["dir"] / "fit" / file_name, names)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


# deck lines

def control_head():
    return [".control", "set noaskquit", "set wr_singlescale=false", "set wr_vecnames=false"]


def stop_echo(key):
    return ["let tstop = time[length(time) - 1]", f"echo {key} = $&tstop"]


def thermometer(band):
    return [1 if k <= band else 0 for k in range(BANDS)]


def bits(code, width=8):
    return [(code >> k) & 1 for k in range(width)]


# instances matched to the netlist's ports

def subckt_ports(env, cell):
    joined = re.sub(r"\n\+", " ", netlist_text(env))
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise FitError(f"no .subckt {cell} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(env, name, cell, nets):
    # ports not named in nets take their own name, so a port added to a cell meets its partner by name
    ports = subckt_ports(env, cell)
    return f"{name} " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + f" {cell}"
