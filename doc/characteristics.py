#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics from one sign-off run."""

import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- characteristics: begin, written by doc/characteristics.py -->"
END = "<!-- characteristics: end -->"
NOT_RUN = "not run in this run"
OUTSIDE = "outside CI"

# row of the limits, parameter, conditions, source, digits (or "flag"), stretch row
ENTRIES = [
    ("range_low", "Lowest frequency, band 0 at code 0",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, ring bench", 3, None),
    ("range_high", "Highest frequency, band 7 at code 255",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, ring bench", 3, None),
    ("range_ceiling", "Highest reachable frequency",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, ring bench", 3, None),
    ("band_overlap", "Least overlap of adjacent bands",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, ring bench", 1, None),
    ("ripple_deviation", "Peak frequency deviation, 10 mV ripple, 10 to 200 MHz",
     "the ring before the output buffer, bands 0 and 7 at code 128, every corner, 0 and 105 °C, wire 1 and 2; "
     "CKOUT reads 0.043 to 0.088 % in the same runs, counted in supply-induced jitter",
     "schematic, ripple bench", 3, None),
    ("lock_all_corners", "Whole loop locks, N = 8",
     "every corner; at tt and ff the specification's split: the model's settling run and ten cycles on "
     "transistors started in lock", "schematic and model, loop bench", "flag", None),
    ("static_phase_error", "Static phase error, untrimmed",
     "ss", "schematic, loop bench", 2, None),
    ("static_phase_error_mismatch", "Static phase error, offset plus 3σ of mismatch",
     "ss, 30 seeds", "schematic, mc bench", 2, None),
    ("power", "Power of the blocks at 4.0 GHz",
     "tt, N = 8, locked, the ten-cycle run's last 8 cycles", "schematic, loop bench", 3, None),
    ("model_match", "Model against transistors, 100 ps phase step",
     "every corner, N = 8", "schematic and model, step bench", 2, None),
    ("div_restart", "Model divider restarts off the transistor divider's",
     "every corner, 12 restarts with REF 135 to 25 ps ahead of a CK edge", "schematic and model, model bench", 0, None),
    ("lock_time", "Lock time from enable, bias and regulator ready",
     "every corner, N = 4 to 8, 8 start phases", "model, model bench", 0, None),
    ("lock_time_phases", "Lock time from enable, every start phase of the ring",
     "every corner, N = 4 to 8, 400 start phases 5 ps apart", "model, model bench", 0, None),
    ("bandwidth", "Closed-loop bandwidth, every ratio",
     "every corner, N = 4 to 8", "model, model bench", 2, None),
    ("peaking", "Closed-loop peaking, every ratio",
     "every corner, N = 4 to 8", "model, model bench", 2, None),
    ("droop_recovery", "Relock after a 50 mV, 100 ns droop",
     "every corner, N = 8", "model, model bench", 0, None),
    ("supply_jitter", "Supply-induced jitter, 10 mV ripple, 1 to 200 MHz, peak-to-peak",
     "every corner, N = 4 and 8", "model, model bench", 2, "supply_jitter_stretch"),
    ("random_jitter", "Random jitter, 1 to 250 MHz, rms (estimate)",
     "ss, worst of N = 4 and 8", "model and .noise, model bench", 2, "random_jitter_stretch"),
    ("ldo_bandwidth", "Regulator bandwidth",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, ldo bench", 0, None),
    ("tdc_step", "Largest TDC step",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, tdc bench", 2, None),
    ("tdc_range", "TDC range",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, tdc bench", 0, None),
    ("tdc_sequence", "Wrong TDC codes in the small-lead sequence",
     "every corner, 0 and 105 °C, wire 1 and 2", "schematic, tdc bench", 0, None),
    ("div_fmax", "Divider input frequency, ratios 3 to 9 (highest tested)",
     "every corner, 0 and 105 °C", "schematic, div bench", 1, None),
    ("bias_startup", "Bias and reference start-up",
     "every corner, 0 and 105 °C", "schematic, bias bench", 0, None),
    ("rtl_tests", "Logic bench failures around the model",
     "typical parameters", "logic and model, rtl bench", 0, None),
    ("rtl_reset", "Logic outputs unknown after reset",
     "Icarus", "logic, rtl bench", 0, None),
    ("flow_setup", "Logic setup slack, 5 % derate",
     "slow and fast libraries", "routed logic, flow bench", 3, None),
    ("flow_hold", "Logic hold slack, 5 % derate",
     "slow and fast libraries", "routed logic, flow bench", 3, None),
    ("flow_violations", "Routing, placement and electrical violations",
     "routed logic", "routed logic, flow bench", 0, None),
    ("logic_power", "Logic power at 500 MHz",
     "typical library, locked, N = 8", "routed logic, flow bench, zero-delay workload", 3, None),
    ("bringup_tests", "Bring-up library failures against the model",
     "typical parameters", "C library and model, bringup bench", 0, None),
]


class CharacteristicsError(RuntimeError):
    pass


def read_limits(paths):
    """The [[spec]] rows of one limits file or of several, which may not name a row twice."""
    rows = {}
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in rows:
                raise CharacteristicsError(f"row {row['name']} is in more than one limits file")
            rows[row["name"]] = row
    return rows


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CharacteristicsError(f"{path}: {error}") from error
    if not isinstance(report.get("figures"), dict) or "spec" not in report.get("checks", {}):
        raise CharacteristicsError(f"{path}: no figures or no spec check")
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    return report["figures"], items


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteristicsError(f"{path}: {error}") from error
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CharacteristicsError(f"{path}: no row, where and value columns")
    values = {}
    for number, line in enumerate(reader, start=2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise CharacteristicsError(f"{path}, line {number}: value {line['value']!r} is not a number")
        if not math.isfinite(value) or not line["row"] or not line["where"]:
            raise CharacteristicsError(f"{path}, line {number}: garbled")
        values.setdefault(line["row"], []).append((line["where"].split()[0], value))
    return values


def number(value, digits):
    if digits == "flag":
        if value not in (0.0, 1.0):
            raise CharacteristicsError(f"flag value {value}")
        return "locked" if value else "not locked"
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text.replace("-", "−")


def limit_text(row, digits):
    if digits == "flag":
        if row.get("min") != 1 or "max" in row:
            raise CharacteristicsError(f"row {row.get('name')} is no lock flag")
        return "locked"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    raise CharacteristicsError(f"row {row.get('name')} has no limit")


def status_text(item, found):
    if not found:
        return NOT_RUN
    if item is None:
        raise CharacteristicsError("a row with figures has no item in the report")
    status = item.get("status")
    if status not in ("pass", "fail"):
        raise CharacteristicsError(f"item status {status!r}")
    return "met" if status == "pass" else "not met"


def entry_line(entry, limits, figures, items, values, outside=None):
    row, parameter, conditions, source, digits, stretch = entry
    if row not in limits:
        raise CharacteristicsError(f"no row {row} in the limits")
    limit = limits[row]
    unit = limit.get("unit", "")
    found = values.get(row, [])
    reported = figures.get(f"spec.{row}")
    if (reported is None) != (not found):
        raise CharacteristicsError(f"{row}: the report and spec/values.csv disagree on whether it ran")
    if found and not any(abs(value - reported) <= 1e-6 * max(1.0, abs(reported)) for _, value in found):
        raise CharacteristicsError(f"{row}: the report's figure {reported} is not among its values")

    # a row that CI doesn't run may come from runs of its own, named in the source and never
    # judged here
    outside_label = None
    if not found and outside and row in outside[1]:
        outside_label, found = outside[0], outside[1][row]

    if found:
        all_values = [value for _, value in found]
        low, high = number(min(all_values), digits), number(max(all_values), digits)
        typical_values = sorted(value for corner, value in found if corner == "tt")
        if not typical_values:
            typical = ", ".join(sorted({corner for corner, _ in found})) + " only"
        elif typical_values[0] == typical_values[-1]:
            typical = number(typical_values[0], digits)
        else:
            typical = f"{number(typical_values[0], digits)} to {number(typical_values[-1], digits)}"
    else:
        low = typical = high = NOT_RUN

    limit_cell = limit_text(limit, digits)
    if stretch:
        if stretch not in limits:
            raise CharacteristicsError(f"no row {stretch} in the limits")
        limit_cell += f" (stretch {limit_text(limits[stretch], digits)})"
    if outside_label:
        status, source = OUTSIDE, f"{source} ({outside_label})"
    else:
        status = status_text(items.get(row), found)
    cells = [parameter, conditions, low, typical, high, unit or "", limit_cell, status, source]
    return "| " + " | ".join(cells) + " |"


def read_outside(folders, label):
    if not folders:
        return None
    if not label:
        raise CharacteristicsError("runs outside CI need a label")
    values = {}
    for folder in folders:
        for row, found in read_values(folder).items():
            values.setdefault(row, []).extend(found)
    return label, values


def table(run, limits_path, label, entries=ENTRIES, outside_runs=(), outside_label=None):
    limits = read_limits(limits_path)
    figures, items = read_report(run)
    values = read_values(run)
    outside = read_outside(outside_runs, outside_label)
    lead = (f"Every figure below comes from the {label}. The source column says whether it is a "
            "schematic simulation or the real-number model fitted to the schematic blocks, and names "
            "the bench. Nothing is drawn, so no figure comes from an extracted layout. Min and max "
            "are taken over every corner and condition of the row, and typ is the tt value, or the "
            "range of the tt values where the row runs at several temperatures, wire loads or ratios.")
    if outside:
        lead += (f" A row that CI does not run is taken from the {outside[0]}, says so in its source, "
                 "and is not judged in this table.")
    lines = textwrap.wrap(lead, 92, break_on_hyphens=False) + [
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [entry_line(entry, limits, figures, items, values, outside) for entry in entries]
    return "\n".join(lines)


def write_between_markers(document, text):
    path = Path(document)
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise CharacteristicsError(f"{path}: one pair of characteristics markers needed")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder (build/signoff/sadring)")
    parser.add_argument("--run-label", required=True, help='e.g. "clean-clone CI at 6c8b40a"')
    parser.add_argument("--limits", action="append",
                        help="a file of [[spec]] rows (repeatable); the locked limits and signoff/sadring.toml by default")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--outside", action="append", default=[],
                        help="a `signoff sim` folder of a row that CI does not run (repeatable)")
    parser.add_argument("--outside-label", help='e.g. "make ripple at 756c9d6"')
    args = parser.parse_args(argv)
    try:
        limits = args.limits or [ROOT / "signoff" / "sadring.limits.toml", ROOT / "signoff" / "sadring.toml"]
        text = table(args.run, limits, args.run_label, outside_runs=args.outside,
                     outside_label=args.outside_label)
        write_between_markers(args.datasheet, text)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
