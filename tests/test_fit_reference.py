import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import reference  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def test_rise_time_constant_both_directions():
    t = np.arange(0, 1.5 * NS, 1 * PS)
    start = 0.3 * NS
    rising = 0.5 + 0.008 * (1 - np.exp(-np.clip(t - start, 0, None) / (50 * PS)))
    assert reference.rise_time_constant(t, rising, start) == pytest.approx(50 * PS, abs=1 * PS)
    assert reference.rise_time_constant(t, 1 - rising, start) == pytest.approx(50 * PS, abs=1 * PS)
    with pytest.raises(MeasureError):
        reference.rise_time_constant(t, np.full_like(t, 0.5), start)
    with pytest.raises(MeasureError):
        reference.rise_time_constant(t, rising, 2 * NS)
