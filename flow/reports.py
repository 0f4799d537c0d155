"""Figures of a flow run, read from its reports."""

import json
import re
import sys
from pathlib import Path

RESULTS = "results/asap7/sadring_logic/base"
REPORTS = "reports/asap7/sadring_logic/base"
LOGS = "logs/asap7/sadring_logic/base"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
ACTIVITIES = ("locked", "whole run")
LOCKED_CYCLES_MIN = 2000
REFERENCE_PERIOD_PS = 2000
LOCK_WINDOW_PS = 30.0
WORKLOAD = "workload/workload.log"


class ReportError(Exception):
    pass


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what}")
    if len(found) > 1:
        raise ReportError(f"{what} given {len(found)} times")
    return found[0]


def _number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise ReportError(f"{what} is not a number: {value!r}") from None
    # OpenSTA gives 1e30 where nothing was timed
    if not abs(number) < 1e20:
        raise ReportError(f"{what} is {value}: nothing was timed")
    return number


def corner_report(text, folder=None):
    """Slack in ps, violating endpoints and placement violations from final.tcl's report.
    A failed placement check is counted from its markers, which lie in folder."""
    corner = _one(r"^corner: (\S+)\s*$", text, "corner line")
    unit = _one(r"^time unit: (\S+)\s*$", text, "time unit")
    if unit != "ps":
        raise ReportError(f"time unit {unit}, expected ps")
    figures = {"corner": corner}
    for key, label in (("setup_ps", "worst setup slack"), ("hold_ps", "worst hold slack")):
        figures[key] = _number(_one(rf"^{label}: (\S+)\s*$", text, label), label)
    for key, label in (("setup_endpoints", "setup violating endpoints"),
                       ("hold_endpoints", "hold violating endpoints")):
        value = _one(rf"^{label}: (\S+)\s*$", text, label)
        if not value.isdigit():
            raise ReportError(f"{label} is not a count: {value!r}")
        figures[key] = int(value)
    check = _one(r"^placement check: (.*)$", text, "placement check")
    if check.strip() == "clean":
        figures["placement"] = 0
    else:
        markers = re.fullmatch(r"failed, markers in (\S+)\s*", check)
        if not markers:
            raise ReportError(f"placement check garbled: {check!r}")
        if folder is None:
            raise ReportError("placement markers without their folder")
        figures["placement"] = placement_markers(_read(Path(folder) / markers.group(1)))
    return figures


def placement_markers(text):
    """Violations in check_placement's marker file (JSON, by category)."""
    try:
        categories = json.loads(text)["DPL"]["category"]
        count = sum(len(category["violations"]) for category in categories.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"placement markers unreadable: {error}") from None
    if count == 0:
        raise ReportError("placement check failed with no markers")
    return count


