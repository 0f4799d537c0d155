import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from fit import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def clock(rises, width, stop, high=0.7, step=1 * PS, edge=20 * PS):
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        corners_v += [0.0, high, high, 0.0]
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, corners_t, corners_v)


# dropout

def test_dropout_known_answer_in_both_orders():
    supply = np.linspace(0.5, 0.7, 201)
    level = np.minimum(0.58, supply - 0.03)
    assert fit.dropout(supply, level, 0.58) == pytest.approx(0.03, abs=1e-4)
    assert fit.dropout(supply[::-1], level[::-1], 0.58) == pytest.approx(0.03, abs=1e-4)


def test_dropout_refuses_bad_sweeps():
    supply = np.linspace(0.5, 0.7, 21)
    with pytest.raises(FitError):
        fit.dropout(supply, supply[:-1], 0.58)
    with pytest.raises(FitError):
        fit.dropout(supply, np.full(21, 0.50), 0.58)     # already low at the top
    with pytest.raises(FitError):
        fit.dropout(supply, np.full(21, 0.58), 0.58)     # never falls
    with pytest.raises(FitError):
        fit.dropout(supply, np.full(21, np.nan), 0.58)


# small-signal responses

def test_bandwidth_of_one_pole():
    f = np.logspace(5, 10, 401)
    gain = 0.98 / np.sqrt(1 + (f / 200e6) ** 2)
    assert fit.bandwidth(f, gain) == pytest.approx(200e6, rel=0.01)


def test_bandwidth_refuses_bad_responses():
    f = np.logspace(5, 7, 21)
    with pytest.raises(FitError):
        fit.bandwidth(f, np.ones(21))
    with pytest.raises(FitError):
        fit.bandwidth(f[::-1], 1 / (1 + f / 1e6))
    with pytest.raises(FitError):
        fit.bandwidth(f, np.zeros(21))


def test_rejection_in_db():
    f = np.logspace(5, 9, 81)
    gain = f / 1e9                                       # 40 dB at 10 MHz, 20 dB at 100 MHz
    assert fit.rejection_db(f, gain, [10e6, 100e6, 3e6]) == pytest.approx([40, 20, 50.46], abs=0.02)
    with pytest.raises(FitError):
        fit.rejection_db(f, gain, [2e9])
    with pytest.raises(FitError):
        fit.rejection_db(f, -gain, [10e6])


# edges and delays

def test_edge_delays_pair_each_sense():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(20)
    t, osc = clock(rises, period / 2, 5.2 * NS)
    # inverted output: rises 50 ps after each input fall, falls 37 ps after the next input rise
    _, out = clock(rises + period / 2 + 50 * PS, period / 2 - 13 * PS, 5.2 * NS)
    rise = fit.edge_delays(t, osc, 0.35, "rise", t, out, 0.35, "fall", 1 * NS)
    fall = fit.edge_delays(t, osc, 0.35, "fall", t, out, 0.35, "rise", 1 * NS)
    assert rise == pytest.approx(37 * PS, abs=0.5 * PS)
    assert fall == pytest.approx(50 * PS, abs=0.5 * PS)


def test_edge_delays_refuse_a_missing_output_edge():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(20)
    t, osc = clock(rises, period / 2, 5.2 * NS)
    _, out = clock(np.delete(rises, 8) + 37 * PS, period / 2, 5.2 * NS)
    with pytest.raises(MeasureError):
        fit.edge_delays(t, osc, 0.35, "rise", t, out, 0.35, "rise")


def test_latest_edge_delays_from_the_clock_edge_before():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(40)
    t, ck = clock(rises, period / 2, 10.2 * NS)
    _, fb = clock(rises[4::8] + 38 * PS, 4 * period, 10.2 * NS)
    assert fit.latest_edge_delays(t, ck, 0.35, t, fb, 0.35, 1 * NS) == pytest.approx(38 * PS, abs=0.5 * PS)
    with pytest.raises(MeasureError):
        fit.latest_edge_delays(t, ck, 0.35, t, np.zeros_like(t), 0.35)


