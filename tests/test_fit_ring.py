import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fit_waves import NS, PS, clock  # noqa: E402
from model.fit import ring  # noqa: E402
from model.fit.spice import FitError  # noqa: E402


def test_cycle_figures():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(12)
    t, osc = clock(rises, period / 2, 3.2 * NS)
    current = np.full_like(t, -1e-3)
    hz, amps = ring.cycle_figures(t, osc, current, 0.35, 3)
    assert hz == pytest.approx(4e9, rel=1e-3)
    assert amps == pytest.approx(-1e-3, rel=1e-6)


def test_four_ghz_point_prefers_band_six():
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    table = [[3.4e9 * 1.12 ** (band - 6) * (1 + 2.5 * (v - 0.45)) for v in grid] for band in range(8)]
    band, vreg = ring.four_ghz_point(grid, table)
    assert band == 6
    assert 3.4e9 * (1 + 2.5 * (vreg - 0.45)) == pytest.approx(4e9, rel=0.01)


def test_four_ghz_point_falls_back_and_fails():
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    table = [[2.0e9 + 0.1e9 * band + 3e9 * (v - 0.45) for v in grid] for band in range(8)]
    table[7] = [3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9]
    assert ring.four_ghz_point(grid, table) == (7, pytest.approx(0.51))
    table[7] = [1e9] * 5
    with pytest.raises(FitError):
        ring.four_ghz_point(grid, table)
