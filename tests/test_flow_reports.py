import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
import vcd_window  # noqa: E402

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

def section(name, report="typical.rpt"):
    return reports.activity_sections(text(report))[name]


def test_power_known_answer():
    assert reports.total_power_w(section("locked")) == pytest.approx(1.41e-3)
    assert reports.total_power_w(section("whole run")) == pytest.approx(1.21e-3)


def test_power_without_table_fails():
    cut = "\n".join(row for row in section("locked").splitlines() if not row.startswith("Group"))
    with pytest.raises(reports.ReportError):
        reports.total_power_w(cut)


@pytest.mark.parametrize("old, new", [
    ("1.41e-03 100.0%", "1.41e-03"),
    ("1.41e-03 100.0%", "1.4le-03 100.0%"),
    ("Total                  9.38e-04", "Total                  1.88e-03"),
])
def test_power_garbled_total_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.total_power_w(section("locked").replace(old, new))


# activity from the workload's VCD

def test_annotation_known_answer():
    assert reports.annotation(section("locked")) == 58931


def test_workload_power_known_answer():
    power = reports.workload_power(text("typical.rpt"))
    assert power["locked"] == (pytest.approx(1.41e-3), 58931)
    assert power["whole run"] == (pytest.approx(1.21e-3), 58931)


def test_workload_power_by_name_in_either_order():
    report = text("typical.rpt")
    head, rest = report.split("activity: locked\n")
    locked, whole = rest.split("activity: whole run\n")
    swapped = head + "activity: whole run\n" + whole + "activity: locked\n" + locked
    power = reports.workload_power(swapped)
    assert power["locked"][0] == pytest.approx(1.41e-3)
    assert power["whole run"][0] == pytest.approx(1.21e-3)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0\nUnannotated pins:\n", "unannotated     1\nUnannotated pins:\n _27317_/Y\n"),
    ("unannotated     0\nUnannotated pins:\n", "unannotated     0\nUnannotated pins:\n _27317_/Y\n"),
    ("unannotated     0\nUnannotated pins:\n", "unannotated     2\nUnannotated pins:\n"),
])
def test_unannotated_pin_fails(old, new):
    with pytest.raises(reports.ReportError, match="without activity"):
        reports.annotation(section("locked").replace(old, new, 1))
    head, whole = text("typical.rpt").split("activity: whole run\n")
    with pytest.raises(reports.ReportError, match="whole run"):
        reports.workload_power(head + "activity: whole run\n" + whole.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("vcd         58931\n", ""),
    ("vcd         58931\n", "vcd         0\n"),
    ("vcd         58931\n", "vcd         5893l\n"),
    ("unannotated     0\n", ""),
    ("Unannotated pins:\n", ""),
    ("vcd         58931\n", "vcd         58931\nsaif          12\n"),
])
def test_annotation_missing_or_garbled_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.annotation(section("locked").replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("activity: whole run\n", "activity: whole\n"),
    ("activity: whole run\n", "activity: locked\n"),
    ("activity: locked\n", ""),
    ("vcd         58931\n", "vcd         58930\n"),
])
def test_workload_power_missing_or_garbled_section_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.workload_power(text("typical.rpt").replace(old, new, 1))


def test_workload_power_without_activity_fails():
    with pytest.raises(reports.ReportError):
        reports.workload_power(text("slow.rpt"))


# the workload run's own account

def test_workload_summary_known_answer():
    summary = reports.workload_summary(text("workload.log"))
    assert summary["ratio"] == 8
    assert summary["band_entry_cycle"] == 1163
    assert summary["lock_cycle"] == 1258
    assert summary["lock_cycles"] == 95
    assert summary["locked_cycles"] == 2000
    assert summary["window_start_ps"] == 2523002
    assert summary["window_end_ps"] == 6523002
    assert summary["locked_error_ps"] == pytest.approx(3.8)
    assert summary["run_cycles"] == 3259


@pytest.mark.parametrize("line", ["workload end", "workload lock cycle:", "workload locked window",
                                  "workload largest locked error", "workload run"])