def test_centring_time_of_an_exponential():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(60)
    t, osc = clock(rises, period / 2, 15.2 * NS)
    tau = 1.8 * NS
    bias = 0.34 - 0.25 * np.exp(-(t - rises[0]) / tau)
    expected = tau * math.log(0.25 / 0.007)
    assert fit.centring_time(t, bias, t, osc, 0.35, 0.007) == pytest.approx(expected, abs=period)
    with pytest.raises(MeasureError):
        fit.centring_time(t, 0.34 - 0.25 * np.exp(-t / (20 * NS)), t, osc, 0.35, 0.007)


def test_rise_time_constant_both_directions():
    t = np.arange(0, 1.5 * NS, 1 * PS)
    start = 0.3 * NS
    rising = 0.5 + 0.008 * (1 - np.exp(-np.clip(t - start, 0, None) / (50 * PS)))
    assert fit.rise_time_constant(t, rising, start) == pytest.approx(50 * PS, abs=1 * PS)
    assert fit.rise_time_constant(t, 1 - rising, start) == pytest.approx(50 * PS, abs=1 * PS)
    with pytest.raises(MeasureError):
        fit.rise_time_constant(t, np.full_like(t, 0.5), start)
    with pytest.raises(MeasureError):
        fit.rise_time_constant(t, rising, 2 * NS)


def test_slew_rate_up_and_down():
    times = np.arange(0, 20 * NS, 0.25 * NS)
    down = np.clip(0.512 - 0.01e9 * np.clip(times - 10 * NS, 0, None), 0.48, None)
    assert fit.slew_rate(times, down, 10 * NS, 20 * NS) == pytest.approx(0.01e9, rel=0.02)
    times = np.arange(0, 20 * NS, 0.02 * NS)
    up = np.clip(0.48 + 0.08e9 * np.clip(times - 10 * NS, 0, None), None, 0.512)
    assert fit.slew_rate(times, up, 10 * NS, 20 * NS) == pytest.approx(0.08e9, rel=0.02)
    with pytest.raises(MeasureError):
        fit.slew_rate(times, np.full_like(times, 0.5), 10 * NS, 20 * NS)


def test_slower_slew_in_both_orders():
    assert fit.slower(0.009, 0.06) == 0.009
    assert fit.slower(0.06, 0.009) == 0.009
    with pytest.raises(FitError):
        fit.slower(0.0, 0.06)


def test_cycle_figures():
    period = 250 * PS
    rises = 100 * PS + period * np.arange(12)
    t, osc = clock(rises, period / 2, 3.2 * NS)
    current = np.full_like(t, -1e-3)
    hz, amps = fit.cycle_figures(t, osc, current, 0.35, 3)
    assert hz == pytest.approx(4e9, rel=1e-3)
    assert amps == pytest.approx(-1e-3, rel=1e-6)


# operating point

def test_four_ghz_point_prefers_band_six():
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    table = [[3.4e9 * 1.12 ** (band - 6) * (1 + 2.5 * (v - 0.45)) for v in grid] for band in range(8)]
    band, vreg = fit.four_ghz_point(grid, table)
    assert band == 6
    assert 3.4e9 * (1 + 2.5 * (vreg - 0.45)) == pytest.approx(4e9, rel=0.01)


def test_four_ghz_point_falls_back_and_fails():
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    table = [[2.0e9 + 0.1e9 * band + 3e9 * (v - 0.45) for v in grid] for band in range(8)]
    table[7] = [3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9]
    assert fit.four_ghz_point(grid, table) == (7, pytest.approx(0.51))
    table[7] = [1e9] * 5
    with pytest.raises(FitError):
        fit.four_ghz_point(grid, table)


# TDC codes

def test_thermometer_code():
    assert fit.thermometer_code([1, 1, 1, 0, 0, 0]) == 3
    assert fit.thermometer_code([0] * 56) == 0
    with pytest.raises(MeasureError):
        fit.thermometer_code([1, 1, 0, 1, 0])


