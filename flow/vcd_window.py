"""The locked window of the workload's VCD: every value at the window's start, then the changes after it."""

import re
import sys
from pathlib import Path

import reports
from reports import ReportError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def timescale_s(header):
    """The VCD's time unit in seconds, from its $timescale."""
    found = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", header)
    if not found:
        raise ReportError("no timescale in the VCD header")
    return int(found.group(1)) * UNITS[found.group(2)]


def _declared(header):
    ids = set(re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s", header))
    if not ids:
        raise ReportError("no variables in the VCD header")
    return ids


def window(lines, start_ps):
    """Yields the lines of a VCD that starts at start_ps, cut from the lines of a whole one."""
    lines = iter(lines)
    header = []
    for line in lines:
        header.append(line)
        if "$enddefinitions" in line:
            break
    else:
        raise ReportError("the VCD has no $enddefinitions")
    header = "".join(header)
    unit = timescale_s(header)
    start = round(start_ps * 1e-12 / unit)
    if abs(start * unit - start_ps * 1e-12) > 1e-3 * unit:
        raise ReportError(f"window start {start_ps} ps is not a whole number of VCD units")
    declared = _declared(header)
    yield header

    values = {}
    time = None
    opened = False
    pending = None
    for number, line in enumerate(lines, 1):
        for token in line.split():
            if pending is not None:
                if token not in declared:
                    raise ReportError(f"VCD body line {number}: undeclared id {token!r}")
                if opened:
                    yield f"{pending} {token}\n"
                else:
                    values[token] = pending
                pending = None
            elif token.startswith("#"):
                if not token[1:].isdigit():
                    raise ReportError(f"VCD body line {number}: bad time {token!r}")
                next_time = int(token[1:])
                if time is not None and next_time < time:
                    raise ReportError(f"VCD body line {number}: time runs back to {next_time}")
                time = next_time
                if not opened and time > start:
                    missing = declared - values.keys()
                    if missing:
                        raise ReportError(f"{len(missing)} VCD variables have no value at the window's start")
                    yield f"#{start}\n"
                    for code in sorted(values):
                        value = values[code]
                        yield f"{value} {code}\n" if len(value) > 1 else f"{value}{code}\n"
                    opened = True
                if opened:
                    yield f"{token}\n"
            elif token[0] in "bBrR":
                pending = token
            elif token[0] in "01xzXZ":
                code = token[1:]
                if code not in declared:
                    raise ReportError(f"VCD body line {number}: undeclared id {code!r}")
                if opened:
                    yield f"{token}\n"
                else:
                    values[code] = token[0]
            elif token in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
                continue
            else:
                raise ReportError(f"VCD body line {number}: unexpected {token!r}")
    if pending is not None:
        raise ReportError("the VCD ends inside a value change")
    if not opened:
        raise ReportError(f"the VCD ends at {time}, before the window's start at {start}")


def main(argv):
    if len(argv) != 2:
        print("usage: vcd_window.py WORKLOAD_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        summary = reports.workload_summary(reports._read(folder / "workload.log"))
        whole = folder / "whole.vcd"
        if not whole.is_file():
            raise ReportError(f"missing {whole}")
        with open(whole) as source, open(folder / "locked.vcd", "w") as target:
            for text in window(source, summary["window_start_ps"]):
                target.write(text)
    except ReportError as error:
        print(f"vcd window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
