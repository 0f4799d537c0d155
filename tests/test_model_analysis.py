import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.analysis import (AnalysisError, bandwidth_and_peaking, first_settled, lock_cycles,  # noqa: E402
                            lockin, parse_trace, relock_cycles, settled, tie_peak_to_peak, transfer,
                            worst_bandwidth)
from model.run import ModelError, write_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Lock-in and transfer

def reference_times(cycles=2000):
    return 1000.0 + 2000.0 * np.arange(cycles)


def test_lockin_amplitude_and_phase():
    t = reference_times()
    x = 3.0 * np.sin(2 * np.pi * 10e-6 * t + 0.4) + 7.0 + 1e-4 * t
    value = lockin(t, x, 10.0)
    assert abs(value) == pytest.approx(3.0, rel=1e-3)
    # sin(wt + 0.4) = cos(wt + 0.4 - pi/2)
    assert np.angle(value) == pytest.approx(0.4 - math.pi / 2, abs=1e-3)


def test_lockin_rejects_other_frequency():
    t = reference_times()
    x = 3.0 * np.sin(2 * np.pi * 20e-6 * t)
    assert abs(lockin(t, x, 10.0)) < 0.01


def test_lockin_needs_a_whole_period_and_numbers():
    t = reference_times(100)
    with pytest.raises(AnalysisError):
        lockin(t, np.sin(2 * np.pi * 1e-6 * t), 1.0)
    with pytest.raises(AnalysisError):
        lockin(t, np.full(100, np.nan), 10.0)
    with pytest.raises(AnalysisError):
        lockin([], [], 10.0)


def first_order(f_mhz, corner_mhz):
    return 1.0 / (1.0 + 1j * f_mhz / corner_mhz)


def test_transfer_of_a_known_pole():
    t = reference_times(4000)
    for f in (2.0, 20.0, 50.0):
        h = first_order(f, 20.0)
        reference = 2.5 * np.sin(2 * np.pi * f * 1e-6 * t)
        output = 2.5 * abs(h) * np.sin(2 * np.pi * f * 1e-6 * t + np.angle(h))
        measured = transfer(t, reference, output, f)
        assert abs(measured) == pytest.approx(abs(h), rel=1e-3)
        assert np.angle(measured) == pytest.approx(np.angle(h), abs=1e-3)


def test_bandwidth_of_a_first_order_loop():
    f = np.geomspace(1.0, 60.0, 40)
    gains = 20 * np.log10(np.abs(first_order(f, 20.0)))
    bandwidth, peaking = bandwidth_and_peaking(f, gains)
    assert bandwidth == pytest.approx(20.0, rel=0.01)
    assert peaking == 0.0


def test_bandwidth_and_peaking_of_a_second_order_loop():
    # H = wn^2 / (s^2 + 2 zeta wn s + wn^2), zeta = 0.3: peak 1 / (2 zeta sqrt(1 - zeta^2))
    zeta, fn = 0.3, 10.0
    f = np.geomspace(1.0, 60.0, 400)
    s = 1j * f / fn
    gains = 20 * np.log10(np.abs(1.0 / (s * s + 2 * zeta * s + 1.0)))
    bandwidth, peaking = bandwidth_and_peaking(f, gains)
    expected = fn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert peaking == pytest.approx(20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), abs=0.02)


def test_bandwidth_outside_the_sweep_fails():
    with pytest.raises(AnalysisError):
        bandwidth_and_peaking([1.0, 10.0, 60.0], [0.0, -1.0, -2.0])
    with pytest.raises(AnalysisError):
        bandwidth_and_peaking([1.0, 10.0], [-4.0, -6.0])
    with pytest.raises(AnalysisError):
        bandwidth_and_peaking([10.0, 1.0], [0.0, -6.0])
    with pytest.raises(AnalysisError):
        bandwidth_and_peaking([1.0, 10.0], [0.0])


def test_worst_bandwidth_in_both_orders():
    assert worst_bandwidth([19.0, 26.0]) == 26.0
    assert worst_bandwidth([26.0, 19.0]) == 26.0
    assert worst_bandwidth([14.0, 22.0]) == 14.0
    assert worst_bandwidth([22.0, 14.0]) == 14.0
    with pytest.raises(AnalysisError):
        worst_bandwidth([])


# Time interval error

def test_tie_of_a_sine_modulated_clock():
    period = 250.0
    n = np.arange(8000)
    ideal = 37.0 + period * n
    edges = ideal + 4.0 * np.sin(2 * np.pi * n * period * 5e-6)  # 4 ps peak at 5 MHz
    assert tie_peak_to_peak(edges) == pytest.approx(8.0, rel=0.01)


