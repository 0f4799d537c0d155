import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, correction_toward_zero, crossings, edges_per_period,  # noqa: E402
                     errors_after, flag_held, frequency,
                     lock_figures, mean_power, model_error_pct, next_edge, phase_errors,
                     read_wrdata, reached, settle_time, settled, settled_at)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
HIGH = 0.7
LEVEL = 0.35


# Waveforms

def pulses(rises, width, stop, step=1 * PS, edge=20 * PS):
    """Clock whose rising edges cross mid-level exactly at rises, with linear 20 ps edges."""
    corners_t = [0.0]
    corners_v = [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2,
                      rise + width - edge / 2, rise + width + edge / 2]
        corners_v += [0.0, HIGH, HIGH, 0.0]
    assert np.all(np.diff(corners_t) > 0), "pulses overlap or start before zero"
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, corners_t, corners_v)


def sine(hertz, stop, delay=0.0, step=1 * PS):
    t = np.arange(0.0, stop + step / 2, step)
    return t, LEVEL + LEVEL * np.sin(2 * np.pi * hertz * (t - delay))


def reference_rises(count=40):
    return 0.5 * NS + 2 * NS * np.arange(count)


def write_wrdata(path, t, vectors):
    with open(path, "w") as handle:
        for index, time in enumerate(t):
            row = []
            for values in vectors:
                row += [time, values[index]]
            handle.write("".join(f"{x: .8e} " for x in row) + "\n")


# wrdata tables

def test_read_typed_table():
    table = read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)", "v(b)"])
    assert list(table) == ["v(a)", "v(b)"]
    t, a = table["v(a)"]
    _, b = table["v(b)"]
    assert t == pytest.approx([0, 1 * PS, 2 * PS, 3 * PS, 4 * PS], abs=1e-18)
    assert a[2] == pytest.approx(0.35)
    assert b[3] == pytest.approx(-1.2e-3)
    assert b[4] == pytest.approx(0.696)


def test_read_round_trip(tmp_path):
    t, ref = pulses(reference_rises(3), 1 * NS, 6 * NS)
    _, fb = pulses(reference_rises(3) + 100 * PS, 1 * NS, 6 * NS)
    write_wrdata(tmp_path / "run.txt", t, [ref, fb])
    table = read_wrdata(tmp_path / "run.txt", ["ref", "fb"])
    assert np.allclose(table["ref"][1], ref, atol=1e-8)
    assert np.allclose(table["fb"][1], fb, atol=1e-8)
    assert np.allclose(table["fb"][0], t, rtol=1e-8)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)", "v(b)"])


def test_read_cut_off_file():
    with pytest.raises(MeasureError, match="cut off"):
        read_wrdata(CASES / "wrdata_cut_off.txt", ["v(a)", "v(b)"])


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "word":
        lines[2] = lines[2].replace("3.50000000e-01", "3.5O000000e-01")
    elif how == "header":
        lines.insert(0, " time  v(a)  time  v(b) \n")
    elif how == "nan":
        lines[2] = lines[2].replace("3.50000000e-01", "nan")
    elif how == "short row":
        lines[3] = lines[3].rsplit(None, 1)[0] + " \n"
    elif how == "long row":
        lines[3] = lines[3].rstrip("\n") + " 1.0e-03 \n"
    elif how == "backwards":
        lines[1], lines[2] = lines[2], lines[1]
    elif how == "time columns differ":
        lines[2] = " 2.00000000e-12  3.50000000e-01  2.50000000e-12  6.98000000e-01 \n"
    elif how == "blank line":
        lines.insert(2, "\n")
    elif how == "empty":
        lines = []
    elif how == "one row":
        lines = lines[:1]
    return "".join(lines)


@pytest.mark.parametrize("how", ["word", "header", "nan", "short row", "long row", "backwards",
                                 "time columns differ", "blank line", "empty", "one row"])
def test_read_garbled(tmp_path, how):
    path = tmp_path / "garbled.txt"
    path.write_text(garble((CASES / "wrdata_two_vectors.txt").read_text(), how))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("names", [["v(a)"], ["v(a)", "v(b)", "v(c)"], ["v(a)", "v(a)"], []])