def total_power_w(text):
    """Total power in W from report_power's table."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE):
        raise ReportError("no power table")
    row = _one(r"^Total\s+(.*)$", text, "power total row")
    fields = row.split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise ReportError(f"power total row garbled: {row!r}")
    internal, switching, leakage, total = (_number(f, "power") for f in fields[:4])
    if min(internal, switching, leakage, total) < 0 or total <= 0:
        raise ReportError(f"power total row out of range: {row!r}")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"power total row does not add up: {row!r}")
    return total


def workload_summary(text):
    """The gate-level workload run's own account: its lock and its locked window."""
    if not re.search(r"^workload end: reached\s*$", text, re.MULTILINE):
        raise ReportError("the workload run did not reach its end")
    figures = {}
    for key, label in (("ratio", "ratio"), ("band_entry_cycle", "band entry cycle"),
                       ("lock_cycle", "lock cycle"), ("lock_cycles", "lock cycles after band entry")):
        value = _one(rf"^workload {label}: (\S+)\s*$", text, f"workload {label}")
        if not value.isdigit():
            raise ReportError(f"workload {label} is not a count: {value!r}")
        figures[key] = int(value)
    window = _one(r"^workload locked window: (.*)$", text, "workload locked window")
    found = re.fullmatch(r"(\d+) cycles from (\d+) ps to (\d+) ps\s*", window)
    if not found:
        raise ReportError(f"workload locked window garbled: {window!r}")
    figures["locked_cycles"] = int(found.group(1))
    figures["window_start_ps"] = int(found.group(2))
    figures["window_end_ps"] = int(found.group(3))
    error = _one(r"^workload largest locked error: (\S+) ps\s*$", text, "workload largest locked error")
    figures["locked_error_ps"] = _number(error, "workload largest locked error")
    run = _one(r"^workload run: (.*)$", text, "workload run")
    found = re.fullmatch(r"(\d+) cycles, (\d+) ps\s*", run)
    if not found:
        raise ReportError(f"workload run garbled: {run!r}")
    figures["run_cycles"] = int(found.group(1))
    figures["run_ps"] = int(found.group(2))

    if figures["locked_cycles"] < LOCKED_CYCLES_MIN:
        raise ReportError(f"the locked window is {figures['locked_cycles']} cycles, under {LOCKED_CYCLES_MIN}")
    span = figures["window_end_ps"] - figures["window_start_ps"]
    if abs(span - figures["locked_cycles"] * REFERENCE_PERIOD_PS) > 1:
        raise ReportError(f"the locked window spans {span} ps for {figures['locked_cycles']} cycles")
    if (figures["window_end_ps"] != figures["run_ps"]
            or figures["lock_cycle"] > figures["run_cycles"] - figures["locked_cycles"]):
        raise ReportError("the locked window is not the end of the run")
    if not 0 <= figures["locked_error_ps"] <= LOCK_WINDOW_PS:
        raise ReportError(f"largest locked error {figures['locked_error_ps']} ps, outside the lock window")
    return figures


def activity_sections(text):
    """The power report's sections by activity, each from its 'activity:' line to the next."""
    parts = re.split(r"^activity: (.*)$", text, flags=re.MULTILINE)
    sections = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in sections:
            raise ReportError(f"activity {name} given twice")
        sections[name] = body
    return sections


def annotation(text):
    """Pins annotated from the VCD, from report_activity_annotation; any unannotated pin is an error."""
    vcd = int(_one(r"^vcd\s+(\d+)\s*$", text, "count of VCD-annotated pins"))
    unannotated = int(_one(r"^unannotated\s+(\d+)\s*$", text, "count of unannotated pins"))
    listed = re.search(r"^Unannotated pins:[ \t]*\n((?:[ \t]+\S.*\n?)*)", text, re.MULTILINE)
    if not listed:
        raise ReportError("no list of unannotated pins")
    pins = listed.group(1).split()
    if unannotated or pins:
        shown = ", ".join(pins[:5])
        raise ReportError(f"{max(unannotated, len(pins))} pins without activity from the VCD: {shown}")
    if vcd == 0:
        raise ReportError("no pin annotated from the VCD")
    others = re.findall(r"^(saif|input)\s+\d+\s*$", text, re.MULTILINE)
    if others:
        raise ReportError(f"pins annotated from {others[0]}, not from the VCD")
    return vcd


def workload_power(text):
    """Total power in W and the annotated pin count of each activity section of the typical report."""
    sections = activity_sections(text)
    if set(sections) != set(ACTIVITIES):
        raise ReportError(f"activity sections {sorted(sections)}, expected {list(ACTIVITIES)}")
    result = {}
    for name in ACTIVITIES:
        try:
            result[name] = (total_power_w(sections[name]), annotation(sections[name]))
        except ReportError as error:
            raise ReportError(f"activity {name}: {error}") from None
    if result["locked"][1] != result["whole run"][1]:
        raise ReportError(f"{result['locked'][1]} pins annotated in lock, {result['whole run'][1]} over the whole run")
    return result


