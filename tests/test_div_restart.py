import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import div_restart  # noqa: E402
from model.run import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def record():
    # CK every 240 ps from 100 ps, restarts at the REF rises of 1500 and 3500 ps with leads of
    # 40 and 200 ps; a release of 50 ps and a CK-to-FB delay of 60 ps put FB on CK edges 2 and 1
    return {"ratio": 4, "ck_first_ps": 100.0, "ck_period_ps": 240.0, "ref_first_ps": 500.0, "ref_period_ps": 1000.0,
            "sync_ps": [[1000.0, 2000.0], [3000.0, 4000.0]], "window_ps": [[1300.0, 3000.0], [3420.0, 5000.0]],
            "ref_ps": [1500.0, 3500.0], "lead_ps": [40.0, 200.0], "edge": [2, 1],
            "fb_ps": [[1840.0, 2800.0], [3760.0, 4720.0]]}


def test_same_edges_and_times_pass():
    rows = div_restart.compare(record(), [1100.0, 1841.5, 2800.5, 3760.0, 4722.0])
    assert [row["mismatch"] for row in rows] == [False, False]
    assert [edge for edge, _ in rows[0]["model"]] == [2, 6]
    assert [edge for edge, _ in rows[1]["transistor"]] == [1, 5]
    assert rows[0]["worst_ps"] == pytest.approx(1.5) and rows[1]["worst_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("shift", [240.0, -240.0])
def test_another_ck_edge_is_a_mismatch(shift):
    rises = [1840.0 + shift, 2800.0 + shift, 3760.0, 4720.0]
    rows = div_restart.compare(record(), rises)
    assert [row["mismatch"] for row in rows] == [True, False]
    rows = div_restart.compare(record(), [1840.0, 2800.0, 3760.0 + shift, 4720.0 + shift])
    assert [row["mismatch"] for row in rows] == [False, True]


@pytest.mark.parametrize("model", [[1840.0 + 4.5, 2800.0 + 1.0], [1840.0 + 1.0, 2800.0 + 4.5],
                                   [1840.0 - 4.5, 2800.0], [1840.0, 2800.0 - 4.5]])
def test_the_worst_time_of_a_restart_is_judged(model):
    rows = div_restart.compare(record(), model + [3760.0, 4720.0])
    assert rows[0]["worst_ps"] == pytest.approx(4.5)
    assert rows[0]["mismatch"] == (4.5 > div_restart.TOLERANCE_PS)
    rows = div_restart.compare(record(), model + [3760.0, 4720.0], tolerance_ps=5.0)
    assert not rows[0]["mismatch"]


def test_a_missing_or_extra_fb_rise_is_a_mismatch():
    assert div_restart.compare(record(), [1840.0, 3760.0, 4720.0])[0]["mismatch"]
    assert div_restart.compare(record(), [1840.0, 2560.0, 2800.0, 3760.0, 4720.0])[0]["mismatch"]


def test_compare_refuses_a_broken_record():
    broken = dict(record(), fb_ps=[[1840.0, 2800.0]])
    with pytest.raises(ModelError):
        div_restart.compare(broken, [1840.0, 2800.0])
    empty = dict(record(), window_ps=[], ref_ps=[], lead_ps=[], fb_ps=[])
    with pytest.raises(ModelError):
        div_restart.compare(empty, [1840.0, 2800.0])


def test_stimulus_is_in_time_order_and_ends_with_its_final_line():
    edges = div_restart.stimulus(record())
    times = [at for at, _, _ in edges]
    assert times == sorted(times)
    assert edges[-1] == (5000.0, div_restart.FINAL, 0)
    assert (1540.0, div_restart.CK, 1) in edges and (1500.0, div_restart.REF, 1) in edges
    assert (3000.0, div_restart.SYNC, 1) in edges and (4000.0, div_restart.SYNC, 0) in edges
    assert sum(1 for _, signal, level in edges if signal == div_restart.CK and level == 1) == 21


def test_parse_rises_needs_the_end_and_clean_lines():
    assert div_restart.parse_rises("fb 1840.0000\nfb 2800.0000\nend 5000.0000\n- Verilator: $finish\n") == \
        [1840.0, 2800.0]
    with pytest.raises(ModelError):
        div_restart.parse_rises("fb 1840.0000\n")
    with pytest.raises(ModelError):
        div_restart.parse_rises("fb 1840.0000\n%Fatal: the stimulus ends\nend 5000.0000\n")
    with pytest.raises(ModelError):
        div_restart.parse_rises("fb 18x0\nend 5000.0000\n")


def test_the_model_divider_restarts_at_its_release(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    params = json.loads((CASES / "model_params_typical.json").read_text())
    params["div_release_ps"] = 50.0
    binary, _ = div_restart.build(params, tmp_path / "release_50")
    rises, _ = div_restart.run(binary, record(), tmp_path / "release_50")
    rows = div_restart.compare(record(), rises)
    assert [row["mismatch"] for row in rows] == [False, False]
    assert max(row["worst_ps"] for row in rows) < 0.01

    # a release under the 40 ps lead moves the first restart to the first CK edge
    params["div_release_ps"] = 30.0
    binary, _ = div_restart.build(params, tmp_path / "release_30")
    rises, _ = div_restart.run(binary, record(), tmp_path / "release_30")
    rows = div_restart.compare(record(), rises)
    assert [row["mismatch"] for row in rows] == [True, False]
    assert [edge for edge, _ in rows[0]["model"]] == [1, 5]
