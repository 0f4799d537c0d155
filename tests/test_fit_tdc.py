import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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
