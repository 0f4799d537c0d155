import math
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
CARRIERS = {"low": 2.0e9, "high": 4.4e9}
PLAN = ripple.schedule()


# Tones and schedule

def test_second_order_products_miss_every_tone():
    multiples = set(ripple.MULTIPLES)
    for a in multiples:
        for b in multiples:
            assert a + b not in multiples
            assert abs(a - b) not in multiples


def test_tones_span_the_specification():
    frequencies = ripple.tones()
    assert frequencies[-1] == pytest.approx(200e6)
    assert frequencies[0] == pytest.approx(9.524e6, rel=1e-3)
    assert max(np.diff(frequencies)) == pytest.approx(19.05e6, rel=1e-3)


def test_sum_of_tones_peaks_low_and_starts_from_zero():
    peak = ripple.multitone_peak()
    assert 3.4 < peak < 3.46
    # tones in phase reach the sum of their amplitudes
    assert ripple.multitone_peak(phases=(math.pi / 2,) * len(ripple.MULTIPLES)) == pytest.approx(11)
    zero = ripple.multitone_zero()
    assert abs(float(ripple.multitone(zero))) < 1e-6
    assert float(ripple.multitone(zero + 1 * PS)) > 0


def test_schedule_holds_whole_periods():
    single = (PLAN["single_end"] - PLAN["single_start"]) * ripple.SINGLE
    assert single == pytest.approx(round(single), abs=1e-9)
    assert (PLAN["stop"] - PLAN["window_from"]) * ripple.BASE == pytest.approx(1.0)
    assert PLAN["window_start"] == pytest.approx(PLAN["single_end"])


# Folds of the step's pattern

def test_folds_known_answer():
    # 4.6 GHz at 4 ps: 54.348 steps a cycle, so the fundamental folds to 0.348 of the ring
    found = ripple.folds(4.6e9, 4 * PS)
    assert found[0] == pytest.approx(0.34783 * 4.6e9, rel=1e-4)
    assert found[1] == pytest.approx(0.30435 * 4.6e9, rel=1e-4)
    assert found[2] == pytest.approx(0.04348 * 4.6e9, rel=1e-3)
    assert len(found) == ripple.HARMONICS


def test_fold_on_a_tone_is_refused():
    # 50 steps a cycle plus 200 MHz worth of a cycle
    ring = 4e9
    step = 1 / (ring * (50 + 200e6 / ring))
    assert ripple.folds(ring, step)[0] == pytest.approx(200e6, rel=1e-6)
    with pytest.raises(MeasureError, match="folds"):
        ripple.refuse_folds(ring, step, ripple.tones(), ripple.BASE, "ring")
    ripple.refuse_folds(ring, 1 / (ring * 50.3), ripple.tones(), ripple.BASE, "ring")


def test_fold_with_bad_input_fails():
    with pytest.raises(MeasureError):
        ripple.folds(0.0, 4 * PS)
    with pytest.raises(MeasureError):
        ripple.folds(4e9, -1 * PS)


def test_step_choice_clears_every_fold():
    step, margin = ripple.choose_step(CARRIERS, PLAN, ripple.steps("tt"))
    assert margin > 1
    for ring in CARRIERS.values():
        ripple.refuse_folds(ring, step, ripple.tones(), ripple.BASE, "ring")
        ripple.refuse_folds(ring, step, (ripple.SINGLE,), 1 / 15e-9, "ring")


def test_step_choice_in_both_orders():
    # the first step folds onto 200 MHz in the highest band, the second does not
    ring = 4.4e9
    bad = 1 / (ring * (55 + 200e6 / ring))
    good = 1 / (ring * 55.4)
    assert ripple.choose_step({"high": ring}, PLAN, (bad, good))[0] == good
    assert ripple.choose_step({"high": ring}, PLAN, (good, bad))[0] == good


def test_candidate_steps_by_process():
    for process, top in (("tt", 4 * PS), ("ss", 4 * PS), ("ff", 2 * PS)):
        candidates = ripple.steps(process)
        assert candidates[0] == pytest.approx(top, rel=1e-9)
        assert candidates[-1] == pytest.approx(0.9875 * top, rel=1e-9)
        assert list(candidates) == sorted(candidates, reverse=True)
    with pytest.raises(MeasureError):
        ripple.steps("")


