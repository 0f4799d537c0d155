import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import ripple  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
VREG = 0.5
VDD = 0.7


# Schedules

def schedule_text(drop=None, extra=""):
    lines = ["ripple stop 1.95e-07", "ripple settle 3e-09", "ripple amplitude 0.01"]
    for band in ("low", "high"):
        start = 3 * NS
        for mhz in (200, 150, 100, 50, 20, 10):
            end = start + 1 / (mhz * 1e6)
            line = f"ripple segment {band} {mhz * 1e6:g} {start:.6g} {end:.6g}"
            if line != drop:
                lines.append(line)
            start = end
    return "\n".join(["Circuit: * run", *lines, extra, "Note: done"]) + "\n"


def test_schedule_reads_twelve_segments():
    stop, settle, segments = ripple.parse_schedule(schedule_text())
    assert stop == pytest.approx(195 * NS)
    assert settle == pytest.approx(3 * NS)
    assert len(segments) == 12
    assert segments[0] == ("low", 200e6, pytest.approx(3 * NS), pytest.approx(8 * NS))
    assert segments[6] == ("high", 200e6, pytest.approx(3 * NS), pytest.approx(8 * NS))
    assert segments[-1] == ("high", 10e6, pytest.approx(94.667 * NS, rel=1e-4), pytest.approx(194.667 * NS, rel=1e-4))


def test_schedule_past_the_stop_fails():
    with pytest.raises(MeasureError):
        ripple.parse_schedule(schedule_text().replace("ripple stop 1.95e-07", "ripple stop 1.9e-07"))


def test_schedule_missing_frequency_fails():
    text = schedule_text()
    line = next(line for line in text.splitlines() if line.startswith("ripple segment high 5e+07"))
    # The segment is gone, so the next one no longer starts where the last ended
    with pytest.raises(MeasureError):
        ripple.parse_schedule(text.replace(line + "\n", ""))


@pytest.mark.parametrize("change", [
    ("ripple stop 1.95e-07\n", ""),
    ("ripple settle 3e-09", "ripple settle 3e-0x"),
    ("ripple segment low 2e+08", "ripple segment middle 2e+08"),
    ("ripple amplitude 0.01", "ripple amplitude"),
])
def test_schedule_garbled_fails(change):
    old, new = change
    text = schedule_text()
    assert old in text
    with pytest.raises(MeasureError):
        ripple.parse_schedule(text.replace(old, new, 1))


def test_schedule_without_lines_fails():
    with pytest.raises(MeasureError):
        ripple.parse_schedule("Circuit: * run\nerror: run stopped at 1e-09 s\n")


# Waveforms

def modulated(times, carrier, segments, swing, reference):
    """A clock at share 0.5 of reference whose frequency is carrier * (1 + m sin(2 pi f t))
    inside each (start, end, f, m) segment, with a phase that stays continuous."""
    phase = np.zeros_like(times)
    step = np.diff(times, prepend=times[0])
    frequency = np.full_like(times, carrier)
    for start, end, ripple_hz, depth in segments:
        inside = (times >= start) & (times < end)
        frequency[inside] = carrier * (1 + depth * np.sin(2 * np.pi * ripple_hz * (times[inside] - start)))
    phase = 2 * np.pi * np.cumsum(frequency * step)
    return reference * 0.5 + swing * 0.5 * np.tanh(4 * np.sin(phase))


def waves_for(segments, ring_depths, clock_depths, carrier=2.5e9, step=1 * PS, stop=None):
    """Each band's ring and CKOUT modulated in that band's segments only."""
    stop = stop or max(end for _, _, _, end in segments)
    t = np.arange(0.0, stop + step / 2, step)
    ripple_hz = np.where(t < 10 * NS, 200e6, 100e6)
    vdd = VDD + 0.01 * np.sin(2 * np.pi * ripple_hz * t)
    waves = {"vref": (t, 0.52 + 5e-5 * np.sin(2 * np.pi * ripple_hz * t)), "vdd": (t, vdd)}
    for band in ("low", "high"):
        vreg = VREG + 1e-4 * np.sin(2 * np.pi * ripple_hz * t)
        ring_segments = [(start, end, f, depth) for (name, f, start, end), depth
                         in zip(segments, ring_depths) if name == band]
        clock_segments = [(start, end, f, depth) for (name, f, start, end), depth
                          in zip(segments, clock_depths) if name == band]
        waves[f"drive_{band}"] = (t, modulated(t, carrier, ring_segments, VREG, vreg))
        waves[f"ckout_{band}"] = (t, modulated(t, carrier, clock_segments, VDD, vdd))
        waves[f"vreg_{band}"] = (t, vreg)
    return waves


