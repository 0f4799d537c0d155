#!/usr/bin/env python3
"""Writes doc/wire_loads.md, the margins at stated and doubled wire loads, from one sign-off run."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROWS = ["ripple_deviation", "range_low", "range_high", "band_overlap", "range_ceiling",
        "ldo_bandwidth", "tdc_step", "tdc_range", "tdc_sequence"]
NEAR_PCT = 5.0

# What sets each row, and which of its nets carry wire load. The text of the row whose
# margin falls most goes into the report.
CAUSES = {
    "range_low": (
        "The lowest frequency is band 0 at code 0, where the regulator holds VREG at the DAC's "
        "low reference and the 100-fin units alone drive each stage. Each ring stage node spans "
        "its eight units and carries 0.5 fF, next to about 65 fF of MOS load on the same node "
        "and the units' own drain capacitance, so doubling moves the frequency by a few tenths "
        "of a percent. The 0.15 fF on the units' inner nodes (pe, ne) and the 1 fF at the tap "
        "and the buffer count for less."),
    "range_high": (
        "The highest frequency is band 7 at the top code, with every unit on and VREG near "
        "its highest level. The stage nodes carry 0.5 fF each against about 65 fF of MOS "
        "load and the drain capacitance of all eight units, so the ring slows by a few tenths "
        "of a percent. The tap (1 fF) and the buffer's nets (0.15 and 1 fF) sit outside the "
        "ring and set its frequency only through the tap's load on the third stage."),
    "band_overlap": (
        "The overlap compares the top of one band with the bottom of the next. Both ends "
        "come from the same ring, whose stage nodes carry 0.5 fF against about 65 fF of MOS "
        "load, so doubling slows every band by nearly the same fraction and the overlap "
        "barely moves."),
    "range_ceiling": (
        "The ceiling is the same top-band, top-code frequency as range_high, read against "
        "the divider's proven range. Doubling the 0.5 fF on each stage node and the 1 fF at "
        "the tap slows the ring, so this margin grows where range_high's shrinks."),
    "ripple_deviation": (
        "The deviation is the ring's frequency change under 10 mV of supply ripple, which "
        "reaches it through the regulator's rejection and through the VREF path. The wire "
        "loads on the regulator's inner nodes (0.15 fF each) and at VREG (1 fF, beside "
        "the 145 pF decap) change the rejection little, and the ring's stage nodes (0.5 fF) "
        "change its gain from VREG by a few tenths of a percent."),
    "ldo_bandwidth": (
        "The bandwidth from reference to output is set by the 145 pF decap on VREG against "
        "the pass device's transconductance, and by the error amplifier's inner poles. "
        "The amplifier's nets (tail, mir, out1, nd, pg) carry 0.15 fF each and VREG carries "
        "1 fF, which is nothing beside the decap. At 105 C, where the decap sets the "
        "bandwidth near 300 MHz, it moves by a few MHz. At 0 C the loop crosses over above "
        "1 GHz, where the amplifier's inner poles count, and the doubled 0.15 fF loads on "
        "its cascode and mirror nodes (x, n3c, cas, mir, out1) pull those poles down by a "
        "few percent. The large margin there is not the one that binds: the row's worst "
        "case is ss at 105 C, near 270 MHz."),
    "tdc_step": (
        "A delay-line step is a 20-fin inverter into 1.0 kohm (scaled by rfac) and the "
        "80-fin gate of the stage's output inverter, then that inverter into its tap. "
        "Doubling adds 0.15 fF on the gate node behind the resistor, 0.15 fF on the drive "
        "node, and 0.5 fF on each tap, the net that spans the stage and its sampler. The "
        "tap's load is driven through the output inverter's own resistance, which is "
        "highest at ss and 105 C, so the step grows most there and the slow corner binds."),
    "tdc_range": (
        "The tracking range is the 56 taps of the line plus the stage ahead of them, so it grows "
        "with the step. Doubling the 0.15 fF on each stage's gate and drive nodes and the "
        "0.5 fF on each tap lengthens the line, and this margin grows."),
    "tdc_sequence": (
        "The small-lead sequence depends on the skew between START reaching the line and "
        "STOP reaching the samplers. START passes a four-inverter taper with 0.15 fF on "
        "its inner nets and 0.5 fF on the launch net, STOP a taper into the clock spine, "
        "which carries 3.5 fF across its seven banks. The PFD's own nets carry 0.15 fF, and "
        "REF, FB and its outputs 1 fF. Doubling changes the skew and moves the first code "
        "boundary, and at the fast corner, where START comes up to 6 ps early when both "
        "flip-flops of the PFD set within a gate delay, a lead of 15 ps can then read the zero "
        "code."),
}


class InputError(RuntimeError):
    pass


# input

def values_file(run):
    run = Path(run)
    for place in (run, run / "values.csv", run / "spec" / "values.csv"):
        if place.is_file():
            return place
    raise InputError(f"no values.csv at {run} (give a signoff output folder, its spec folder or the file)")


def parse_where(where):
    words = where.split()
    if not words:
        raise InputError("a value has no corner")
    conditions = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise InputError(f"cannot read the condition {word!r} in {where!r}")
        conditions[name] = number(text, where)
    return words[0], conditions


def number(text, context):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{text!r} is not a number ({context})") from None
    if not math.isfinite(value):
        raise InputError(f"{text!r} is not a finite number ({context})")
    return value


def read_values(path, rows):
    """{(row, corner, temp, wire): [values]} for the wanted rows."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path} has no header row, where, value")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise InputError(f"{path}:{line}: wrong number of fields")
            if record["row"] not in rows:
                continue
            corner, conditions = parse_where(record["where"])
            if "wire" not in conditions or "temp" not in conditions:
                raise InputError(f"{path}:{line}: {record['row']} at {record['where']!r} lacks temp or wire")
            key = (record["row"], corner, conditions["temp"], conditions["wire"])
            found.setdefault(key, []).append(number(record["value"], f"{path}:{line}"))
    return found