def test_step_choice_without_a_clear_step_fails():
    ring = 4.4e9
    bad = 1 / (ring * (55 + 200e6 / ring))
    with pytest.raises(MeasureError):
        ripple.choose_step({"high": ring}, PLAN, (bad,))
    with pytest.raises(MeasureError):
        ripple.choose_step({}, PLAN, ripple.steps("tt"))


# Fits

def test_tone_fit_known_amplitudes():
    times = np.arange(0, 105 * NS, 0.2 * NS)
    frequencies = ripple.tones()
    depths = [1e-4 * (k + 1) for k in range(len(frequencies))]
    values = 3e9 * (1 + 2e-4 * (times / times[-1]) + sum(
        d * np.sin(2 * np.pi * f * times + k) for k, (d, f) in enumerate(zip(depths, frequencies))))
    offset, amplitudes, rms, sigmas = ripple.tone_fit(times, values, frequencies)
    assert offset == pytest.approx(3e9 * (1 + 1e-4), rel=1e-6)
    assert np.array(amplitudes) / offset == pytest.approx(depths, rel=2e-3)
    assert max(sigmas) / offset < 1e-6


def test_tone_fit_counts_slow_noise():
    rng = np.random.default_rng(11)
    times = np.arange(0, 105 * NS, 217 * PS)
    walk = np.cumsum(rng.standard_normal(times.size)) * 1e-4
    values = 4.6e9 * (1 + 3e-4 * np.sin(2 * np.pi * 200e6 * times) + walk)
    _, _, _, sigmas = ripple.tone_fit(times, values, ripple.tones())
    assert max(sigmas) / 4.6e9 > ripple.RESOLUTION


def test_step_pattern_is_not_counted_as_noise():
    # a period error repeating every 4 periods, as a fixed step against a 4.6 GHz cycle gives
    times = np.arange(0, 105 * NS, 217 * PS)
    pattern = 6e-4 * np.cos(np.pi / 2 * np.arange(times.size) + 0.4)
    values = 4.6e9 * (1 + 3e-4 * np.sin(2 * np.pi * 200e6 * times) + pattern)
    offset, amplitudes, rms, sigmas = ripple.tone_fit(times, values, ripple.tones())
    assert rms / offset > 4e-4
    assert max(sigmas) / offset < ripple.RESOLUTION
    assert amplitudes[-1] / offset == pytest.approx(3e-4, abs=3 * sigmas[-1] / offset)


@pytest.mark.parametrize("change", ["nan", "shape", "few", "short", "none"])
def test_tone_fit_bad_input_fails(change):
    times = np.arange(0, 105 * NS, 0.2 * NS)
    values = np.full_like(times, 3e9)
    frequencies = ripple.tones()
    if change == "nan":
        values[10] = np.nan
    elif change == "shape":
        values = values[:-1]
    elif change == "few":
        times, values = times[:20], values[:20]
    elif change == "short":
        times, values = times[:200], values[:200]
    elif change == "none":
        frequencies = ()
    with pytest.raises(MeasureError):
        ripple.tone_fit(times, values, frequencies)


def test_agreement_of_single_tone_and_window():
    ripple.agree(3.0e-4, 3.0e-4 + 0.9 * ripple.RESOLUTION, "ring")
    ripple.agree(3.0e-4 + 0.9 * ripple.RESOLUTION, 3.0e-4, "ring")
    with pytest.raises(MeasureError, match="apart"):
        ripple.agree(3.0e-4, 3.0e-4 + 1.1 * ripple.RESOLUTION, "ring")
    with pytest.raises(MeasureError, match="apart"):
        ripple.agree(3.0e-4 + 1.1 * ripple.RESOLUTION, 3.0e-4, "ring")


# Waveforms

def stimulus(t, plan):
    """The deck's ripple in units of one tone."""
    unit = np.zeros_like(t)
    if plan.get("single_start") is not None:
        inside = (t >= plan["single_start"]) & (t < plan["single_end"])
        unit[inside] = np.sin(2 * np.pi * ripple.SINGLE * (t[inside] - plan["single_start"]))
    inside = t >= plan["window_start"]
    unit[inside] = ripple.multitone(t[inside] - plan["window_start"] + ripple.multitone_zero())
    return unit


