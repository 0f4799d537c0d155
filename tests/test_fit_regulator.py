import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import regulator  # noqa: E402
from model.fit.spice import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


def test_slew_rate_up_and_down():
    times = np.arange(0, 20 * NS, 0.25 * NS)
    down = np.clip(0.512 - 0.01e9 * np.clip(times - 10 * NS, 0, None), 0.48, None)
    assert regulator.slew_rate(times, down, 10 * NS, 20 * NS) == pytest.approx(0.01e9, rel=0.02)
    times = np.arange(0, 20 * NS, 0.02 * NS)
    up = np.clip(0.48 + 0.08e9 * np.clip(times - 10 * NS, 0, None), None, 0.512)
    assert regulator.slew_rate(times, up, 10 * NS, 20 * NS) == pytest.approx(0.08e9, rel=0.02)
    with pytest.raises(MeasureError):
        regulator.slew_rate(times, np.full_like(times, 0.5), 10 * NS, 20 * NS)


def test_slower_slew_in_both_orders():
    assert regulator.slower(0.009, 0.06) == 0.009
    assert regulator.slower(0.06, 0.009) == 0.009
    with pytest.raises(FitError):
        regulator.slower(0.0, 0.06)


def test_reversed_sweep_refuses_a_garbled_table(tmp_path):
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "sweep.txt").write_text(" 7.0e-01 5.8e-01 \n 6.9e-01 abc \n")
    with pytest.raises(FitError):
        regulator.reversed_sweep({"dir": tmp_path}, "sweep.txt")
    (tmp_path / "fit" / "sweep.txt").write_text(" 7.0e-01 5.8e-01 \n 6.9e-01 5.7e-01 \n")
    supply, level = regulator.reversed_sweep({"dir": tmp_path}, "sweep.txt")
    assert list(supply) == [0.69, 0.70]
    assert list(level) == [0.57, 0.58]