def read_limits(path, rows):
    config = tomllib.loads(Path(path).read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    limits = {}
    for name in rows:
        if name not in specs:
            raise InputError(f"{path} has no row {name}")
        spec = specs[name]
        at = spec.get("at", {})
        if "wire" not in at or "temp" not in at:
            raise InputError(f"{path}: row {name} has no wire or temperature conditions")
        if "min" not in spec and "max" not in spec:
            raise InputError(f"{path}: row {name} has no limit")
        limits[name] = {
            "figure": spec.get("figure", ""), "unit": spec.get("unit", ""),
            "min": spec.get("min"), "max": spec.get("max"),
            "corners": spec.get("corners", corners),
            "temps": [float(t) for t in at["temp"]], "wires": [float(w) for w in at["wire"]],
        }
        if sorted(limits[name]["wires"])[:2] != [1.0, 2.0]:
            raise InputError(f"{path}: row {name} is not run at wire 1 and 2")
    return limits


# margins

def margin(limit, value):
    """(margin in the row's unit, in percent of the limit or None); positive where met."""
    sides = []
    if limit["max"] is not None:
        sides.append((limit["max"] - value, limit["max"]))
    if limit["min"] is not None:
        sides.append((value - limit["min"], limit["min"]))
    room, bar = min(sides)
    return room, (100.0 * room / abs(bar) if bar else None)


def worst_value(limit, values):
    return min(values, key=lambda value: margin(limit, value)[0])


def compare(limits, found, allowed):
    """Entries for every row, corner and temperature; and what is missing."""
    entries, missing = [], []
    for name, limit in limits.items():
        for corner in limit["corners"]:
            for temp in limit["temps"]:
                entry = {"row": name, "corner": corner, "temp": temp, "state": "ok"}
                figures = [found.get((name, corner, temp, wire)) for wire in (1.0, 2.0)]
                if not all(figures):
                    absent = [f"wire {w}" for w, got in zip((1, 2), figures) if not got]
                    entry["state"] = "not run" if name in allowed else "missing"
                    if name not in allowed:
                        missing.append(f"{name} at {corner}, {temp:g} C, {' and '.join(absent)}")
                    entries.append(entry)
                    continue
                one, two = (worst_value(limit, values) for values in figures)
                (room1, pct1), (room2, pct2) = margin(limit, one), margin(limit, two)
                entry.update(value1=one, value2=two, margin1=room1, margin2=room2, pct1=pct1, pct2=pct2,
                             move=room2 - room1, move_pct=None if pct1 is None else pct2 - pct1)
                entries.append(entry)
    return entries, missing


def largest_fall(entries):
    """The entry whose margin falls most in percent of its limit, or None."""
    scored = [e for e in entries if e["state"] == "ok" and e["move_pct"] is not None and e["move_pct"] < 0]
    if not scored:
        return None
    return min(scored, key=lambda e: (e["move_pct"], e["pct2"], e["row"], e["corner"], e["temp"]))


def near_limit(entries, limits):
    near = []
    for e in entries:
        if e["state"] != "ok":
            continue
        bar = limits[e["row"]]["max"] if limits[e["row"]]["max"] is not None else limits[e["row"]]["min"]
        if e["margin2"] < NEAR_PCT / 100 * abs(bar):
            near.append(e)
    return near


def turned(entries):
    return [e for e in entries if e["state"] == "ok" and e["margin1"] >= 0 > e["margin2"]]


# report

def show(value, unit=""):
    if value is None:
        return "n/a"
    text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def signed(value):
    return "n/a" if value is None else f"{value:+.4g}"


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g}{unit}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g}{unit}")
    return " and ".join(parts)