def route_drc_count(text):
    """Markers in the detailed router's DRC report, each a line of its own with its details indented below."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"^violation type: \S", line):
            count += 1
        elif not (count and line[0].isspace()):
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    return count


def route_log_count(text):
    """The router's own count after its last iteration."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, re.MULTILINE)
    if not found:
        raise ReportError("no violation count in the routing log")
    return int(found[-1])


def electrical_counts(text):
    """Slew, capacitance and fanout violations from the flow's final report."""
    counts = {}
    for key, label in (("slew", "max slew"), ("capacitance", "max cap"), ("fanout", "max fanout")):
        found = re.findall(rf"^{label} violation count (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise ReportError(f"no {label} violation count")
        if not found[-1].isdigit():
            raise ReportError(f"{label} violation count is not a count: {found[-1]!r}")
        counts[key] = int(found[-1])
    return counts


def worst(corners, key):
    """The smallest value of key over the corners, with the corner it came from."""
    if not corners:
        raise ReportError("no corners")
    chosen = min(corners, key=lambda figures: figures[key])
    return chosen[key], chosen["corner"]


def _read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(run):
    run = Path(run)
    corners = []
    for name in TIMING_CORNERS:
        report = corner_report(_read(run / "final" / f"{name}.rpt"), run / "final")
        if report["corner"] != name:
            raise ReportError(f"final/{name}.rpt is the report of corner {report['corner']}")
        corners.append(report)

    drc = route_drc_count(_read(run / REPORTS / "5_route_drc.rpt"))
    drc_log = route_log_count(_read(run / LOGS / "5_2_route.log"))
    if drc != drc_log:
        raise ReportError(f"the DRC report has {drc} markers and the router's log {drc_log}")
    electrical = electrical_counts(_read(run / REPORTS / "6_finish.rpt"))
    placement = max(report["placement"] for report in corners)

    setup_ps, setup_corner = worst(corners, "setup_ps")
    hold_ps, hold_corner = worst(corners, "hold_ps")
    values = {
        "setup_slack_ns": round(setup_ps / 1000, 4),
        "hold_slack_ns": round(hold_ps / 1000, 4),
    }
    for report in corners:
        values[f"setup_slack_{report['corner']}_ns"] = round(report["setup_ps"] / 1000, 4)
        values[f"hold_slack_{report['corner']}_ns"] = round(report["hold_ps"] / 1000, 4)
        values[f"setup_endpoints_{report['corner']}"] = report["setup_endpoints"]
        values[f"hold_endpoints_{report['corner']}"] = report["hold_endpoints"]
    values["routing_violations"] = drc
    values["placement_violations"] = placement
    values["slew_violations"] = electrical["slew"]
    values["capacitance_violations"] = electrical["capacitance"]
    values["fanout_violations"] = electrical["fanout"]
    values["electrical_violations"] = sum(electrical.values())
    values["violations"] = drc + placement + sum(electrical.values())
    typical = _read(run / "final" / f"{POWER_CORNER}.rpt")
    corner = _one(r"^corner: (\S+)\s*$", typical, "corner line")
    if corner != POWER_CORNER:
        raise ReportError(f"final/{POWER_CORNER}.rpt is the report of corner {corner}")
    power = workload_power(typical)
    workload = workload_summary(_read(run / WORKLOAD))
    values["power_mw"] = round(power["locked"][0] * 1000, 4)
    values["power_whole_run_mw"] = round(power["whole run"][0] * 1000, 4)
    values["power_annotated_pins"] = power["locked"][1]
    values["workload_locked_cycles"] = workload["locked_cycles"]
    values["workload_lock_cycles"] = workload["lock_cycles"]
    return values, setup_corner, hold_corner


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values, setup_corner, hold_corner = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"power_mw is the locked window's power at {POWER_CORNER} and power_whole_run_mw includes the "
          "acquisition, both from a zero-delay simulation of the routed netlist, so glitches are left out")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