SEGMENTS = [("low", 200e6, 0.0, 10 * NS), ("high", 100e6, 10 * NS, 30 * NS)]


def sinc(ripple_hz, carrier=2.5e9):
    """Period-by-period reading of a sine of frequency: averaging over one period."""
    x = math.pi * ripple_hz / carrier
    return math.sin(x) / x


def test_known_deviation_at_ring_and_ckout():
    waves = waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3))
    values = ripple.figures(waves, 30 * NS, 2 * NS, SEGMENTS)
    assert values["lo200_pct"] == pytest.approx(0.1 * sinc(200e6), rel=0.02)
    assert values["hi100_pct"] == pytest.approx(0.2 * sinc(100e6), rel=0.02)
    assert values["ck_lo200_pct"] == pytest.approx(0.3 * sinc(200e6), rel=0.02)
    assert values["ck_hi100_pct"] == pytest.approx(0.15 * sinc(100e6), rel=0.02)
    assert values["dev_max_pct"] == pytest.approx(values["hi100_pct"])
    assert values["ckout_dev_max_pct"] == pytest.approx(values["ck_lo200_pct"])
    assert values["raw_max_pct"] >= values["dev_max_pct"] * 0.95
    assert values["noise_pct"] < 0.005
    assert values["vreg_lo200_mv"] == pytest.approx(0.1, rel=0.02)
    assert values["vref_200_mv"] == pytest.approx(0.05, rel=0.02)
    assert values["vref_100_mv"] == pytest.approx(0.05, rel=0.02)
    assert values["psrr_min_db"] == pytest.approx(40.0, abs=0.2)


def test_worst_in_both_orders():
    first = ripple.figures(waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3)), 30 * NS, 2 * NS, SEGMENTS)
    second = ripple.figures(waves_for(SEGMENTS, (2e-3, 1e-3), (1.5e-3, 3e-3)), 30 * NS, 2 * NS, SEGMENTS)
    assert first["dev_max_pct"] == pytest.approx(0.2 * sinc(100e6), rel=0.02)
    assert second["dev_max_pct"] == pytest.approx(0.2 * sinc(200e6), rel=0.02)
    assert first["ckout_dev_max_pct"] == pytest.approx(0.3 * sinc(200e6), rel=0.02)
    assert second["ckout_dev_max_pct"] == pytest.approx(0.3 * sinc(100e6), rel=0.02)


@pytest.mark.parametrize("edge, offset", [("rise", 0.0), ("fall", 0.3)])
def test_edges_of_each_sense(edge, offset):
    # 30 % duty: each rising crossing comes 0.3 of a period before the falling one
    t = np.arange(0.0, 10 * NS, 1 * PS)
    period = 400 * PS
    v = np.where((t / period) % 1.0 < 0.3, VREG, 0.0)
    v = np.convolve(v, np.ones(10) / 10, mode="same")
    edges = ripple.crossings(t, v, np.full_like(t, VREG), edge)
    assert edges.size >= 20
    # the smoothing centres each crossing on its step
    place = (edges[2:-2] / period - offset) % 1.0
    assert np.all(np.minimum(place, 1 - place) < 0.01)


def test_edge_threshold_follows_the_reference():
    t = np.arange(0.0, 2 * NS, 1 * PS)
    v = 0.3 * (t / (2 * NS))
    edges = ripple.crossings(t, v, np.full_like(t, 0.2), "rise")
    assert edges == pytest.approx([2 * NS / 3], abs=0.01 * PS)
    assert ripple.crossings(t, v, np.full_like(t, 0.2), "fall").size == 0
    with pytest.raises(MeasureError):
        ripple.crossings(t, v, np.full_like(t, 0.2), "both")


def test_fit_known_amplitude_and_noise_floor():
    rng = np.random.default_rng(7)
    times = np.arange(0, 100 * NS, 0.4 * NS)
    values = 2.5e9 * (1 + 4e-4 * np.cos(2 * np.pi * 10e6 * times + 0.3))
    noisy = values + 2.5e9 * 2e-4 * rng.standard_normal(times.size)
    offset, amplitude, rms, sigma = ripple.sine_fit(times, noisy, 10e6)
    assert offset == pytest.approx(2.5e9, rel=1e-4)
    assert amplitude / offset == pytest.approx(4e-4, rel=0.1)
    assert rms / offset == pytest.approx(2e-4, rel=0.15)
    assert sigma / offset < 5e-5


