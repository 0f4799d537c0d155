#!/usr/bin/env python3
"""Writes doc/crossings.md from the block benches run at the crossings by `make crossings`."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each crossing stands for
MEANING = {
    "ss_cold": "slow and cold",
    "ff_hot_low": "fast and hot at low supply",
    "ss_fast_passives": "slow devices with low resistors and capacitors",
    "ff_slow_passives": "fast devices with high resistors and capacitors",
}


class InputError(RuntimeError):
    pass


def number(text, context):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{text!r} is not a number ({context})") from None
    if not math.isfinite(value):
        raise InputError(f"{text!r} is not a finite number ({context})")
    return value


def read_limits(path):
    config = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec for spec in config.get("spec", [])}


def rows_of(limits, bench):
    return [name for name, spec in limits.items() if spec.get("figure", "").split(".")[0] == bench]


def read_corners(path):
    config = tomllib.loads(Path(path).read_text())
    return {corner["name"]: corner for corner in config.get("corner", [])}


def read_run(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            raise InputError(f"{path}: cannot read {line!r}")
        found[name.strip()] = value.strip()
    if missing := {"commit", "date"} - set(found):
        raise InputError(f"{path} has no {', '.join(sorted(missing))}")
    return found


def read_values(path, crossing):
    """{row: [(where, value)]} of one bench's run."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path} has no header row, where, value")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise InputError(f"{path}:{line}: wrong number of fields")
            if record["where"].split()[:1] != [crossing]:
                raise InputError(f"{path}:{line}: {record['where']!r} is not at {crossing}")
            found.setdefault(record["row"], []).append(
                (record["where"], number(record["value"], f"{path}:{line}")))
    return found


def within(spec, value):
    return (spec.get("min") is None or value >= spec["min"]) and (spec.get("max") is None or value <= spec["max"])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if spec.get("min") is not None:
        parts.append(f"at least {spec['min']:g}{unit}")
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


def cause(log, bench):
    """signoff's own line on a failed bench: its verdict, or the bench's summary."""
    if not log.is_file():
        return f"no log at {log}"
    lines = log.read_text(errors="replace").splitlines()
    for line in [l for l in lines if l.startswith("SIGNOFF")] + [l for l in lines if l.startswith(bench + " ")]:
        return line.strip()[:300]
    return f"nothing said, see {log}"


def collect(folder, crossings, benches, limits):
    """One result a row, bench and crossing: (crossing, bench, row, figure text, result, note)."""
    results = []
    for crossing in crossings:
        for bench in benches:
            rows = rows_of(limits, bench)
            if not rows:
                raise InputError(f"no row of the limits takes its figure from bench {bench}")
            status_file = folder / crossing / f"{bench}.status"
            log = folder / crossing / f"{bench}.log"
            values_file = folder / crossing / bench / "spec" / "values.csv"
            if not status_file.is_file():
                results += [(crossing, bench, row, "", "failed", "the bench did not run") for row in rows]
                continue
            status = status_file.read_text().strip()
            if not re.fullmatch(r"\d+", status):
                raise InputError(f"{status_file}: cannot read exit status {status!r}")
            found = read_values(values_file, crossing) if values_file.is_file() else {}
            for row in rows:
                spec = limits[row]
                if row not in found:
                    results.append((crossing, bench, row, "", "failed", f"no figure: {cause(log, bench)}"))
                    continue
                for where, value in found[row]:
                    figure = f"{value:.4g} {spec.get('unit', '')}".strip()
                    note = " ".join(where.split()[1:])
                    results.append((crossing, bench, row, figure, "pass" if within(spec, value) else "miss", note))
            passed = all(r[4] == "pass" for r in results if r[0] == crossing and r[1] == bench)
            if status != "0" and passed:
                results.append((crossing, bench, "", "", "failed", f"signoff exited {status}: {cause(log, bench)}"))
    return results


def write(path, folder, crossings, corners, run, limits, results):
    lines = ["# Crossings", ""]
    lines += [
        "The corners hold process, supply, temperature and passives together. The "
        "specification's ranges also allow them to cross, so each block's shortest bench "
        "runs once at each crossing below, outside CI, at the stated wire loads (wire = 1). "
        "Each crossing is a corner of its own, in a configuration that includes the "
        "project's, and the rows' temperatures are pinned to the crossing's.",
        "",
        "| crossing | what | process | VDD | temperature | rfac | cfac |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        corner = corners[crossing]
        params = corner.get("params", {})
        lines.append(f"| {crossing} | {MEANING.get(crossing, '')} | {corner['process']} | {corner['vdd']:g} V "
                     f"| {corner['temp']:g} C | {params.get('rfac', 1):g} | {params.get('cfac', 1):g} |")
    lines += [
        "",
        f"This file is generated by doc/crossings.py from the runs in {folder}, at commit "
        f"{run['commit']}, on {run['date']}. The figures come from the schematic with "
        "estimated wire loads, not from an extracted layout.",
        "",
    ]

    failed = [r for r in results if r[4] == "failed"]
    missed = [r for r in results if r[4] == "miss"]
    cases = [r for r in results if r[2]]
    lines += ["## Summary", ""]
    lines.append(f"{sum(r[4] == 'pass' for r in cases)} of {len(cases)} figures pass, {len(missed)} miss "
                 f"and {len(failed)} cases failed to give a figure.")
    lines.append("")
    for r in missed:
        lines.append(f"- miss: {r[2]} at {r[0]}, {r[3]} ({limit_text(limits[r[2]])})")
    for r in failed:
        lines.append(f"- failed: {r[1]}{' ' + r[2] if r[2] else ''} at {r[0]}: {r[5]}")
    if missed or failed:
        lines.append("")

    for crossing in crossings:
        lines += [f"## {crossing}", "", "| bench | row | figure | limit | result | conditions or cause |",
                  "|---|---|---|---|---|---|"]
        for r in results:
            if r[0] != crossing:
                continue
            limit = limit_text(limits[r[2]]) if r[2] else ""
            note = r[5].replace("|", r"\|")
            lines.append(f"| {r[1]} | {r[2]} | {r[3]} | {limit} | {r[4]} | {note} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block benches at the crossings, against the limits")
    parser.add_argument("folder", help="the runs, as make crossings leaves them (build/crossings)")
    parser.add_argument("--crossings", required=True, help="crossings, with spaces between them")
    parser.add_argument("--benches", required=True, help="benches, with spaces between them")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "sadring.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    crossings, benches = args.crossings.split(), args.benches.split()
    try:
        if not crossings or not benches:
            raise InputError("no crossing or no bench given")
        limits = read_limits(args.limits)
        corners = read_corners(folder / "crossings.toml")
        if unknown := [c for c in crossings if c not in corners]:
            raise InputError(f"{folder / 'crossings.toml'} has no corner {', '.join(unknown)}")
        run = read_run(folder / "run.txt")
        results = collect(folder, crossings, benches, limits)
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    write(args.out, folder, crossings, corners, run, limits, results)
    failed = [r for r in results if r[4] == "failed"]
    missed = [r for r in results if r[4] == "miss"]
    print(f"crossings: {len(missed)} misses, {len(failed)} cases without a figure; see {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