def test_read_wrong_names(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", names)


# Crossings and frequency

def test_crossings_rise_and_fall():
    t, v = sine(4e9, 2 * NS, delay=0.3 * PS)
    rises = crossings(t, v, LEVEL, "rise")
    falls = crossings(t, v, LEVEL, "fall")
    expected = 0.3 * PS + 250 * PS * np.arange(8)
    assert rises == pytest.approx(expected, abs=0.01 * PS)
    assert falls == pytest.approx(expected + 125 * PS, abs=0.01 * PS)


def test_crossings_bad_edge():
    t, v = sine(4e9, 1 * NS)
    with pytest.raises(MeasureError):
        crossings(t, v, LEVEL, "both")


def test_frequency_sine_4ghz():
    t, v = sine(4e9, 10 * NS, delay=0.3 * PS)
    assert frequency(t, v, LEVEL) == pytest.approx(4.000e9, rel=1e-6)


def test_frequency_square_4ghz():
    rises = 0.1 * NS + 250 * PS * np.arange(40)
    t, v = pulses(rises, 80 * PS, 10.2 * NS)
    assert frequency(t, v, LEVEL) == pytest.approx(4.000e9, rel=1e-6)


def test_frequency_skip():
    slow = 0.1 * NS + 500 * PS * np.arange(5)
    fast = slow[-1] + 250 * PS * np.arange(1, 30)
    t, v = pulses(np.concatenate((slow, fast)), 100 * PS, 10 * NS)
    assert frequency(t, v, LEVEL, skip=4) == pytest.approx(4.000e9, rel=1e-6)
    assert frequency(t, v, LEVEL) < 3.9e9


def test_frequency_runt_raises():
    rises = 0.1 * NS + 250 * PS * np.arange(20)
    rises = np.sort(np.append(rises, rises[10] + 90 * PS))
    t, v = pulses(rises, 40 * PS, 5.2 * NS)
    with pytest.raises(MeasureError, match="runt"):
        frequency(t, v, LEVEL)


@pytest.mark.parametrize("rises", [[], [1 * NS]])
def test_frequency_too_few_edges(rises):
    t, v = pulses(rises, 100 * PS, 2 * NS)
    with pytest.raises(MeasureError):
        frequency(t, v, LEVEL)


@pytest.mark.parametrize("skip", [-1, 1.5, True])
def test_frequency_bad_skip(skip):
    t, v = sine(4e9, 2 * NS)
    with pytest.raises(MeasureError):
        frequency(t, v, LEVEL, skip=skip)


# Stop time

def test_reached_full_run():
    t = np.linspace(0, 100 * NS, 1001)
    reached(t, 100 * NS, 1 * PS)


def test_reached_short_run():
    t = np.linspace(0, 60 * NS, 601)
    with pytest.raises(MeasureError, match="short of"):
        reached(t, 100 * NS, 1 * PS)


def test_reached_empty():
    with pytest.raises(MeasureError):
        reached(np.array([]), 100 * NS, 1 * PS)


# Phase errors

def run_pair(offsets, stop=80 * NS, fb_rises=None, fb_width=1 * NS):
    rises = reference_rises()
    t, ref = pulses(rises, 1 * NS, stop)
    if fb_rises is None:
        fb_rises = rises + offsets
        fb_rises = fb_rises[fb_rises > 0.1 * NS]
    _, fb = pulses(fb_rises, fb_width, stop)
    return rises, t, ref, fb


@pytest.mark.parametrize("offset", [100 * PS, -100 * PS])
def test_phase_errors_sign(offset):
    rises, t, ref, fb = run_pair(offset)
    errors = phase_errors(t, ref, t, fb, LEVEL)
    assert len(errors) == 40
    assert [edge for edge, _ in errors] == pytest.approx(rises, abs=0.01 * PS)
    assert [error for _, error in errors] == pytest.approx([offset] * 40, abs=0.01 * PS)


def test_phase_errors_follow_each_edge():
    offsets = 100 * PS - 5 * PS * np.arange(40)
    _, t, ref, fb = run_pair(offsets)
    errors = phase_errors(t, ref, t, fb, LEVEL)
    assert [error for _, error in errors] == pytest.approx(offsets, abs=0.01 * PS)


@pytest.mark.parametrize("offset", [900 * PS, -900 * PS])
def test_phase_errors_near_half_period(offset):
    _, t, ref, fb = run_pair(offset, stop=82 * NS)
    errors = phase_errors(t, ref, t, fb, LEVEL)
    assert [error for _, error in errors] == pytest.approx([offset] * len(errors), abs=0.01 * PS)


def test_phase_errors_feedback_starts_late():
    rises = reference_rises()
    _, t, ref, fb = run_pair(None, fb_rises=rises[3:] + 100 * PS)
    errors = phase_errors(t, ref, t, fb, LEVEL)
    assert len(errors) == 37
    assert errors[0][0] == pytest.approx(rises[3], abs=0.01 * PS)


def test_phase_errors_missing_feedback_edge():
    fb_rises = np.delete(reference_rises() + 100 * PS, 20)
    _, t, ref, fb = run_pair(None, fb_rises=fb_rises)
    with pytest.raises(MeasureError, match="no FB edge"):
        phase_errors(t, ref, t, fb, LEVEL)


def test_phase_errors_extra_feedback_edge():
    fb_rises = reference_rises() + 100 * PS
    fb_rises = np.sort(np.append(fb_rises, fb_rises[20] + 600 * PS))
    _, t, ref, fb = run_pair(None, fb_rises=fb_rises, fb_width=300 * PS)
    with pytest.raises(MeasureError, match="2 FB edges"):
        phase_errors(t, ref, t, fb, LEVEL)


def test_phase_errors_run_ends_before_last_feedback():
    rises = reference_rises()
    stop = rises[-1] + 300 * PS
    fb_rises = rises[:-1] + 500 * PS
    _, t, ref, fb = run_pair(None, stop=stop, fb_rises=fb_rises)
    errors = phase_errors(t, ref, t, fb, LEVEL)
    assert len(errors) == 39
    assert errors[-1][1] == pytest.approx(500 * PS, abs=0.01 * PS)


def test_phase_errors_no_feedback():
    rises, t, ref, _ = run_pair(0.0)
    with pytest.raises(MeasureError):
        phase_errors(t, ref, t, np.zeros_like(t), LEVEL)


# Lock figures

def errors_from(values_ps):
    return [(2 * NS * k, value * PS) for k, value in enumerate(values_ps)]


@pytest.mark.parametrize("tail, mean_ps", [([25, -12], 7.85), ([-12, 25], 7.85),
                                           ([-25, 12], 6.55), ([12, -25], 6.55)])
def test_lock_figures_worst_and_mean(tail, mean_ps):
    errors = errors_from([200] * 5 + [8] * 18 + tail)
    locked, static, worst = lock_figures(errors, True)
    assert locked == 1
    assert static == pytest.approx(mean_ps * PS, abs=1e-4 * PS)
    assert worst == pytest.approx(25 * PS, abs=1e-4 * PS)


def test_lock_figures_error_outside_limit():
    errors = errors_from([5] * 10 + [31] + [5] * 19)
    assert lock_figures(errors, True)[0] == 0


def test_lock_figures_flag_low():
    assert lock_figures(errors_from([5] * 25), False)[0] == 0


def test_lock_figures_too_few():
    with pytest.raises(MeasureError):
        lock_figures(errors_from([5] * 19), True)


@pytest.mark.parametrize("flag", [None, 0.5, 2, "1"])
def test_lock_figures_bad_flag(flag):
    with pytest.raises(MeasureError):
        lock_figures(errors_from([5] * 25), flag)


# Power

def test_mean_power_constant():
    t = np.linspace(0, 40 * NS, 401)
    current = np.full_like(t, -1e-3)
    assert mean_power(t, current, 0.7, 0, 40 * NS) == pytest.approx(0.7e-3, rel=1e-9)


def test_mean_power_window_between_samples():
    t = np.linspace(0, 1 * NS, 11)
    current = -(1e-3 + 2e-3 * t / NS)
    expected = 0.7 * (1e-3 + 2e-3 * 0.535)
    assert mean_power(t, current, 0.7, 0.25 * NS, 0.82 * NS) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("current, vdd, t0, t1", [
    (1e-3, 0.7, 0, 1 * NS),
    (-1e-3, 0.0, 0, 1 * NS),
    (-1e-3, 0.7, 0.5 * NS, 0.5 * NS),
    (-1e-3, 0.7, -0.1 * NS, 1 * NS),
    (-1e-3, 0.7, 0, 1.1 * NS),
])
def test_mean_power_refused(current, vdd, t0, t1):
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError):
        mean_power(t, np.full_like(t, current), vdd, t0, t1)