def test_tie_ignores_a_frequency_offset():
    n = np.arange(4001)
    edges = 249.9 * n + 1.5 * (n % 2)
    assert tie_peak_to_peak(edges) == pytest.approx(1.5, rel=0.01)


def test_tie_on_the_locked_grid():
    n = np.arange(8001)
    edges = 500.0 * n + 3.0 * np.sin(2 * np.pi * n / 2667.0) + 2.0 * (n == 8000)
    # the last edge's 2 ps would tilt a grid through the end points
    assert tie_peak_to_peak(edges, period_ps=500.0) == pytest.approx(6.0, abs=0.01)
    assert tie_peak_to_peak(edges) > 6.5
    with pytest.raises(AnalysisError):
        tie_peak_to_peak(500.1 * n, period_ps=500.0)   # 800 ps of drift: slipped cycles


def test_tie_on_the_locked_grid_with_a_large_slow_modulation():
    # 30 ps peak at 1.6 MHz over 2 us ends away from its start phase: a drift of tens of
    # ps, which is no slip, so the figure is read on the locked grid
    period = 250.0
    n = np.arange(8001)
    edges = period * n + 30.0 * np.sin(2 * np.pi * n * period * 1.6e-6)
    assert abs(edges[-1] - edges[0] - period * 8000) > 5.0
    assert tie_peak_to_peak(edges, period_ps=period) == pytest.approx(60.0, abs=0.5)
    with pytest.raises(AnalysisError):
        tie_peak_to_peak(edges + 0.02 * n, period_ps=period)   # 160 ps of drift


def test_tie_fails_on_bad_edges():
    with pytest.raises(AnalysisError):
        tie_peak_to_peak([1.0, 2.0])
    with pytest.raises(AnalysisError):
        tie_peak_to_peak([0.0, 250.0, 240.0, 500.0])
    with pytest.raises(AnalysisError):
        tie_peak_to_peak([0.0, 250.0, float("nan"), 750.0])


# Lock, settling and relock counts

def test_lock_cycles_counts_to_the_held_flag():
    flags = [0] * 30 + [1] * 5 + [0] * 10 + [1] * 120
    assert lock_cycles(flags, hold=100) == 45
    assert lock_cycles([0] * 30 + [1] * 101, hold=100) == 30


def test_lock_cycles_without_a_held_flag():
    assert lock_cycles([0] * 50 + [1] * 60, hold=100) is None
    assert lock_cycles([0] * 200, hold=100) is None
    with pytest.raises(AnalysisError):
        lock_cycles([])


def test_settled_rule():
    assert settled([10.0] * 20 + [11.9] * 20)
    assert not settled([10.0] * 20 + [12.1] * 20)
    assert not settled([10.0] * 20 + [7.9] * 20)
    assert not settled([10.0] * 39)


def test_first_settled_waits_for_flag_and_window():
    errors = [100.0 * 0.8 ** k for k in range(120)]
    flags = [1 if k >= 10 else 0 for k in range(120)]
    end = first_settled(errors, flags)
    assert end is not None
    assert all(abs(e) <= 30 for e in errors[end - 19:end + 1])
    assert abs(np.mean(errors[end - 19:end + 1]) - np.mean(errors[end - 39:end - 19])) <= 2.0
    assert first_settled(errors, [0] * 120) is None
    with pytest.raises(AnalysisError):
        first_settled(errors, flags[:-1])


def test_relock_cycles():
    errors = [2.0] * 50 + [45.0] * 10 + [5.0] * 40
    flags = [1] * 50 + [0] * 15 + [1] * 35
    states = [4] * 100
    assert relock_cycles(errors, flags, states, 50) == (15, False)
    assert relock_cycles([2.0] * 100, [1] * 100, states, 50) == (0, False)
    assert relock_cycles([-45.0 if k == 70 else 1.0 for k in range(100)], [1] * 100, states, 50) == (21, False)
    searched = [4] * 55 + [1] * 5 + [2] * 40
    assert relock_cycles(errors, flags, searched, 50) == (50, True)
    with pytest.raises(AnalysisError):
        relock_cycles(errors, flags, states, 100)


# Trace and parameters

def test_parse_trace_and_its_failures():
    text = "c 0 1010.0 0.0 1 0 4\nc 1 3010.0 2.5 2 1 4\nk 1234.5\nstimulus 1 3999.0\nend 2\n"
    trace = parse_trace(text)
    assert list(trace["error_ps"]) == [0.0, 2.5]
    assert trace["stimulus"] == (1, 3999.0)
    assert list(trace["edges_ps"]) == [1234.5]
    with pytest.raises(AnalysisError):
        parse_trace(text.replace("end 2\n", ""))
    with pytest.raises(AnalysisError):
        parse_trace(text.replace("c 1 3010.0 2.5", "c 1 3010.0 x2.5"))
    with pytest.raises(AnalysisError):
        parse_trace("c 0 1010.0 0.0 1 0 4\nc 2 3010.0 2.5 2 1 4\nend 3\n")