def where(e):
    return f"{e['corner']}, {e['temp']:g} C"


def write(path, limits, entries, missing, source, commit):
    lines = ["# Doubled wire loads", ""]
    lines += [
        "Every net of the schematic carries an estimated wire load to VSS, scaled by the "
        "parameter wire: 0.15 fF on a local net, 0.5 fF on a net that spans a bank or array "
        "and 1.0 fF on a net between blocks. Nothing analog is drawn, so the rows of the ring, "
        "regulator and TDC run at wire = 2 as well, in place of an extracted layout. This "
        "page gives each of those rows at the stated loads and doubled, with its margin to the "
        "specification's limit and how that margin moves.",
        "",
        f"This file is generated by doc/wire_loads.py from the sign-off run {source}, at commit {commit}. "
        "The figures come from the schematic with estimated wire loads, not from an extracted "
        "layout. A margin is positive where the row is met; percentages are of the limit, and "
        "a move in percent is the change of the margin in percent of the limit.",
        "",
    ]

    fall = largest_fall(entries)
    lines += ["## Largest fall", ""]
    if fall:
        limit = limits[fall["row"]]
        lines += [
            f"The margin of {fall['row']} falls most: at {where(fall)} it goes from "
            f"{show(fall['margin1'], limit['unit'])} ({show(fall['pct1'])} % of the limit) to "
            f"{show(fall['margin2'], limit['unit'])} ({show(fall['pct2'])} %), a move of "
            f"{signed(fall['move'])} {limit['unit']} or {signed(fall['move_pct'])} % of the limit.".replace("  ", " "),
            "",
            CAUSES[fall["row"]],
            "",
        ]
    else:
        lines += ["No margin falls at the doubled load.", ""]
    if zero := [name for name, limit in limits.items() if not (limit["max"] if limit["max"] is not None else limit["min"])]:
        lines += [f"A row whose limit is 0 ({', '.join(zero)}) has no percentage, so it is left out of "
                  "this pick, and a row that goes from met to missed is named here as well.", ""]
    for e in turned(entries):
        limit = limits[e["row"]]
        lines += [
            f"{e['row']} is met at the stated loads and missed at the doubled ones at {where(e)} "
            f"({show(e['value1'], limit['unit'])} and {show(e['value2'], limit['unit'])}, "
            f"{limit_text(limit)}).",
            "",
        ]
        if not fall or e["row"] != fall["row"]:
            lines += [CAUSES[e["row"]], ""]

    near = near_limit(entries, limits)
    lines += [f"## Under {NEAR_PCT:g} % of the limit at doubled load", ""]
    if near:
        for e in near:
            limit = limits[e["row"]]
            share = f"{show(e['pct2'])} % of the limit" if e["pct2"] is not None else "the limit is 0"
            lines.append(f"- {e['row']} at {where(e)}: {show(e['value2'], limit['unit'])}, margin "
                         f"{show(e['margin2'], limit['unit'])} ({share})".replace(" ,", ","))
        lines.append("")
    else:
        lines += [f"No row is within {NEAR_PCT:g} % of its limit at the doubled load.", ""]

    if missing:
        lines += ["## Missing", "", "These figures are not in the run, so this report is incomplete:", ""]
        lines += [f"- {text}" for text in missing]
        lines.append("")

    lines += ["## Margins by row", ""]
    for name, limit in limits.items():
        unit = limit["unit"]
        lines += [f"### {name}", "", f"{limit['figure']}, {limit_text(limit)}.", ""]
        lines += ["| corner | temperature | wire 1 | wire 2 | margin at 1 | margin at 2 | move "
                  "| margin at 1, % of limit | margin at 2, % of limit | move, % of limit |",
                  "|---" * 10 + "|"]
        for e in entries:
            if e["row"] != name:
                continue
            if e["state"] != "ok":
                lines.append(f"| {e['corner']} | {e['temp']:g} C | {e['state']} | {e['state']} |" + " |" * 6)
                continue
            lines.append(
                f"| {e['corner']} | {e['temp']:g} C | {show(e['value1'], unit)} | {show(e['value2'], unit)} "
                f"| {show(e['margin1'], unit)} | {show(e['margin2'], unit)} | {signed(e['move'])} {unit} "
                f"| {show(e['pct1'])} | {show(e['pct2'])} | {signed(e['move_pct'])} |".replace("  |", " |"))
        lines.append("")
    Path(path).write_text("\n".join(lines))