def test_workload_summary_missing_line_fails(line):
    cut = "\n".join(row for row in text("workload.log").splitlines() if not row.startswith(line))
    with pytest.raises(reports.ReportError):
        reports.workload_summary(cut)


@pytest.mark.parametrize("old, new", [
    # a window short of 2,000 cycles, however consistent
    ("2000 cycles from 2523002 ps", "1999 cycles from 2525002 ps"),
    # a span that does not hold its cycles
    ("from 2523002 ps", "from 2521002 ps"),
    # a window that stops before the run
    ("workload run: 3259 cycles, 6523002 ps", "workload run: 3260 cycles, 6525002 ps"),
    ("largest locked error: 3.8 ps", "largest locked error: 31.5 ps"),
    ("largest locked error: 3.8 ps", "largest locked error: 3,8 ps"),
    ("workload lock cycle: 1258", "workload lock cycle: 1258.5"),
    ("2000 cycles from", "2000 cycles starting"),
])
def test_workload_summary_garbled_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.workload_summary(text("workload.log").replace(old, new))


# the locked window of the VCD

VCD = """$timescale 1ps $end
 $scope module TOP $end
  $var wire 1 ! a $end
  $var wire 4 " v [3:0] $end
 $upscope $end
$enddefinitions $end
#0
0!
b0000 "
#10
1!
b0101 "
#20
0!
#30
b1111 "
1!
"""


def window(text, start_ps):
    return "".join(vcd_window.window(text.splitlines(keepends=True), start_ps))


def test_window_known_answer():
    cut = window(VCD, 15)
    header, body = cut.split("$enddefinitions $end\n")
    assert header + "$enddefinitions $end\n" == VCD.split("#0")[0]
    assert body.split() == ["#15", "1!", "b0101", '"', "#20", "0!", "#30", "b1111", '"', "1!"]


def test_window_takes_changes_at_its_start():
    assert window(VCD, 10).split("$enddefinitions $end\n")[1].split()[:4] == ["#10", "1!", "b0101", '"']


def test_window_converts_picoseconds_to_the_timescale():
    femto = VCD.replace("1ps", "1fs").replace("#10\n", "#10000\n").replace("#20\n", "#20000\n") \
               .replace("#30\n", "#30000\n")
    assert window(femto, 15).split("$enddefinitions $end\n")[1].split()[0] == "#15000"


@pytest.mark.parametrize("old, new", [
    ("$timescale 1ps $end\n", ""),
    ("$enddefinitions $end\n", ""),
    ("#20\n", "#5\n"),
    ("#20\n", "#2O\n"),
    ("0!\n", "$comment\n", ),
    ("0!\n", "0#\n", ),
    ('b0101 "\n', "b0101 #\n", ),
    ("b1111 \"\n1!\n", "b1111\n"),
    ('  $var wire 1 ! a $end\n  $var wire 4 " v [3:0] $end\n', ""),
])
def test_window_garbled_vcd_fails(old, new):
    with pytest.raises(reports.ReportError):
        window(VCD.replace(old, new, 1), 15)


def test_window_with_a_variable_unset_at_its_start_fails():
    with pytest.raises(reports.ReportError):
        window(VCD.replace('b0000 "\n', "").replace('b0101 "\n', ""), 15)


def test_window_after_the_end_fails():
    with pytest.raises(reports.ReportError):
        window(VCD, 40)


def test_window_off_the_time_grid_fails():
    with pytest.raises(reports.ReportError):
        window(VCD.replace("1ps", "10ps"), 15)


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
                         (reports.REPORTS, "6_finish.rpt"), ("workload", "workload.log")):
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
    assert values["power_mw"] == pytest.approx(1.41)
    assert values["power_whole_run_mw"] == pytest.approx(1.21)
    assert values["power_annotated_pins"] == 58931
    assert values["workload_locked_cycles"] == 2000
    assert values["workload_lock_cycles"] == 95


