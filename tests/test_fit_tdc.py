import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fit_waves import clock  # noqa: E402
from model.fit import tdc  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def test_thermometer_code():
    assert tdc.thermometer_code([1, 1, 1, 0, 0, 0]) == 3
    assert tdc.thermometer_code([0] * 56) == 0
    with pytest.raises(MeasureError):
        tdc.thermometer_code([1, 1, 0, 1, 0])


def test_zero_edge_brackets():
    step = 9 * PS
    assert tdc.zero_edge(step, (100 * PS, 10), [(2.75 * PS, 0), (5.75 * PS, 0)]) == pytest.approx(14.5 * PS)
    assert tdc.zero_edge(step, (100 * PS, 10), [(5.75 * PS, 0), (12 * PS, 1)]) == pytest.approx(11 * PS)
    with pytest.raises(MeasureError):
        tdc.zero_edge(step, (100 * PS, 10), [(25 * PS, 0)])
    with pytest.raises(MeasureError):
        tdc.zero_edge(step, (100 * PS, 0), [])


def ideal_rows(step, zero_pos, zero_neg, offset, ref_first_level):
    rows = []
    for lead, supply in [(400, 0), (100, 0), (-100, 0), (0, 0), (3, 0), (-3, 0), (6, 0), (-6, 0),
                         (100, -20), (100, 20)]:
        e = lead * PS
        if zero_neg < e < zero_pos:
            code = 0
        else:
            edge = zero_pos if e > 0 else -zero_neg
            code = math.floor((abs(e) - edge) / step) + 1
        delay = (68 + 0.075 * (-supply)) * PS
        rows.append({"e": e, "code": code, "offset": supply, "sgn": (e > offset) == ref_first_level,
                     "start": delay - 1 * PS, "stop": delay + 1 * PS})
    return rows


@pytest.mark.parametrize("level", [True, False])
def test_tdc_figures_of_an_ideal_converter(level):
    found = tdc.tdc_figures(ideal_rows(9 * PS, 13 * PS, -15 * PS, -4.5 * PS, level))
    # codes 44 and 10 at 400 and 100 ps
    assert found["tdc_step_ps"] == pytest.approx(300 / 34, abs=0.01)
    assert 9.0 < found["tdc_zero_pos_ps"] < 18.2
    assert -19.2 < found["tdc_zero_neg_ps"] < -10.0
    assert found["tdc_sign_offset_ps"] == pytest.approx(-4.5)
    assert found["pfd_delay_ps"] == pytest.approx(68)
    assert found["pfd_kvdd_ps_per_mv"] == pytest.approx(-0.075)


def test_tdc_figures_refuse_inconsistent_codes():
    rows = ideal_rows(9 * PS, 13 * PS, -15 * PS, -4.5 * PS, True)
    rows[0]["code"] = rows[1]["code"]                   # +400 reads like +100
    with pytest.raises(MeasureError):
        tdc.tdc_figures(rows)
    rows = ideal_rows(9 * PS, 13 * PS, -15 * PS, -4.5 * PS, True)
    rows[2]["sgn"] = rows[1]["sgn"]                     # -100 reads REF first
    with pytest.raises(MeasureError):
        tdc.tdc_figures(rows)
    rows = ideal_rows(9 * PS, 13 * PS, -15 * PS, -40 * PS, True)   # sign change beyond the small leads
    with pytest.raises(MeasureError):
        tdc.tdc_figures(rows)


# a TDC's waves, cycle by cycle: codes settle 60 ps after STOP and hold until the next STOP

def tdc_waves(cycles, codes, vdd=0.7, delay=37 * PS, drop=None):
    refs = [tdc.TDC_FIRST + k * tdc.TDC_PERIOD for k in range(len(cycles))]
    fbs = [r + lead * PS for r, (lead, _) in zip(refs, cycles)]
    stop_time = refs[-1] + tdc.TDC_READ + 0.1e-9
    t, ref = clock(refs, 0.5 * tdc.TDC_PERIOD, stop_time, vdd)
    _, fb = clock([f for k, f in enumerate(fbs) if k != drop], 450 * PS, stop_time, vdd)
    _, start = clock([min(r, f) + delay for r, f in zip(refs, fbs)], 60 * PS, stop_time, vdd)
    stops = [max(r, f) + delay for r, f in zip(refs, fbs)]
    _, stop = clock(stops, 60 * PS, stop_time, vdd)
    data = {"ref": (t, ref), "fb": (t, fb), "start": (t, start), "stop": (t, stop)}
    sgn = np.zeros_like(t)
    taps = np.zeros((tdc.TAPS, t.size))
    for k, (edge, code) in enumerate(zip(stops, codes)):
        held = t >= edge + 60 * PS
        sgn[held] = vdd if fbs[k] > refs[k] else 0.0
        taps[:, held] = 0.0
        taps[:code, held] = vdd
    data["sgn"] = (t, sgn)
    data.update({f"q{k}": (t, taps[k]) for k in range(tdc.TAPS)})
    return data, refs


def test_read_cycles_at_the_deck_timing():
    cycles = [(400, 0), (-100, 0), (3, 0), (100, 20)]
    data, refs = tdc_waves(cycles, [44, 10, 0, 11])
    rows = tdc.read_cycles(data, refs, 0.7, cycles)
    assert [row["code"] for row in rows] == [44, 10, 0, 11]
    assert [row["sgn"] for row in rows] == [True, False, True, True]
    assert [row["e"] / PS for row in rows] == pytest.approx([400, -100, 3, 100], abs=0.1)
    assert [row["offset"] for row in rows] == [0, 0, 0, 20]
    for row in rows:
        assert row["start"] == pytest.approx(37 * PS, abs=0.1 * PS)
        assert row["stop"] == pytest.approx(37 * PS, abs=0.1 * PS)


def test_read_cycles_refuses_a_missing_feedback_edge():
    cycles = [(400, 0), (-100, 0), (3, 0)]
    data, refs = tdc_waves(cycles, [44, 10, 0], drop=1)
    with pytest.raises(MeasureError):
        tdc.read_cycles(data, refs, 0.7, cycles)


def test_supply_moves_between_the_read_and_the_next_cycle():
    vdd = 0.7
    points = [float(word) for word in tdc.supply_steps(vdd, tdc.TDC_CYCLES).split()]
    times, levels = points[0::2], points[1::2]
    changes = [k for k in range(len(tdc.TDC_CYCLES)) if k and tdc.TDC_CYCLES[k][1] != tdc.TDC_CYCLES[k - 1][1]]
    assert len(times) == 1 + 2 * len(changes)
    for index, k in enumerate(changes):
        ref = tdc.TDC_FIRST + k * tdc.TDC_PERIOD
        first_edge = ref + min(0, tdc.TDC_CYCLES[k][0]) * PS
        begin, end = times[1 + 2 * index], times[2 + 2 * index]
        assert ref - tdc.TDC_PERIOD + tdc.TDC_READ < begin < end < first_edge
        assert levels[2 + 2 * index] == pytest.approx(vdd + tdc.TDC_CYCLES[k][1] / 1000)
