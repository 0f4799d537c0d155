"""Corner environment and ngspice runs for the command benches."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpiceError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SpiceError(f"run under signoff: {', '.join(missing)} not set")
    env = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / ".spiceinit").write_text(
        "set num_threads=1\nosdi " + os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                "asap7/models/osdi/bsimcmg.osdi") + "\n")
    return env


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


def netlist_text(env):
    netlist = env["netlist"]
    text = Path(netlist).read_text() if "\n" not in netlist and Path(netlist).is_file() else netlist
    return text + "\n" + (ROOT / "spice" / "sadring_top.sp").read_text()


def deck_start(env, title):
    return "\n".join([
        title,
        header_text(env),
        netlist_include(env),
        f".include {ROOT / 'spice' / 'sadring_top.sp'}",
        ".option method=trap itl1=500 klu",
        "",
    ])


def run_ngspice(deck_path, log_path):
    """Runs one deck in its folder; returns (log text, wall seconds, CPU seconds)."""
    t0 = time.time()
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
        # The child's own usage, because decks run beside each other in threads and os.times
        # would add a neighbour's CPU to every run that ends while it waits.
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log_path).read_text(errors="replace")
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} on {deck_path.name}, see {log_path}")
    for line in text.splitlines():
        # a singular-matrix warning during the operating point is not fatal: stop times are checked
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or \
                re.search(r"timestep too small|simulation aborted|doAnalyses", line, re.IGNORECASE):
            raise SpiceError(f"{deck_path.name}: {line.strip()}")
    return text, time.time() - t0, usage.ru_utime + usage.ru_stime


def parse_figures(text, pattern):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