# Settling

def test_settle_time():
    errors = errors_from([100, 60, -35, 15, -25, 12, -8, 5, 3, -2])
    assert settle_time(errors, 20 * PS) == pytest.approx(5 * 2 * NS)


def test_settle_time_from_start():
    errors = errors_from([10, -10, 5])
    assert settle_time(errors, 20 * PS) == pytest.approx(0.0)


def test_settle_time_never():
    with pytest.raises(MeasureError):
        settle_time(errors_from([100, 10, 5, -25]), 20 * PS)


def test_settle_time_empty():
    with pytest.raises(MeasureError):
        settle_time([], 20 * PS)


# Settling test

def test_settled_within_tolerance():
    values = [10.0] * 20 + [11.5] * 20
    ok, difference = settled(errors_from(values))
    assert ok
    assert difference == pytest.approx(1.5 * PS, abs=1e-16)


@pytest.mark.parametrize("early, late, sign", [(10.0, 13.0, 1), (13.0, 10.0, -1)])
def test_settled_refuses_a_drift_either_way(early, late, sign):
    ok, difference = settled(errors_from([early] * 20 + [late] * 20))
    assert not ok
    assert difference == pytest.approx(sign * 3.0 * PS, abs=1e-16)


def test_settled_uses_only_the_last_two_windows():
    values = [200.0] * 10 + [-5.0] * 20 + [-4.0] * 20
    ok, difference = settled(errors_from(values))
    assert ok
    assert difference == pytest.approx(1.0 * PS, abs=1e-16)