def test_step_pattern_is_not_counted_as_noise():
    # a period error repeating every 4 periods, as a fixed step against a 4.6 GHz cycle gives
    times = np.arange(0, 17 * NS, 217 * PS)
    pattern = 6e-4 * np.cos(np.pi / 2 * np.arange(times.size) + 0.4)
    values = 4.6e9 * (1 + 8e-4 * np.sin(2 * np.pi * 50e6 * times) + pattern)
    offset, amplitude, rms, sigma = ripple.sine_fit(times, values, 50e6)
    assert rms / offset > 4e-4
    assert sigma / offset < ripple.RESOLUTION
    # what does leak into the fit stays within its own standard error
    assert abs(amplitude / offset - 8e-4) < 3 * sigma / offset


def test_slow_noise_is_counted():
    rng = np.random.default_rng(11)
    times = np.arange(0, 17 * NS, 217 * PS)
    walk = np.cumsum(rng.standard_normal(times.size)) * 1e-4
    values = 4.6e9 * (1 + 8e-4 * np.sin(2 * np.pi * 50e6 * times) + walk)
    offset, amplitude, rms, sigma = ripple.sine_fit(times, values, 50e6)
    assert sigma / offset > ripple.RESOLUTION


def test_fit_ignores_drift():
    times = np.arange(0, 20 * NS, 0.4 * NS)
    values = 2.5e9 * (1 + 5e-4 * (times / (20 * NS)) + 1e-4 * np.sin(2 * np.pi * 50e6 * times))
    offset, amplitude, rms, sigma = ripple.sine_fit(times, values, 50e6)
    assert amplitude / offset == pytest.approx(1e-4, rel=0.02)


def test_noisy_edges_fail_resolution():
    rng = np.random.default_rng(3)
    waves = waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3))
    t, drive = waves["drive_high"]
    # 2 ps of random edge shift: steps of the waveform at random places
    jitter = np.convolve(rng.standard_normal(t.size), np.ones(200) / 200, mode="same")
    waves["drive_high"] = (t, np.interp(t + 30 * PS * jitter, t, drive))
    with pytest.raises(MeasureError, match="resolve"):
        ripple.figures(waves, 30 * NS, 2 * NS, SEGMENTS)


def test_noisy_ckout_is_printed_with_its_fit_error():
    rng = np.random.default_rng(5)
    waves = waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3))
    t, ckout = waves["ckout_high"]
    jitter = np.convolve(rng.standard_normal(t.size), np.ones(200) / 200, mode="same")
    waves["ckout_high"] = (t, np.interp(t + 30 * PS * jitter, t, ckout))
    values = ripple.figures(waves, 30 * NS, 2 * NS, SEGMENTS)
    assert values["ckout_fit_error_pct"] > 100 * ripple.RESOLUTION
    assert values["fit_error_pct"] < 100 * ripple.RESOLUTION
    assert values["dev_max_pct"] == pytest.approx(0.2 * sinc(100e6), rel=0.02)


def test_too_few_periods_fail():
    short = [("low", 200e6, 0.0, 3 * NS)]
    waves = waves_for(short, (1e-3,), (1e-3,))
    with pytest.raises(MeasureError):
        ripple.figures(waves, 3 * NS, 0.5 * NS, short)


def test_run_short_of_stop_fails():
    waves = waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3), stop=25 * NS)
    with pytest.raises(MeasureError):
        ripple.figures(waves, 30 * NS, 2 * NS, SEGMENTS)


def test_missing_edge_fails():
    waves = waves_for(SEGMENTS, (1e-3, 2e-3), (3e-3, 1.5e-3))
    t, drive = waves["drive_low"]
    held = drive.copy()
    gap = (t > 5 * NS) & (t < 5.5 * NS)
    held[gap] = 0.0
    waves["drive_low"] = (t, held)
    with pytest.raises(MeasureError):
        ripple.figures(waves, 30 * NS, 2 * NS, SEGMENTS)


# Command

def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "ripple.py")], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_post_without_waves_fails(tmp_path):
    (tmp_path / "run.log").write_text(schedule_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert "dev_max_pct" not in done.stdout


def test_post_with_garbled_waves_fails(tmp_path):
    (tmp_path / "run.log").write_text(schedule_text())
    (tmp_path / "ripple_waves.txt").write_text(" 0 0.1 0 0.2 0 0.5 0 0.1 0 0.2 0 0.5 0 0.52 0 0.7\n 1e-12 x 1e-12 0.2\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "dev_max_pct" not in done.stdout


def test_post_without_log_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
