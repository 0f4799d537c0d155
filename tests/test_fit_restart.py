import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fit_waves import NS, PS, clock  # noqa: E402
from model.fit import FitError, restart  # noqa: E402
from measure import MeasureError  # noqa: E402

STOP = 5 * NS
CK_PERIOD = 240 * PS
CK_RISES = 100 * PS + CK_PERIOD * np.arange(21)
SYNC_RISES = [1.0 * NS, 3.0 * NS]


def divider_waves(fb_rises):
    # REF rises every ns from 0.5 ns, SYNC is high across the REF rises at 1.5 and 3.5 ns, and
    # the first CK edges after them lead by 40 and 200 ps
    t, ck = clock(CK_RISES, CK_PERIOD / 2, STOP)
    _, ref = clock(0.5 * NS + 1 * NS * np.arange(5), 0.5 * NS, STOP)
    _, sync = clock(np.array(SYNC_RISES), 1 * NS, STOP)
    _, fb = clock(np.array(fb_rises), 2 * CK_PERIOD, STOP)
    return {"ck": (t, ck), "ref": (t, ref), "sync": (t, sync), "fb": (t, fb)}


# a release of 120 ps: the second edge at 1780 ps for the 40 ps lead, the first at 3700 ps for 200 ps
GOOD_FB = [1818 * PS, 2778 * PS, 3738 * PS, 4698 * PS]


def test_release_is_the_midpoint_between_the_classes():
    assert restart.release([20 * PS, 40 * PS, 60 * PS, 80 * PS], [2, 2, 1, 1]) == pytest.approx(50 * PS)
    assert restart.release([80 * PS, 20 * PS, 60 * PS, 40 * PS], [1, 2, 1, 2]) == pytest.approx(50 * PS)
    assert restart.release([20 * PS, 30 * PS, 90 * PS], [2, 1, 1]) == pytest.approx(25 * PS)


@pytest.mark.parametrize("edges", [[1, 1, 2, 2], [2, 1, 2, 1], [1, 1, 1, 1], [2, 2, 2, 2], [2, 2, 3, 1]])
def test_release_refuses_swapped_overlapping_or_one_sided_classes(edges):
    with pytest.raises(MeasureError):
        restart.release([20 * PS, 40 * PS, 60 * PS, 80 * PS], edges)


def test_read_restarts_gives_each_lead_and_edge():
    observed = restart.read_restarts(divider_waves(GOOD_FB), 0.7, STOP)
    assert observed["ck_period"] == pytest.approx(CK_PERIOD, abs=0.01 * PS)
    assert observed["ref_period"] == pytest.approx(1 * NS, abs=0.01 * PS)
    rows = observed["restarts"]
    assert [row["ref"] for row in rows] == pytest.approx([1.5 * NS, 3.5 * NS], abs=0.01 * PS)
    assert [row["lead"] for row in rows] == pytest.approx([40 * PS, 200 * PS], abs=0.01 * PS)
    assert rows[0]["fb"] == pytest.approx(GOOD_FB[:2], abs=0.01 * PS)
    assert restart.first_edges(observed) == [2, 1]


def test_first_edges_refuse_fb_not_held_or_late():
    # an FB rise while parked, before the restart edge of REF
    observed = restart.read_restarts(divider_waves([1400 * PS] + GOOD_FB[1:]), 0.7, STOP)
    with pytest.raises(MeasureError):
        restart.first_edges(observed)
    # FB high across the restart edge of REF, risen before the window
    waves = divider_waves(GOOD_FB[1:])
    t = waves["fb"][0]
    _, early = clock(np.array([1250 * PS]), 400 * PS, STOP)
    waves["fb"] = (t, np.maximum(waves["fb"][1], early))
    observed = restart.read_restarts(waves, 0.7, STOP)
    assert observed["restarts"][0]["fb"] == pytest.approx([GOOD_FB[1]], abs=0.01 * PS)
    with pytest.raises(MeasureError):
        restart.first_edges(observed)
    # the third CK edge after REF
    observed = restart.read_restarts(divider_waves([2058 * PS] + GOOD_FB[2:]), 0.7, STOP)
    with pytest.raises(MeasureError):
        restart.first_edges(observed)


def test_read_restarts_refuses_a_short_run_or_a_stray_clock():
    with pytest.raises(MeasureError):
        restart.read_restarts(divider_waves(GOOD_FB), 0.7, STOP + 1 * NS)
    waves = divider_waves(GOOD_FB)
    t = waves["ck"][0]
    _, stray = clock(np.where(np.arange(21) == 9, CK_RISES + 5 * PS, CK_RISES), CK_PERIOD / 2, STOP)
    waves["ck"] = (t, stray)
    with pytest.raises(MeasureError):
        restart.read_restarts(waves, 0.7, STOP)


def write_waves(path, waves):
    t = waves["ck"][0]
    columns = []
    for name in ("ck", "ref", "sync", "fb"):
        columns += [t, waves[name][1]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


@pytest.fixture
def deck(tmp_path, monkeypatch):
    env = {"dir": tmp_path, "corner": "tt", "vdd": 0.7, "temp": 25.0}
    (tmp_path / "fit").mkdir()
    monkeypatch.setattr(restart, "STOP", STOP)
    monkeypatch.setattr(restart, "restart_deck", lambda env: "* restart deck\n")
    logs = {"text": f"restart_stop = {STOP:.5e}\n"}

    def run_deck(env, cpu, part, name, text):
        cpu[part] = cpu.get(part, 0.0) + 2.0
        return logs["text"]

    monkeypatch.setattr(restart, "run_deck", run_deck)
    return env, logs


def test_fit_restart_of_a_known_divider(deck):
    env, _ = deck
    write_waves(env["dir"] / "fit" / "restart.txt", divider_waves(GOOD_FB))
    cpu = {}
    found = restart.fit_restart(env, cpu)
    assert found["div_release_ps"] == pytest.approx(120.0, abs=0.05)
    record = found["div_restarts"]
    assert record["edge"] == [2, 1] and record["ratio"] == restart.RATIO
    assert record["lead_ps"] == pytest.approx([40.0, 200.0], abs=0.05)
    assert cpu["restart"] == 2.0


def test_fit_restart_refuses_missing_or_garbled_waves(deck):
    env, logs = deck
    path = env["dir"] / "fit" / "restart.txt"
    with pytest.raises(FitError):
        restart.fit_restart(env, {})
    write_waves(path, divider_waves(GOOD_FB))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:100] + ["1.0e-10 0.7 garbled"] + text[101:]) + "\n")
    with pytest.raises(FitError):
        restart.fit_restart(env, {})
    path.write_text("\n".join(text[:2000]))
    with pytest.raises(FitError):
        restart.fit_restart(env, {})
    write_waves(path, divider_waves(GOOD_FB))
    logs["text"] = "restart_stop = 2.50000e-09\n"
    with pytest.raises(FitError):
        restart.fit_restart(env, {})
    logs["text"] = "no figures\n"
    with pytest.raises(FitError):
        restart.fit_restart(env, {})
