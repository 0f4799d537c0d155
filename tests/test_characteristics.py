import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402
from characteristics import BEGIN, END, NOT_RUN, CharacteristicsError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "characteristics"
ROWS = ["lock_all_corners", "static_phase_error", "supply_jitter", "bandwidth", "tdc_step", "flow_setup"]
ENTRIES = [entry for entry in characteristics.ENTRIES if entry[0] in ROWS]


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def lines_by_row(run):
    text = characteristics.table(run, CASE / "limits.toml", "test run at abc1234", ENTRIES)
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Parameter")]
    assert len(rows) == len(ENTRIES)
    return text, {entry[0]: [cell.strip() for cell in line.strip("|").split("|")]
                  for entry, line in zip(ENTRIES, rows)}


# Known answers

def test_min_typical_max():
    text, rows = lines_by_row(CASE)
    assert "from the test run at abc1234." in " ".join(text.split())
    assert rows["tdc_step"][2:8] == ["4.50", "9.00 to 10.00", "12.50", "ps", "≤ 12", "not met"]
    assert rows["bandwidth"][2:8] == ["16.00", "18.00 to 20.00", "24.00", "MHz", "15 to 25", "met"]
    assert rows["supply_jitter"][2:7] == ["5.50", "6.00", "7.25", "ps", "≤ 10 (stretch ≤ 5)"]


def test_signed_value_at_one_corner():
    _, rows = lines_by_row(CASE)
    assert rows["static_phase_error"][2:5] == ["−3.25", "ss only", "−3.25"]


def test_lock_flag():
    _, rows = lines_by_row(CASE)
    assert rows["lock_all_corners"][2:8] == ["locked", "locked", "locked", "", "locked", "met"]


def test_order_of_values_does_not_matter(tmp_path):
    run = copy_case(tmp_path)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert lines_by_row(run)[1] == lines_by_row(CASE)[1]


# Missing and garbled inputs

def test_missing_figure_is_not_run():
    _, rows = lines_by_row(CASE)
    assert rows["flow_setup"][2:5] == [NOT_RUN] * 3
    assert rows["flow_setup"][7] == NOT_RUN


def test_garbled_value_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("bandwidth,ss,16.0", "bandwidth,ss,16.0x"))
    with pytest.raises(CharacteristicsError, match="not a number"):
        lines_by_row(run)


def test_report_without_values_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("bandwidth")) + "\n")
    with pytest.raises(CharacteristicsError, match="disagree"):
        lines_by_row(run)


def test_missing_report_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(CharacteristicsError):
        lines_by_row(run)


def test_truncated_report_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(CharacteristicsError):
        lines_by_row(run)


# Writing into the datasheet

def test_written_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{BEGIN}\nold table\n{END}\n\nAfter.\n")
    characteristics.write_between_markers(document, "new table")
    assert document.read_text() == f"# Title\n\n{BEGIN}\nnew table\n{END}\n\nAfter.\n"


def test_missing_marker_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{BEGIN}\nold table\n")
    with pytest.raises(CharacteristicsError):
        characteristics.write_between_markers(document, "new table")
    assert document.read_text() == f"# Title\n\n{BEGIN}\nold table\n"


def test_main_exits_non_zero_on_a_bad_run(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"{BEGIN}\n{END}\n")
    code = characteristics.main([str(tmp_path / "nothing"), "--run-label", "x", "--limits",
                                 str(CASE / "limits.toml"), "--datasheet", str(document)])
    assert code == 1
    assert document.read_text() == f"{BEGIN}\n{END}\n"


# Rows from runs outside CI

OUTSIDE = ROOT / "tests" / "cases" / "characteristics_outside"


def test_outside_run_fills_a_row_not_run():
    text = characteristics.table(CASE, CASE / "limits.toml", "test run at abc1234", ENTRIES,
                                 outside_runs=[OUTSIDE], outside_label="make flow at def5678")
    line = next(line for line in text.splitlines() if line.startswith("| Logic setup"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["−0.500", "−0.500 to 0.250", "0.250"]
    assert cells[7] == characteristics.OUTSIDE
    assert cells[8].endswith("(make flow at def5678)")
    assert "taken from the make flow at def5678" in " ".join(text.split())


def test_outside_run_never_replaces_a_row_that_ran():
    _, rows = lines_by_row(CASE)
    text = characteristics.table(CASE, CASE / "limits.toml", "test run at abc1234", ENTRIES,
                                 outside_runs=[OUTSIDE], outside_label="make flow at def5678")
    line = next(line for line in text.splitlines() if line.startswith("| Largest TDC step"))
    assert [cell.strip() for cell in line.strip("|").split("|")][2:8] == rows["tdc_step"][2:8]


def test_outside_run_without_label_or_values_fails(tmp_path):
    with pytest.raises(CharacteristicsError, match="label"):
        characteristics.table(CASE, CASE / "limits.toml", "x", ENTRIES, outside_runs=[OUTSIDE])
    with pytest.raises(CharacteristicsError):
        characteristics.table(CASE, CASE / "limits.toml", "x", ENTRIES, outside_runs=[tmp_path],
                              outside_label="y")


def test_limits_from_two_files(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "lock_time_phases"\nfigure = "model.lock_cycles_phases"\nmax = 150\n')
    rows = characteristics.read_limits([CASE / "limits.toml", own])
    assert rows["lock_time_phases"]["max"] == 150
    assert "bandwidth" in rows
    with pytest.raises(CharacteristicsError):
        characteristics.read_limits([CASE / "limits.toml", CASE / "limits.toml"])