def test_pairs_only_keeps_each_new_pair_once():
    from model.analysis import pairs_only
    text = ("c 0 0.0 0.0 0 0 4\nc 1 1010.0 5.0 1 0 4\nc 2 1010.0 5.0 1 0 4\n"
            "c 3 3010.0 -2.0 2 0 4\nc 4 5010.0 1.0 3 1 4\nend 5\n")
    times, errors, cycles = pairs_only(parse_trace(text))
    assert list(errors) == [5.0, -2.0, 1.0] and list(cycles) == [1, 3, 4]
    times, errors, cycles = pairs_only(parse_trace(text), first_cycle=3)
    assert list(times) == [3010.0, 5010.0]


def test_write_params_refuses_missing_or_garbled(tmp_path):
    import json
    params = json.loads((CASES / "model_params_typical.json").read_text())
    write_params(params, tmp_path / "good.svh")
    text = (tmp_path / "good.svh").read_text()
    assert "localparam real dco_f_ghz [8] [5] = '{'{" in text
    assert "localparam int tdc_taps = 56;" in text
    broken = dict(params)
    del broken["ldo_bw_mhz"]
    with pytest.raises(ModelError):
        write_params(broken, tmp_path / "missing.svh")
    broken = dict(params, tdc_step_ps="10.3")
    with pytest.raises(ModelError):
        write_params(broken, tmp_path / "garbled.svh")
    broken = dict(params, ldo_psrr_db=params["ldo_psrr_db"][:-1])
    with pytest.raises(ModelError):
        write_params(broken, tmp_path / "short.svh")


# Run helpers

def typical():
    import json
    return json.loads((CASES / "model_params_typical.json").read_text())


def test_start_point_of_the_typical_grid():
    from model.run import start_point
    # the typical grid puts 4.0 GHz at band 6, mid VREG, and 2.0 GHz in band 0
    band, sixteenths = start_point(typical(), 8)
    assert band == 6 and abs(sixteenths - 2048) <= 1
    band, sixteenths = start_point(typical(), 4)
    assert band == 0 and 2048 < sixteenths < 4080


def test_presets_of_keeps_only_the_logic_parameters():
    from model.run import presets_of
    state = {"PRESET_STATE": 4, "PRESET_CODE": 100, "PRESET_FRACTION": 14, "PRESET_INTEGRAL": -(3 << 21),
             "PRESET_NO_SUCH": 7, "settled_phase_ps": 1.0}
    presets = presets_of(state)
    assert presets == {"PRESET_STATE": 4, "PRESET_CODE": 100, "PRESET_FRACTION": 14, "PRESET_INTEGRAL": -(3 << 21)}


def test_snapshot_lines_are_read_by_name():
    text = "c 0 1010.0 0.0 1 0 4\ns 0 6 2049 -524288 50 240 118 41 40 41\nend 1\n"
    snapshot = parse_trace(text)["snapshots"][0]
    assert (snapshot["stored"], snapshot["integral"], snapshot["dco_gain"], snapshot["kq0"]) == (2049, -524288, 240, 41)
    with pytest.raises(AnalysisError):
        parse_trace(text.replace(" 41 40 41", " 41 40"))


def test_settled_state_starts_a_run_that_stays_settled(tmp_path):
    import shutil
    from model.analysis import pairs_only
    from model.run import build, logic_presets, presets_of, ring_delay_for, settled_state, simulate, step_response
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    params = typical()
    state = settled_state(params, tmp_path)
    assert set(logic_presets()) <= set(state)
    assert state["PRESET_STATE"] == 4 and state["PRESET_BAND"] == 6
    # the calibration replaced the nominal gain and period
    assert state["PRESET_PERIOD_STEPS"] > 0 and state["PRESET_DCO_GAIN"] != logic_presets()["PRESET_DCO_GAIN"]

    binary = build(params, tmp_path, presets_of(state))
    trace = simulate(binary, ["mode=preset", "cycles=120",
                              f"ring_delay={ring_delay_for(params, state['settled_phase_ps']):.4f}"])
    _, errors, _ = pairs_only(trace)
    assert errors.size >= 110
    assert abs(errors.mean()) <= 2.0 and np.all(np.abs(errors) <= 4.0)
    assert np.all(trace["state"] == 4)

    # from 15 ps at the first pair, REF 100 ps ahead from the fourth shows as e = +100 ps, then falls
    before, response = step_response(params, state, tmp_path, 15.0, 3)
    assert len(before) == 3 and 13.0 <= before[0] <= 17.0 and max(before) <= 17.0
    assert len(response) == 40 and 95.0 <= response[0] - before[-1] <= 105.0
    assert abs(response[-1]) <= 30.0 and max(response[1:]) <= response[0] + 3.0


