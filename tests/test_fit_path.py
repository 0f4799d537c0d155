import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fit_waves import NS, PS, clock  # noqa: E402
from model.fit import path  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_edge_delays_pair_each_sense():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(20)
    t, osc = clock(rises, period / 2, 5.2 * NS)
    # inverted output: rises 50 ps after each input fall, falls 37 ps after the next input rise
    _, out = clock(rises + period / 2 + 50 * PS, period / 2 - 13 * PS, 5.2 * NS)
    rise = path.edge_delays(t, osc, 0.35, "rise", t, out, 0.35, "fall", 1 * NS)
    fall = path.edge_delays(t, osc, 0.35, "fall", t, out, 0.35, "rise", 1 * NS)
    assert rise == pytest.approx(37 * PS, abs=0.5 * PS)
    assert fall == pytest.approx(50 * PS, abs=0.5 * PS)


def test_edge_delays_refuse_a_missing_output_edge():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(20)
    t, osc = clock(rises, period / 2, 5.2 * NS)
    _, out = clock(np.delete(rises, 8) + 37 * PS, period / 2, 5.2 * NS)
    with pytest.raises(MeasureError):
        path.edge_delays(t, osc, 0.35, "rise", t, out, 0.35, "rise")


def test_latest_edge_delays_from_the_clock_edge_before():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(40)
    t, ck = clock(rises, period / 2, 10.2 * NS)
    _, fb = clock(rises[4::8] + 38 * PS, 4 * period, 10.2 * NS)
    assert path.latest_edge_delays(t, ck, 0.35, t, fb, 0.35, 1 * NS) == pytest.approx(38 * PS, abs=0.5 * PS)
    with pytest.raises(MeasureError):
        path.latest_edge_delays(t, ck, 0.35, t, np.zeros_like(t), 0.35)


def test_centring_time_of_an_exponential():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(60)
    t, osc = clock(rises, period / 2, 15.2 * NS)
    tau = 1.8 * NS
    bias = 0.34 - 0.25 * np.exp(-(t - rises[0]) / tau)
    expected = tau * math.log(0.25 / 0.007)
    assert path.centring_time(t, bias, t, osc, 0.35, 0.007) == pytest.approx(expected, abs=period)
    with pytest.raises(MeasureError):
        path.centring_time(t, 0.34 - 0.25 * np.exp(-t / (20 * NS)), t, osc, 0.35, 0.007)