def test_settled_too_few():
    with pytest.raises(MeasureError):
        settled(errors_from([0.0] * 39))


@pytest.mark.parametrize("errors", [[], [(1.0, float("nan"))] * 40, [(1.0, 2.0, 3.0)] * 40, "abc"])
def test_settled_garbled(errors):
    with pytest.raises(MeasureError):
        settled(errors)


# Lock flag held

def flag(low_from=None, low_to=None, stop=40 * NS):
    t = np.arange(0.0, stop + 0.5 * PS, 5 * PS)
    v = np.full(t.size, HIGH)
    if low_from is not None:
        v[(t >= low_from) & (t <= low_to)] = 0.0
    return t, v


def test_flag_held_high():
    t, v = flag()
    assert flag_held(t, v, LEVEL, 10 * NS, 40 * NS)


@pytest.mark.parametrize("low_from, low_to", [(20 * NS, 20.05 * NS), (39.99 * NS, 40 * NS)])
def test_flag_held_catches_a_dip(low_from, low_to):
    t, v = flag(low_from, low_to)
    assert not flag_held(t, v, LEVEL, 10 * NS, 40 * NS)


def test_flag_held_ignores_a_dip_before_the_window():
    t, v = flag(2 * NS, 3 * NS)
    assert flag_held(t, v, LEVEL, 10 * NS, 40 * NS)


@pytest.mark.parametrize("t0, t1", [(10 * NS, 41 * NS), (-1 * NS, 5 * NS), (20 * NS, 10 * NS)])
def test_flag_held_window_refused(t0, t1):
    t, v = flag()
    with pytest.raises(MeasureError):
        flag_held(t, v, LEVEL, t0, t1)


def test_flag_held_garbled():
    t, v = flag()
    v[7] = float("nan")
    with pytest.raises(MeasureError):
        flag_held(t, v, LEVEL, 10 * NS, 40 * NS)


# Step trajectories

def test_errors_after_picks_the_window():
    errors = errors_from(list(range(70)))
    chosen = errors_after(errors, 9 * NS, 60)
    assert chosen[0] == (10 * NS, 5 * PS)
    assert len(chosen) == 60
    assert chosen[-1][1] == pytest.approx(64 * PS)


