import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

GRID = [0.40, 0.45, 0.50, 0.55, 0.60]


def blocks(monkeypatch, calls, regulator_offset=0.010):
    # the block fits stand in for their decks; four_ghz_point and ring_load are the real ones
    def ring(env, cpu, grid):
        calls.append(env["dir"])
        cpu["ring"] = cpu.get("ring", 0.0) + 1.0
        table = [[3.4e9 * 1.12 ** (band - 6) * (1 + 2.5 * (v - 0.45)) for v in grid] for band in range(8)]
        return table, [[1e-3 * (1 + band) * v for v in grid] for band in range(8)]

    def ldo(env, cpu, vref, load):
        assert load.startswith("Bring vreg 0 I = pwl(V(vreg), 0.40000, ")
        return {"ldo_bw_mhz": 180.0, "ldo_psrr_db": [40, 38, 33, 25, 17, 14], "ldo_dropout_v": 0.05,
                "ldo_vreg_dc_v": vref + regulator_offset}

    monkeypatch.setattr(fit, "fit_ends", lambda env, cpu: {
        "dac_vrefl_v": GRID[0], "dac_vrefh_v": GRID[0] + (GRID[-1] - GRID[0]) * 256 / 255,
        "vrefh_dropout_v": 0.03})
    monkeypatch.setattr(fit, "fit_ring", ring)
    monkeypatch.setattr(fit, "fit_tdc", lambda env, cpu: {"tdc_step_ps": 9.0, "tdc_taps": 56})
    monkeypatch.setattr(fit, "fit_path", lambda env, cpu, band, vreg: {"div_delay_ps": 40.0 + band})
    monkeypatch.setattr(fit, "fit_ref", lambda env, cpu, code, load: {"dac_tau_ns": 0.05, "vref_psrr_db": [30] * 6})
    monkeypatch.setattr(fit, "fit_ldo", ldo)
    monkeypatch.setattr(fit, "fit_slew", lambda env, cpu, band, vreg, lsb: {
        "ldo_offset_v": 0.011, "ldo_slew_v_per_ns": 0.02, "slew_down_v_per_ns": 0.02, "slew_up_v_per_ns": 0.05})
    monkeypatch.setattr(fit, "fit_ripple_check", lambda env, cpu, band, vreg: 15.0)

    def restart(env, cpu):
        cpu["restart"] = cpu.get("restart", 0.0) + 0.5
        return {"div_release_ps": 56.0, "div_restarts": {"ratio": 4, "lead_ps": [40.0, 70.0], "edge": [2, 1]}}

    monkeypatch.setattr(fit, "fit_restart", restart)


def environment(folder):
    folder.mkdir()
    return {"dir": folder, "corner": "ss", "vdd": 0.665, "temp": 105.0}


def test_every_bench_fits_in_its_own_run_folder(tmp_path, monkeypatch):
    calls = []
    blocks(monkeypatch, calls)
    first = fit.fit(environment(tmp_path / "loop"))
    second = fit.fit(environment(tmp_path / "model"))
    assert calls == [tmp_path / "loop", tmp_path / "model"]
    assert first == second
    assert first["corner"] == "ss" and first["dco_vreg_v"] == pytest.approx(GRID)
    assert first["div_delay_ps"] == 46.0
    assert first["div_release_ps"] == 56.0 and first["div_restarts"]["edge"] == [2, 1]
    assert first["psrr_mhz"] == [1, 3, 10, 30, 100, 200]
    for name in ("loop", "model"):
        assert json.loads((tmp_path / name / "fit.json").read_text()) == first
    assert sorted(path.name for path in tmp_path.iterdir()) == ["loop", "model"]


def test_fit_keeps_its_parts_cpu(tmp_path, monkeypatch):
    blocks(monkeypatch, [])
    cpu = {}
    fit.fit(environment(tmp_path / "model"), cpu)
    assert cpu["ring"] == 1.0 and cpu["restart"] == 0.5
    assert cpu["operating_point"]["band"] == 6


def test_fit_refuses_regulators_that_disagree(tmp_path, monkeypatch):
    blocks(monkeypatch, [], regulator_offset=0.016)
    with pytest.raises(FitError):
        fit.fit(environment(tmp_path / "model"))
    assert not (tmp_path / "model" / "fit.json").exists()


def test_printed_lists_each_restart():
    lines = fit.printed({"div_release_ps": 56.0, "div_restarts": {"lead_ps": [40.0, 70.0], "edge": [2, 1]}})
    assert lines == ["fit_div_release_ps = 56", "fit_div_restart_lead_ps_0 = 40.00", "fit_div_restart_edge_0 = 2",
                     "fit_div_restart_lead_ps_1 = 70.00", "fit_div_restart_edge_1 = 1"]