def modulation(t, plan, depths, single):
    """Relative frequency deviation: depths[k] at tone k in the window, single on its own."""
    m = np.zeros_like(t)
    if plan.get("single_start") is not None:
        inside = (t >= plan["single_start"]) & (t < plan["single_end"])
        m[inside] = single * np.sin(2 * np.pi * ripple.SINGLE * (t[inside] - plan["single_start"]))
    inside = t >= plan["window_start"]
    u = t[inside] - plan["window_start"] + ripple.multitone_zero()
    m[inside] = sum(d * np.sin(2 * np.pi * k * ripple.BASE * u + phase)
                    for d, k, phase in zip(depths, ripple.MULTIPLES, ripple.PHASES))
    return m


def clock(t, carrier, m, swing, reference):
    phase = 2 * np.pi * np.cumsum(carrier * (1 + m) * np.diff(t, prepend=t[0]))
    return reference * 0.5 + swing * 0.5 * np.tanh(4 * np.sin(phase))


def depths_rising(top):
    return [top * (0.3 + 0.7 * k / ripple.MULTIPLES[-1]) for k in ripple.MULTIPLES]


def waves_for(ring, ckout, single=None, plan=PLAN, step=1 * PS, stop=None):
    """ring and ckout: per band, the depth at 200 MHz, the others falling with frequency."""
    stop = stop or plan["stop"]
    t = np.arange(0.0, stop + step / 2, step)
    unit = stimulus(t, plan)
    vdd = VDD + 0.01 * unit
    waves = {"vref": (t, 0.52 + 5e-5 * unit), "vdd": (t, vdd)}
    for band in ripple.BANDS:
        vreg = VREG + 1e-4 * unit
        depth = ring.get(band, 0.0)
        ring_m = modulation(t, plan, depths_rising(depth), depth if single is None else single[band])
        clock_m = modulation(t, plan, depths_rising(ckout.get(band, 0.0)), ckout.get(band, 0.0))
        waves[f"drive_{band}"] = (t, clock(t, CARRIERS[band], ring_m, VREG, vreg))
        waves[f"ckout_{band}"] = (t, clock(t, CARRIERS[band], clock_m, VDD, vdd))
        waves[f"vreg_{band}"] = (t, vreg)
    return waves


def sinc(ripple_hz, carrier):
    """Period-by-period reading of a sine of frequency: averaging over one period."""
    x = math.pi * ripple_hz / carrier
    return math.sin(x) / x


STEP = ripple.choose_step(CARRIERS, PLAN, ripple.steps("tt"))[0]


def test_known_deviation_at_ring_and_ckout():
    waves = waves_for({"low": 2e-4, "high": 3e-4}, {"low": 5e-4, "high": 4e-4})
    values = ripple.figures(waves, PLAN, STEP)
    assert values["high_200p0_pct"] == pytest.approx(0.03 * sinc(200e6, 4.4e9), rel=0.02)
    assert values["high_single_200p0_pct"] == pytest.approx(0.03 * sinc(200e6, 4.4e9), rel=0.02)
    assert values["low_9p5_pct"] == pytest.approx(0.02 * (0.3 + 0.7 / 21), rel=0.02)
    assert values["ck_low_200p0_pct"] == pytest.approx(0.05 * sinc(200e6, 2e9), rel=0.02)
    assert values["dev_max_pct"] == pytest.approx(values["high_200p0_pct"], rel=0.01)
    assert values["ckout_dev_max_pct"] == pytest.approx(0.05 * sinc(200e6, 2e9), rel=0.02)
    assert values["single_max_pct"] == pytest.approx(values["high_single_200p0_pct"])
    assert values["fit_error_pct"] < 0.001
    assert values["vreg_low_200p0_mv"] == pytest.approx(0.1, rel=0.02)
    assert values["vref_200p0_mv"] == pytest.approx(0.05, rel=0.02)
    assert values["psrr_min_db"] == pytest.approx(40.0, abs=0.2)
    assert values["ring_high_window_mhz"] == pytest.approx(4400, rel=1e-4)