def test_errors_after_too_few():
    with pytest.raises(MeasureError):
        errors_after(errors_from(list(range(70))), 30 * NS, 60)


@pytest.mark.parametrize("count", [0, 2.5, True])
def test_errors_after_bad_count(count):
    with pytest.raises(MeasureError):
        errors_after(errors_from(list(range(70))), 0.0, count)


def first_order(gain, cycles=40, step=100.0):
    # the error after a step, removed at a fraction gain of itself each reference cycle
    return [step * (1 - gain) ** k for k in range(cycles)]


def test_model_error_known_answer():
    # one cycle 20 ps apart, the rest equal: the largest difference, not the rms
    measured = first_order(0.1)
    model = list(measured)
    model[7] += 20.0
    assert model_error_pct(measured, model, 100.0) == pytest.approx(20.0)
    assert model_error_pct(measured, model, 50.0) == pytest.approx(40.0)


@pytest.mark.parametrize("gain", [0.2, 0.05])
def test_model_error_twice_or_half_the_gain_fails_the_row(gain):
    # 26.9 % at twice the gain and 25.9 % at half, where an rms over the cycles reads under 20 %
    measured, model = first_order(0.1), first_order(gain)
    assert model_error_pct(measured, model, 100.0) > 20.0
    assert model_error_pct(measured, model, 100.0) == pytest.approx(26.9 if gain > 0.1 else 25.9, abs=0.1)
    assert np.sqrt(np.mean((np.array(measured) - np.array(model)) ** 2)) < 20.0


def test_model_error_worst_of_unequal_differences_in_both_orders():
    # +5 ps at one cycle and -30 ps at another: 30 % whichever way round
    measured = first_order(0.1)
    model = list(measured)
    model[3] += 5.0
    model[12] -= 30.0
    assert model_error_pct(measured, model, 100.0) == pytest.approx(30.0)
    assert model_error_pct(model, measured, 100.0) == pytest.approx(30.0)
    model[3] += 40.0
    assert model_error_pct(measured, model, 100.0) == pytest.approx(45.0)
    assert model_error_pct(model, measured, 100.0) == pytest.approx(45.0)


@pytest.mark.parametrize("measured, model, step", [
    ([1.0] * 40, [1.0] * 39, 100.0),
    ([1.0] * 39, [1.0] * 39, 100.0),
    ([1.0] * 60, [1.0] * 60, 100.0),
    ([], [], 100.0),
    ([1.0] * 40, [float("nan")] * 40, 100.0),
    ([float("inf")] + [1.0] * 39, [1.0] * 40, 100.0),
    ([1.0] * 40, [1.0] * 40, 0.0),
    (["a"] * 40, [1.0] * 40, 100.0),
])
def test_model_error_refused(measured, model, step):
    with pytest.raises(MeasureError):
        model_error_pct(measured, model, step)


# REF placement

def test_next_edge_known_answer():
    assert next_edge(1.579 * NS, 2.005 * NS, 2.715 * NS) == pytest.approx(3.584 * NS, abs=1e-16)


def test_next_edge_already_late():
    assert next_edge(3.0 * NS, 2.0 * NS, 2.5 * NS) == pytest.approx(3.0 * NS)


@pytest.mark.parametrize("last, period, earliest", [
    (1 * NS, 0.0, 3 * NS), (1 * NS, -2 * NS, 3 * NS), (float("nan"), 2 * NS, 3 * NS), ("1n", 2 * NS, 3 * NS)])
def test_next_edge_refused(last, period, earliest):
    with pytest.raises(MeasureError):
        next_edge(last, period, earliest)


# Whole chain from a table

def test_chain_from_table(tmp_path):
    rises, t, ref, fb = run_pair(100 * PS)
    write_wrdata(tmp_path / "loop.txt", t, [ref, fb])
    table = read_wrdata(tmp_path / "loop.txt", ["v(ref)", "v(fb)"])
    reached(table["v(ref)"][0], 80 * NS, 1 * PS)
    errors = phase_errors(*table["v(ref)"], *table["v(fb)"], LEVEL)
    locked, static, worst = lock_figures(errors, True)
    assert (locked, static, worst) == (0, pytest.approx(100 * PS, abs=0.01 * PS),
                                       pytest.approx(100 * PS, abs=0.01 * PS))
    assert frequency(*table["v(fb)"], LEVEL) == pytest.approx(500e6, rel=1e-6)