def test_run_with_disagreeing_drc_counts_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / reports.LOGS / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 5.\n")
    with pytest.raises(reports.ReportError):
        reports.figures(run)


def test_run_with_a_timing_report_for_power_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.copy(CASES / "slow.rpt", run / "final" / "typical.rpt")
    with pytest.raises(reports.ReportError):
        reports.figures(run)


def test_run_with_swapped_corner_files_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.copy(CASES / "fast.rpt", run / "final" / "slow.rpt")
    with pytest.raises(reports.ReportError):
        reports.figures(run)


@pytest.mark.parametrize("missing", ["final/fast.rpt", "final/typical.rpt", reports.WORKLOAD,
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
def test_window_command_writes_the_locked_vcd(tmp_path):
    shutil.copy(CASES / "workload.log", tmp_path / "workload.log")
    whole = VCD.replace("#10\n", "#1000000\n").replace("#20\n", "#2523002\n").replace("#30\n", "#6523002\n")
    (tmp_path / "whole.vcd").write_text(whole)
    assert vcd_window.main(["vcd_window.py", str(tmp_path)]) == 0
    body = (tmp_path / "locked.vcd").read_text().split("$enddefinitions $end\n")[1]
    assert body.split()[:4] == ["#2523002", "0!", "b0101", '"']


def test_window_command_without_the_vcd_fails(tmp_path):
    shutil.copy(CASES / "workload.log", tmp_path / "workload.log")
    assert vcd_window.main(["vcd_window.py", str(tmp_path)]) == 1
    assert not (tmp_path / "locked.vcd").exists()


# the gate-level stand-in

def test_stand_in_holds_the_rtl_default_presets():
    rtl = (ROOT / "rtl" / "sadring_logic.sv").read_text()
    defaults = dict(re.findall(r"parameter int (PRESET_\w+)\s*=\s*(-?\d+)", rtl))
    stand_in = (ROOT / "flow" / "sadring_logic_gates.sv").read_text()
    checked = dict(re.findall(r"(PRESET_\w+) != (-?\d+)", stand_in))
    declared = re.findall(r"parameter int (PRESET_\w+),?\n", stand_in)
    assert len(defaults) == 16
    assert checked == defaults
    assert sorted(declared) == sorted(defaults)


FLOP_BENCH = """
`timescale 1ps / 1ps
module flop_bench;
    reg d = 0, clk = 0, resetn = 1, setn = 1;
    wire qn;
    integer step, choice, seed = 7;
    DFFASRHQNx1_ASAP7_75t_R flop (.QN(qn), .D(d), .RESETN(resetn), .SETN(setn), .CLK(clk));
    initial begin
        #1 resetn = 0;
        #1 resetn = 1;
        for (step = 0; step < 400; step = step + 1) begin
            choice = $unsigned($random(seed)) % 5;
            case (choice)
                0, 1: d = !d;
                2: clk = !clk;
                3: resetn = !resetn;
                default: setn = !setn;
            endcase
            if (!resetn && !setn) begin
                if (choice == 3) resetn = 1; else setn = 1;
            end
            #1 $display("%0d %b %b %b %b %b", step, d, clk, resetn, setn, qn);
        end
        $finish;
    end
endmodule
"""


def simulate_flop(tmp_path, model, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    bench = tmp_path / "flop_bench.v"
    bench.write_text(FLOP_BENCH)
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-o", str(binary), "-s", "flop_bench", str(model), str(bench)],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return [line for line in result.stdout.splitlines() if line[:1].isdigit()]


def test_stand_in_flop_follows_the_kit_model(tmp_path):
    kit = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/verilog/stdcell"
    kit_model = kit / "asap7sc7p5t_SEQ_RVT_TT_220101.v"
    if not kit_model.is_file():
        pytest.fail(f"missing {kit_model}")
    ours = simulate_flop(tmp_path, ROOT / "flow" / "sadring_dff.v", "ours")
    theirs = simulate_flop(tmp_path, kit_model, "kit")
    assert len(ours) == 400
    assert ours == theirs
    assert len({line.split()[-1] for line in ours}) == 2