def test_worst_in_both_orders():
    first = ripple.figures(waves_for({"low": 2e-4, "high": 3e-4}, {"low": 5e-4, "high": 4e-4}), PLAN, STEP)
    second = ripple.figures(waves_for({"low": 3e-4, "high": 2e-4}, {"low": 4e-4, "high": 5e-4}), PLAN, STEP)
    assert first["dev_max_pct"] == pytest.approx(0.03 * sinc(200e6, 4.4e9), rel=0.02)
    assert second["dev_max_pct"] == pytest.approx(0.03 * sinc(200e6, 2e9), rel=0.02)
    assert first["ckout_dev_max_pct"] == pytest.approx(0.05 * sinc(200e6, 2e9), rel=0.02)
    assert second["ckout_dev_max_pct"] == pytest.approx(0.05 * sinc(200e6, 4.4e9), rel=0.02)


def test_single_tone_apart_from_window_fails():
    waves = waves_for({"low": 2e-4, "high": 3e-4}, {}, single={"low": 2e-4, "high": 3e-4 + 2 * ripple.RESOLUTION})
    with pytest.raises(MeasureError, match="apart"):
        ripple.figures(waves, PLAN, STEP)


def test_fold_on_a_tone_fails_the_run():
    ring = CARRIERS["high"]
    step = 1 / (ring * (55 + 100e6 / ring))
    waves = waves_for({"low": 2e-4, "high": 3e-4}, {})
    with pytest.raises(MeasureError, match="folds"):
        ripple.figures(waves, PLAN, step)


def test_control_reads_zero_and_a_tone_fails_it():
    quiet = waves_for({}, {})
    values = ripple.figures(quiet, PLAN, STEP, control=True)
    assert values["control_max_pct"] < 100 * ripple.RESOLUTION / 30
    # the control's tones never take the names of the ripple run's
    assert "high_200p0_pct" not in values and "control_high_200p0_pct" in values
    loud = waves_for({"high": ripple.RESOLUTION / 2}, {})
    with pytest.raises(MeasureError, match="control"):
        ripple.figures(loud, PLAN, STEP, control=True)


def test_run_short_of_stop_fails():
    waves = waves_for({"low": 2e-4, "high": 3e-4}, {}, stop=PLAN["stop"] - 2 * NS)
    with pytest.raises(MeasureError, match="short"):
        ripple.figures(waves, PLAN, STEP)


def test_missing_edge_fails():
    waves = waves_for({"low": 2e-4, "high": 3e-4}, {})
    t, drive = waves["drive_low"]
    held = drive.copy()
    held[(t > 50 * NS) & (t < 51.6 * NS)] = 0.0
    waves["drive_low"] = (t, held)
    with pytest.raises(MeasureError, match="missing edge"):
        ripple.figures(waves, PLAN, STEP)


def test_probe_frequency_known_answer():
    t = np.arange(0.0, ripple.PROBE_STOP, 1 * PS)
    waves = {"vdd": (t, np.full_like(t, VDD))}
    for band, carrier in CARRIERS.items():
        waves[f"drive_{band}"] = (t, clock(t, carrier, np.zeros_like(t), VREG, np.full_like(t, VREG)))
        waves[f"vreg_{band}"] = (t, np.full_like(t, VREG))
    found = ripple.probe_frequencies(waves)
    assert found["low"] == pytest.approx(2.0e9, rel=1e-6)
    assert found["high"] == pytest.approx(4.4e9, rel=1e-6)


# Decks and logs

def test_drivers_set_mid_code_and_both_bands():
    lines = ripple.drivers()
    high = {line.split()[4]: line.split()[3] for line in lines if line.startswith("X")}
    # a bit is high where its inverter's input is grounded
    assert [high[f"L{k}"] for k in range(8)] == ["0"] + ["VDD"] * 7
    assert [high[f"H{k}"] for k in range(8)] == ["0"] * 8
    assert [high[f"D{k}"] for k in range(8)] == ["VDD"] * 7 + ["0"]


def test_run_values_read_and_missing_fail():
    values = ripple.run_values("x\nripple_stop = 1.31e-07\nripple_points = 32758\n")
    assert values == {"stop": pytest.approx(1.31e-7), "points": 32758}
    with pytest.raises(MeasureError):
        ripple.run_values("ripple_stop = 1.31e-07\n")
    with pytest.raises(MeasureError):
        ripple.run_values("ripple_stop = nan\nripple_points = 3\n")
    with pytest.raises(MeasureError):
        ripple.run_values("ripple_stop = 1.3e-07x\nripple_points = 3\n")