# The first count at which a run has settled

def test_settled_at_the_first_count():
    # 9 ps for 30 errors, then 0: the two windows first agree within 2 ps at count 66,
    # where the earlier window holds four of the 9 ps errors (mean 1.8 ps; 2.25 at 65)
    values = [9.0] * 30 + [0.0] * 40
    count, difference = settled_at(errors_from(values))
    assert count == 66
    assert difference == pytest.approx(-1.8e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_at_never(sign):
    values = [sign * 10.0] * 30 + [0.0] * 30
    count, difference = settled_at(errors_from(values))
    assert count is None
    assert difference == pytest.approx(-sign * 5.0e-12)


def test_settled_at_least_forty():
    count, _ = settled_at(errors_from([0.0] * 50))
    assert count == 40
    with pytest.raises(MeasureError):
        settled_at(errors_from([0.0] * 39))
    with pytest.raises(MeasureError):
        settled_at(errors_from([0.0] * 50), least=30)


# the ten-cycle run's count and correction sign

def test_edges_per_period_counts_eight():
    ck = 250 * PS * np.arange(1, 41)                     # 4 GHz
    fb = np.array([0.1, 2.1, 4.1, 6.1, 8.1]) * NS        # 500 MHz
    assert edges_per_period(fb, ck) == [8, 8, 8, 8]


def test_edges_per_period_sees_a_wrong_count():
    ck = 250 * PS * np.arange(1, 41)
    fb = np.array([0.1, 2.1, 3.85, 6.1]) * NS            # a short period of 7 and a long one of 9
    assert edges_per_period(fb, ck) == [8, 7, 9]


def test_edges_per_period_counts_an_edge_at_the_period_end_once():
    ck = np.array([1.0, 2.0, 3.0, 4.0])
    assert edges_per_period([0.0, 2.0, 4.0], ck) == [2, 2]


@pytest.mark.parametrize("fb, ck", [([1.0], [0.5]), ([2.0, 1.0], [1.5]), ([0.0, 1.0], [0.5, 0.2]),
                                    ([0.0, float("nan")], [0.5]), ("ab", [0.5]), ([[0.0, 1.0]], [0.5])])
def test_edges_per_period_refused(fb, ck):
    with pytest.raises(MeasureError):
        edges_per_period(fb, ck)


def test_correction_toward_zero_known_answer():
    # the transistor loop at ff in the clean-clone CI at f3b8b9d, its first ten errors
    errors = [11.50, 14.59, 15.34, 13.77, 9.86, 6.22, 4.12, 3.02, 0.98, 0.64]
    right, slope = correction_toward_zero(errors)
    assert right
    assert slope == pytest.approx(-1.43, abs=0.005)


def test_correction_toward_zero_from_the_other_side():
    assert correction_toward_zero([-12.0, -14.0, -11.0, -9.0, -7.0, -5.0, -3.0])[0]


@pytest.mark.parametrize("errors", [
    [11.5, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0],          # error grows: a wrong sign
    [-11.5, -12.0, -13.0, -14.0, -15.0, -16.0, -17.0],
    [11.5, 30.0, 28.0, 26.0, 24.0, 22.0, 20.0],          # turns, but ends further out than it began
    [11.5, 9.0, 8.0, 8.0, 8.0, 8.0, 8.0],                # stalled: no slope toward zero
])
def test_correction_toward_zero_refuses_a_wrong_or_missing_correction(errors):
    assert not correction_toward_zero(errors)[0]


@pytest.mark.parametrize("errors, tail", [([1.0, 2.0, 3.0], 5), ([0.0, 1, 2, 3, 4, 5], 5),
                                          ([1.0, float("inf"), 2, 3, 4, 5], 5), (["a"] * 6, 5),
                                          ([1.0, 2, 3, 4, 5, 6], 1), ([1.0, 2, 3, 4, 5, 6], True)])
def test_correction_toward_zero_refused(errors, tail):
    with pytest.raises(MeasureError):
        correction_toward_zero(errors, tail)
