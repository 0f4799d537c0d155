import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# corner reports

def test_corner_report_known_answer():
    slow = reports.corner_report(text("slow.rpt"))
    assert slow["corner"] == "slow"
    assert slow["setup_ps"] == pytest.approx(-4210.512)
    assert slow["hold_ps"] == pytest.approx(12.3)
    assert slow["setup_endpoints"] == 352
    assert slow["placement"] == 0


def test_corner_report_counts_placement_markers():
    failed = reports.corner_report(text("placement_failed.rpt"), CASES)
    assert failed["placement"] == 3


def test_placement_markers_without_folder_fail():
    with pytest.raises(reports.ReportError):
        reports.corner_report(text("placement_failed.rpt"))


@pytest.mark.parametrize("line", ["worst setup slack", "worst hold slack", "time unit",
                                  "placement check", "hold violating endpoints"])
def test_corner_report_missing_line_fails(line):
    cut = "\n".join(row for row in text("slow.rpt").splitlines() if not row.startswith(line))
    with pytest.raises(reports.ReportError):
        reports.corner_report(cut)


@pytest.mark.parametrize("old, new", [
    ("worst setup slack: -4210.512", "worst setup slack: -42l0.512"),
    ("worst hold slack: 12.300", "worst hold slack: 1e+30"),
    ("time unit: ps", "time unit: ns"),
    ("placement check: clean", "placement check: cleaned up"),
    ("setup violating endpoints: 352", "setup violating endpoints: many"),
])
def test_corner_report_garbled_line_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.corner_report(text("slow.rpt").replace(old, new))


def test_corner_report_repeated_line_fails():
    doubled = text("slow.rpt") + "worst hold slack: 50.000\n"
    with pytest.raises(reports.ReportError):
        reports.corner_report(doubled)


# worst of the corners

def test_worst_picks_smallest_in_both_orders():
    slow = reports.corner_report(text("slow.rpt"))
    fast = reports.corner_report(text("fast.rpt"))
    for order in ([slow, fast], [fast, slow]):
        assert reports.worst(order, "setup_ps") == (pytest.approx(-4210.512), "slow")
        assert reports.worst(order, "hold_ps") == (pytest.approx(4.125), "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(reports.ReportError):
        reports.worst([], "setup_ps")


# power

def test_power_known_answer():
    assert reports.total_power_w(text("typical.rpt")) == pytest.approx(1.90e-3)


def test_power_without_table_fails():
    cut = "\n".join(row for row in text("typical.rpt").splitlines() if not row.startswith("Group"))
    with pytest.raises(reports.ReportError):
        reports.total_power_w(cut)


@pytest.mark.parametrize("old, new", [
    ("1.90e-03 100.0%", "1.90e-03"),
    ("1.90e-03 100.0%", "1.9Oe-03 100.0%"),
    ("Total                  1.20e-03", "Total                  9.20e-03"),
])
def test_power_garbled_total_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.total_power_w(text("typical.rpt").replace(old, new))


# routing

def test_drc_count_known_answer():
    assert reports.route_drc_count(text("5_route_drc.rpt")) == 2
    assert reports.route_drc_count("") == 0


def test_drc_garbled_line_fails():
    garbled = text("5_route_drc.rpt").replace("violation type:", "violation typ:", 1)
    with pytest.raises(reports.ReportError):
        reports.route_drc_count(garbled)


def test_route_log_takes_last_count():
    assert reports.route_log_count(text("5_2_route.log")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(reports.ReportError):
        reports.route_log_count("[INFO DRT-0194] Start detail routing.\n")


# electrical

def test_electrical_known_answer():
    assert reports.electrical_counts(text("6_finish.rpt")) == {"slew": 3, "capacitance": 1, "fanout": 0}


@pytest.mark.parametrize("label", ["max slew", "max cap", "max fanout"])
def test_electrical_missing_count_fails(label):
    cut = "\n".join(row for row in text("6_finish.rpt").splitlines() if not row.startswith(label))
    with pytest.raises(reports.ReportError):
        reports.electrical_counts(cut)


def test_electrical_garbled_count_fails():
    with pytest.raises(reports.ReportError):
        reports.electrical_counts(text("6_finish.rpt").replace("max cap violation count 1", "max cap violation count -1"))


# a whole run folder

def run_folder(tmp_path):
    final = tmp_path / "final"
    final.mkdir()
    for name in ("slow.rpt", "fast.rpt", "typical.rpt"):
        shutil.copy(CASES / name, final / name)
    for folder, name in ((reports.REPORTS, "5_route_drc.rpt"), (reports.LOGS, "5_2_route.log"),
                         (reports.REPORTS, "6_finish.rpt")):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / folder / name)
    return tmp_path


def test_figures_of_a_run(tmp_path):
    values, setup_corner, hold_corner = reports.figures(run_folder(tmp_path))
    assert (setup_corner, hold_corner) == ("slow", "fast")
    assert values["setup_slack_ns"] == pytest.approx(-4.2105, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.0041, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.3103, abs=1e-4)
    assert values["routing_violations"] == 2
    assert values["placement_violations"] == 0
    assert values["electrical_violations"] == 4
    assert values["violations"] == 6
    assert values["power_mw"] == pytest.approx(1.9)


def test_run_with_disagreeing_drc_counts_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / reports.LOGS / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 5.\n")
    with pytest.raises(reports.ReportError):
        reports.figures(run)


def test_run_with_swapped_corner_files_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.copy(CASES / "fast.rpt", run / "final" / "slow.rpt")
    with pytest.raises(reports.ReportError):
        reports.figures(run)


@pytest.mark.parametrize("missing", ["final/fast.rpt", "final/typical.rpt",
                                     f"{reports.REPORTS}/6_finish.rpt", f"{reports.LOGS}/5_2_route.log"])
def test_run_with_missing_report_fails(tmp_path, missing):
    run = run_folder(tmp_path)
    (run / missing).unlink()
    with pytest.raises(reports.ReportError):
        reports.figures(run)


def test_main_exits_non_zero_on_a_broken_run(tmp_path, capsys):
    run = run_folder(tmp_path)
    (run / "final" / "slow.rpt").write_text("corner: slow\n")
    assert reports.main(["reports.py", str(run)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