def test_zero_edge_brackets():
    step = 9 * PS
    assert fit.zero_edge(step, (100 * PS, 10), [(2.75 * PS, 0), (5.75 * PS, 0)]) == pytest.approx(14.5 * PS)
    assert fit.zero_edge(step, (100 * PS, 10), [(5.75 * PS, 0), (12 * PS, 1)]) == pytest.approx(11 * PS)
    with pytest.raises(MeasureError):
        fit.zero_edge(step, (100 * PS, 10), [(25 * PS, 0)])
    with pytest.raises(MeasureError):
        fit.zero_edge(step, (100 * PS, 0), [])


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
    found = fit.tdc_figures(ideal_rows(9 * PS, 13 * PS, -15 * PS, -4.5 * PS, level))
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
        fit.tdc_figures(rows)
    rows = ideal_rows(9 * PS, 13 * PS, -15 * PS, -4.5 * PS, True)
    rows[2]["sgn"] = rows[1]["sgn"]                     # -100 reads REF first
    with pytest.raises(MeasureError):
        fit.tdc_figures(rows)
    rows = ideal_rows(9 * PS, 13 * PS, -15 * PS, -40 * PS, True)   # sign change beyond the small leads
    with pytest.raises(MeasureError):
        fit.tdc_figures(rows)


# netlist ports

OLD_PORTS = ".subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP\n.ends\n"
NEW_PORTS = ".subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP\n+ UPQ DNQ\n.ends\n"


def test_instance_follows_the_port_list(monkeypatch):
    for text, expected in [(OLD_PORTS, "xpfd vdd 0 ref fb up dn upd start stop sadring_pfd"),
                           (NEW_PORTS, "xpfd vdd 0 ref fb up dn upd start stop upq dnq sadring_pfd")]:
        monkeypatch.setattr(fit, "netlist_text", lambda env, text=text: text)
        assert fit.instance({}, "xpfd", "sadring_pfd", {"VDD": "vdd", "VSS": "0"}) == expected
    with pytest.raises(FitError):
        fit.instance({}, "xtdc", "sadring_tdc", {})


def test_reversed_sweep_refuses_a_garbled_table(tmp_path):
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "sweep.txt").write_text(" 7.0e-01 5.8e-01 \n 6.9e-01 abc \n")
    with pytest.raises(FitError):
        fit.reversed_sweep({"dir": tmp_path}, "sweep.txt")
    (tmp_path / "fit" / "sweep.txt").write_text(" 7.0e-01 5.8e-01 \n 6.9e-01 5.7e-01 \n")
    supply, level = fit.reversed_sweep({"dir": tmp_path}, "sweep.txt")
    assert list(supply) == [0.69, 0.70]
    assert list(level) == [0.57, 0.58]


def test_tone_amplitude_with_offset_and_drift():
    times = np.arange(0, 20 * NS, 0.25 * NS)
    values = 0.51 + 2e6 * times + 60e-6 * np.sin(2 * np.pi * 200e6 * times + 0.7)
    assert fit.tone_amplitude(times, values, 200e6) == pytest.approx(60e-6, rel=0.01)
    assert fit.tone_amplitude(times, 0.51 + 2e6 * times, 200e6) < 1e-8
    with pytest.raises(MeasureError):
        fit.tone_amplitude(times[:6], values[:6], 200e6)
    with pytest.raises(MeasureError):
        fit.tone_amplitude(times[:20], values[:20], 200e6)


# One fit a key, shared by the benches of a corner

def shared_env(tmp_path, header):
    folder = tmp_path / f"run{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    return {"header": header + "\n", "netlist": "* cells\n", "dir": folder, "corner": "tt",
            "vdd": 0.7, "temp": 25.0}


def test_shared_fit_runs_once_a_key(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    calls = []

    def counted(env, cpu=None):
        calls.append(env["dir"])
        return {"corner": env["corner"], "calls": len(calls)}

    monkeypatch.setattr(fit, "fit", counted)
    first = fit.shared_fit(shared_env(tmp_path, "* bench loop\n.lib tt"))
    again = fit.shared_fit(shared_env(tmp_path, "* bench step\n.lib tt"))
    other = fit.shared_fit(shared_env(tmp_path, ".lib ss"))
    assert first == again == {"corner": "tt", "calls": 1}
    assert other["calls"] == 2
    assert len(calls) == 2


def test_shared_fit_leaves_nothing_when_the_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "ROOT", tmp_path)

    def broken(env, cpu=None):
        raise FitError("no ring")

    monkeypatch.setattr(fit, "fit", broken)
    with pytest.raises(FitError):
        fit.shared_fit(shared_env(tmp_path, "* tt header"))
    assert not list((tmp_path / "build" / "fits").glob("*/fit.json"))
    monkeypatch.setattr(fit, "fit", lambda env, cpu=None: {"ok": 1})
    assert fit.shared_fit(shared_env(tmp_path, "* tt header")) == {"ok": 1}
