#!/usr/bin/env python3
"""CPU time of each sign-off run, sampled from /proc while the sign-off runs."""

import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(RuntimeError):
    pass


def stat_cpu(text):
    """(start tick, user plus system seconds) from the text of /proc/PID/stat."""
    # the command name may hold spaces and brackets, so fields count from its last ')'
    close = text.rfind(")")
    if close < 0:
        raise SampleError(f"unparsed stat line '{text[:60]}'")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise SampleError(f"short stat line '{text[:60]}'")
    try:
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError:
        raise SampleError(f"garbled stat line '{text[:60]}'") from None
    return start, (user + system) / TICKS


def run_folder(environ, cwd, out):
    """The run folder a process works for: its SIGNOFF_DIR, else its working folder, inside out."""
    for entry in environ.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry.split(b"=", 1)[1].decode(errors="replace")
            break
    else:
        folder = cwd
    folder = os.path.normpath(folder)
    out = os.path.normpath(out)
    if folder != out and not folder.startswith(out + os.sep):
        return None
    return os.path.relpath(folder, out)


def sample(out, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            start, cpu = stat_cpu(Path(entry.path, "stat").read_text())
            folder = run_folder(Path(entry.path, "environ").read_bytes(),
                                os.readlink(Path(entry.path, "cwd")), out)
        except (OSError, SampleError):
            continue
        if folder is not None:
            seen[(int(entry.name), start)] = (folder, cpu)


def run_of(folder):
    """A run's name from a folder under the sign-off's out folder: spec/BENCH/CONDITION."""
    parts = Path(folder).parts
    match = [k for k, part in enumerate(parts) if part in ("spec", "faults")]
    if not match:
        return folder
    k = match[0]
    return "/".join(parts[k:k + 3 if parts[k] == "spec" else k + 4])


def totals(seen):
    runs = {}
    for folder, cpu in seen.values():
        name = run_of(folder)
        runs[name] = runs.get(name, 0.0) + cpu
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the sign-off's out folder (build/signoff/sadring)")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between samples")
    parser.add_argument("--table", required=True, help="where the CSV of runs is written on SIGTERM")
    args = parser.parse_args()
    seen, running = {}, [True]
    signal.signal(signal.SIGTERM, lambda *_: running.__setitem__(0, False))
    while running[0]:
        sample(os.path.abspath(args.out), seen)
        time.sleep(args.every)
    with open(args.table, "w") as table:
        table.write("run,cpu_s\n")
        for name, cpu in sorted(totals(seen).items()):
            table.write(f"{name},{cpu:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
