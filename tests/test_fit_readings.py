import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import readings  # noqa: E402
from model.fit.spice import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


def test_dropout_known_answer_in_both_orders():
    supply = np.linspace(0.5, 0.7, 201)
    level = np.minimum(0.58, supply - 0.03)
    assert readings.dropout(supply, level, 0.58) == pytest.approx(0.03, abs=1e-4)
    assert readings.dropout(supply[::-1], level[::-1], 0.58) == pytest.approx(0.03, abs=1e-4)


def test_dropout_refuses_bad_sweeps():
    supply = np.linspace(0.5, 0.7, 21)
    with pytest.raises(FitError):
        readings.dropout(supply, supply[:-1], 0.58)
    with pytest.raises(FitError):
        readings.dropout(supply, np.full(21, 0.50), 0.58)     # already low at the top
    with pytest.raises(FitError):
        readings.dropout(supply, np.full(21, 0.58), 0.58)     # never falls
    with pytest.raises(FitError):
        readings.dropout(supply, np.full(21, np.nan), 0.58)


def test_bandwidth_of_one_pole():
    f = np.logspace(5, 10, 401)
    gain = 0.98 / np.sqrt(1 + (f / 200e6) ** 2)
    assert readings.bandwidth(f, gain) == pytest.approx(200e6, rel=0.01)


def test_bandwidth_refuses_bad_responses():
    f = np.logspace(5, 7, 21)
    with pytest.raises(FitError):
        readings.bandwidth(f, np.ones(21))
    with pytest.raises(FitError):
        readings.bandwidth(f[::-1], 1 / (1 + f / 1e6))
    with pytest.raises(FitError):
        readings.bandwidth(f, np.zeros(21))


def test_rejection_in_db():
    f = np.logspace(5, 9, 81)
    gain = f / 1e9                                       # 40 dB at 10 MHz, 20 dB at 100 MHz
    assert readings.rejection_db(f, gain, [10e6, 100e6, 3e6]) == pytest.approx([40, 20, 50.46], abs=0.02)
    with pytest.raises(FitError):
        readings.rejection_db(f, gain, [2e9])
    with pytest.raises(FitError):
        readings.rejection_db(f, -gain, [10e6])


def test_tone_amplitude_with_offset_and_drift():
    times = np.arange(0, 20 * NS, 0.25 * NS)
    values = 0.51 + 2e6 * times + 60e-6 * np.sin(2 * np.pi * 200e6 * times + 0.7)
    assert readings.tone_amplitude(times, values, 200e6) == pytest.approx(60e-6, rel=0.01)
    assert readings.tone_amplitude(times, 0.51 + 2e6 * times, 200e6) < 1e-8
    with pytest.raises(MeasureError):
        readings.tone_amplitude(times[:6], values[:6], 200e6)
    with pytest.raises(MeasureError):
        readings.tone_amplitude(times[:20], values[:20], 200e6)