def git_commit(folder):
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise InputError(f"no commit for {folder}: give --commit")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins at stated and doubled wire loads")
    parser.add_argument("run", help="signoff output folder (build/signoff/sadring), its spec folder or values.csv")
    parser.add_argument("--label", help="the run's name in the report (default: the path given)")
    parser.add_argument("--commit", help="the commit of the run (default: the run folder's git HEAD)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "sadring.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire_loads.md"))
    parser.add_argument("--rows", default=",".join(ROWS), help="rows, with commas between them")
    parser.add_argument("--allow-missing", action="append", default=[], metavar="ROW",
                        help="a row whose figure is not printed yet, written as not run")
    args = parser.parse_args(argv)
    rows = [name for name in args.rows.split(",") if name]
    try:
        if unknown := sorted(set(args.allow_missing) - set(rows)):
            raise InputError(f"--allow-missing names no row of the report: {', '.join(unknown)}")
        if unknown := sorted(set(rows) - set(CAUSES)):
            raise InputError(f"no text on what sets {', '.join(unknown)}")
        path = values_file(args.run)
        limits = read_limits(args.limits, rows)
        found = read_values(path, set(rows))
        commit = args.commit or git_commit(path.parent)
        entries, missing = compare(limits, found, set(args.allow_missing))
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    write(args.out, limits, entries, missing, args.label or args.run, commit)
    if missing:
        print(f"wire_loads: {len(missing)} figures missing, see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