def test_cold_start_of_the_model_locks(tmp_path):
    import shutil
    from model.run import build, simulate
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    binary = build(typical(), tmp_path, jobs=1)
    trace = simulate(binary, ["mode=cold", "ratio=8", "cycles=300"])
    cycles = lock_cycles(trace["lock"], hold=100)
    assert cycles is not None and cycles <= 150
    assert np.all(np.abs(trace["error_ps"][cycles:]) <= 30.0)


def committed_params():
    import ast
    import re
    params = {}
    for line in (ROOT / "model" / "sadring_params_tt.svh").read_text().splitlines():
        found = re.match(r"localparam (?:real|int) (\w+)(?: \[\d+\])* = (.*);$", line)
        if found:
            params[found.group(1)] = ast.literal_eval(found.group(2).replace("'{", "[").replace("}", "]"))
    return params


def test_logic_bench_start_points_match_the_committed_parameters():
    import re
    from model.run import start_point
    bench = (ROOT / "tests" / "rtl" / "sadring_bench.sv").read_text()
    value = dict((name, int(number)) for name, number in
                 re.findall(r"localparam int\s+(WARM_\w+|SLOW_\w+)\s*=\s*(\d+);", bench))
    params = committed_params()
    band, sixteenths = start_point(params, 8)
    assert (value["WARM_BAND"], value["WARM_CODE"], value["WARM_FRACTION"]) == (band, *divmod(sixteenths, 16))
    band, sixteenths = start_point(params, 4)
    assert band == 0 and (value["SLOW_CODE"], value["SLOW_FRACTION"]) == divmod(sixteenths, 16)



def test_model_loop_passes_the_logic_gains_unchanged():
    # Both benches take the loop's defaults, so a gain kept only in sadring_logic
    # would never be simulated.
    import re
    from model.run import logic_presets
    loop = (ROOT / "model" / "sadring_model_loop.sv").read_text()
    defaults = dict((name, int(value)) for name, value in
                    re.findall(r"parameter\s+int\s+(PRESET_\w+)\s*=\s*(-?\d+)", loop))
    logic = logic_presets()
    for name in ("PRESET_KP", "PRESET_KI", "PRESET_KQ0", "PRESET_DCO_GAIN", "PRESET_ZERO_WEIGHT"):
        assert defaults[name] == logic[name], name


# ring law between grid points

def ring_params(law):
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    return {"dco_vreg_v": grid, "dco_f_ghz": [[law(v) for v in grid]] * 8}


def test_ring_law_follows_a_bent_ln_f_exactly():
    from model.run import _grid_ghz
    # ln f quadratic in VREG: each parabola holds it, so the blend does too
    law = lambda v: math.exp(1.4 + 3.0 * (v - 0.51) - 12.0 * (v - 0.51) ** 2)  # noqa: E731
    params = ring_params(law)
    for v in (0.452, 0.47, 0.4999, 0.513, 0.55, 0.569):
        assert _grid_ghz(params, 6, v) == pytest.approx(law(v), rel=1e-9)
    # a straight ln f segment would read 0.4999 V low by 12 * 0.0099 * 0.0201 = 0.24 %
    straight = law(0.48) * math.exp((math.log(law(0.51)) - math.log(law(0.48))) / 0.03 * 0.0199)
    assert law(0.4999) / straight - 1 == pytest.approx(12 * 0.0199 * 0.0101, rel=0.02)


def test_ring_law_is_continuous_and_meets_the_grid():
    from model.run import _grid_ghz
    law = lambda v: 2.0 + 40.0 * (v - 0.45) - 60.0 * (v - 0.45) ** 2 + 300.0 * (v - 0.45) ** 3  # noqa: E731
    params = ring_params(law)
    for v in params["dco_vreg_v"]:
        assert _grid_ghz(params, 0, v) == pytest.approx(law(v), rel=1e-12)
        assert _grid_ghz(params, 0, v - 1e-9) == pytest.approx(_grid_ghz(params, 0, v + 1e-9), rel=1e-6)
    # beyond the ends along the end segments
    below = law(0.45) * math.exp((math.log(law(0.48)) - math.log(law(0.45))) / 0.03 * -0.01)
    assert _grid_ghz(params, 0, 0.44) == pytest.approx(below, rel=1e-12)


def test_ring_law_rejects_a_bad_grid():
    from model.run import _grid_ghz
    params = ring_params(lambda v: 4.0)
    params["dco_f_ghz"][0] = [4.0, 4.0, -1.0, 4.0, 4.0]
    with pytest.raises(ValueError):
        _grid_ghz(params, 0, 0.5)
