import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.jitter import (NOISE_FREQUENCIES_HZ, JitterError, block_shares, cycle_mean, frequency_grid,  # noqa: E402
                          integrate_rms, ring_timing_psd, sampled_white_psd,
                          isf_from_shifts, logic_gains, loop_figures, node_noise,
                          operating_point, phase_noise_dbc, phase_shifts, read_ascii_raw,
                          timing_psd_from_dbc, transfers, worst_case, SOURCES)

PS = 1e-12
REF = 500e6


# Integration

def test_flat_floor_integrates_to_known_rms():
    # -100 dBc/Hz from 1 to 250 MHz at 4 GHz: sqrt(2 * 1e-10 * 249e6) / (2 pi 4e9) = 8.880 ps
    f = frequency_grid(1e6, 250e6, 200)
    psd = timing_psd_from_dbc(np.full_like(f, -100.0), 4e9)
    expected = math.sqrt(2 * 1e-10 * 249e6) / (2 * math.pi * 4e9)
    assert integrate_rms(f, psd) == pytest.approx(expected, rel=1e-6)
    assert expected / PS == pytest.approx(8.880, abs=0.001)


def test_dbc_round_trip():
    psd = timing_psd_from_dbc(np.linspace(-120, -90, 20), 2e9)
    assert phase_noise_dbc(psd, 2e9) == pytest.approx(np.linspace(-120, -90, 20))


def test_integration_refuses_bad_spectra():
    f = frequency_grid(1e6, 250e6, 10)
    with pytest.raises(JitterError):
        integrate_rms(f, -np.ones_like(f))
    with pytest.raises(JitterError):
        integrate_rms(f[::-1], np.ones_like(f))
    with pytest.raises(JitterError):
        integrate_rms(f, np.full_like(f, np.nan))
    with pytest.raises(JitterError):
        integrate_rms(f, np.ones(3))


# Loop transfers

def _white_through(gain, which):
    # white timing noise of variance 1 a sample, one-sided over 0..fref/2
    f = np.linspace(1.0, REF / 2, 200001)
    low, high = transfers(f, gain, 0.0, latency=0)
    shape = low if which == "low" else high
    return integrate_rms(f, 2 / REF * shape) ** 2


def test_first_order_loop_passes_known_share_of_white_noise():
    # With no integral and no latency H = G / (1 + G - z^-1): h[n] = G/(1+G) (1+G)^-n,
    # so the share of white noise through H is sum h^2 = G / (G + 2), and through 1 - H
    # it is 1 - 2 h[0] + sum h^2.
    gain = 0.25
    assert _white_through(gain, "low") == pytest.approx(gain / (gain + 2), rel=1e-3)
    assert _white_through(gain, "high") == pytest.approx(1 - 2 * gain / (1 + gain) + gain / (gain + 2),
                                                         rel=1e-3)


def test_loop_bandwidth_follows_gain():
    # a small-gain first-order loop has its -3 dB point at G fref / (2 pi)
    bandwidth, peaking = loop_figures(0.05, 0.0, latency=0)
    assert bandwidth == pytest.approx(0.05 * REF / (2 * math.pi), rel=0.05)
    assert peaking == pytest.approx(0.0, abs=0.01)
    wide, _ = loop_figures(0.10, 0.0, latency=0)
    assert wide == pytest.approx(2 * bandwidth, rel=0.08)


def test_transfers_are_complementary_at_low_and_high_offsets():
    low, high = transfers(np.array([1e5, 249e6]), 0.26, 0.025)
    assert low[0] == pytest.approx(1.0, abs=1e-3)
    assert high[0] < 1e-4
    assert high[1] > 0.5


def test_logic_gains_from_the_rtl(tmp_path):
    gains = logic_gains()
    assert gains["kp"] > 0 and gains["ki"] > 0 and gains["ring_gain"] > 0
    (tmp_path / "sadring_acquisition.sv").write_text(
        "parameter int PRESET_KP = 16,\nparameter int PRESET_KI = 26,\nparameter int GAIN_NOMINAL = 64,\n")
    gains = logic_gains(tmp_path)
    assert gains == {"kp": 1.0, "ki": 26 / 1024, "ring_gain": 0.25}
    (tmp_path / "sadring_acquisition.sv").write_text("parameter int PRESET_KP = 16,\n")
    with pytest.raises(JitterError):
        logic_gains(tmp_path)


# Impulse sensitivity

def _edges(period, kicks, shift_of, start=0.0, stop=None, offsets=(0.0, 0.37)):
    stop = stop if stop is not None else kicks[-1] + 6 * period
    classes = []
    for offset in offsets:
        times = np.arange(start + offset * period, stop, period)
        for k in kicks:
            times = np.where(times > k, times + shift_of(k), times)
        classes.append(times)
    return classes


def test_phase_shift_extraction_known_answer():
    period = 250 * PS
    kicks = np.array([2e-9 + k * 4 * period + (k / 20) * period for k in range(20)])
    phase_of = {k: ((k - 0.0) / period) % 1 for k in kicks}

    def shift_of(k):
        # cumulative: each kick moves every later edge by its own shift
        return 0.5 * PS * math.sin(2 * math.pi * phase_of[k]) + 0.1 * PS

    # the fit must undo the cumulative shifts
    classes = []
    for offset in (0.0, 0.37, 0.61):
        times = np.arange(offset * period, kicks[-1] + 6 * period, period)
        for k in kicks:
            times = np.where(times > k, times + shift_of(k), times)
        classes.append(times)
    phases, shifts, fitted = phase_shifts(classes, kicks, period * 1.02)
    assert fitted == pytest.approx(period, rel=1e-9)
    expected = np.array([shift_of(k) for k in kicks])
    assert shifts == pytest.approx(expected, abs=1e-16)
    # the kicks drift a little in phase, as the shifts accumulate
    assert phases[0] == pytest.approx(phase_of[kicks[0]], abs=0.01)
    assert phases[10] == pytest.approx((phase_of[kicks[10]] - sum(expected[:10]) / period) % 1, abs=1e-6)


def test_late_edges_give_negative_sensitivity():
    period = 250 * PS
    kicks = np.array([1e-9 + k * 4 * period for k in range(3)])
    classes = _edges(period, kicks, lambda k: +0.4 * PS)
    _, shifts, fitted = phase_shifts(classes, kicks, period)
    assert np.all(shifts > 0)
    gamma = isf_from_shifts(shifts, fitted, 1e-15)
    # 0.4 ps late at 250 ps is -0.01 rad a femtocoulomb
    assert gamma == pytest.approx(np.full(3, -2 * math.pi * 0.4 / 250 / 1e-15), rel=1e-6)


def test_extra_edge_fails():
    period = 250 * PS
    kicks = np.array([1e-9 + k * 4 * period for k in range(3)])
    classes = _edges(period, kicks, lambda k: 0.2 * PS)
    classes[0] = np.sort(np.append(classes[0], kicks[1] + 2.5 * period + 0.4 * period))
    with pytest.raises(JitterError):
        phase_shifts(classes, kicks, period)


def test_kicks_too_close_fail():
    period = 250 * PS
    kicks = np.array([1e-9 + k * 1.2 * period for k in range(3)])
    classes = _edges(period, kicks, lambda k: 0.2 * PS)
    with pytest.raises(JitterError):
        phase_shifts(classes, kicks, period)


def test_cycle_mean_of_uneven_samples():
    phases = np.array([0.0, 0.1, 0.3, 0.45, 0.6, 0.8, 0.9])
    assert cycle_mean(phases, np.full(7, 3.0)) == pytest.approx(3.0)
    dense = np.linspace(0, 1, 400, endpoint=False)
    assert cycle_mean(dense[::-1], np.sin(2 * math.pi * dense[::-1]) ** 2) == pytest.approx(0.5, rel=1e-4)


# Operating point

def _params():
    grid = [0.45, 0.48, 0.51, 0.54, 0.57]
    # band b: f = (1.6 + 0.3 b) GHz * exp(3 (V - 0.45))
    table = [[(1.6 + 0.3 * b) * math.exp(3 * (v - 0.45)) for v in grid] for b in range(8)]
    return {"dco_vreg_v": grid, "dco_f_ghz": table, "dac_vrefl_v": 0.45, "dac_vrefh_v": 0.578}


def test_operating_point_picks_the_band_nearest_mid_code():
    op = operating_point(_params(), 8)
    # mid-code VREG 0.514 V: band b needs V = 0.45 + ln(4 / (1.6 + 0.3 b)) / 3
    needs = [0.45 + math.log(4 / (1.6 + 0.3 * b)) / 3 for b in range(8)]
    best = min((b for b in range(8) if 0.45 <= needs[b] <= 0.578), key=lambda b: abs(needs[b] - 0.514))
    assert op["band"] == best
    assert op["vreg_v"] == pytest.approx(needs[best], abs=2e-3)
    assert op["vreg_sensitivity_per_v"] == pytest.approx(3.0, rel=1e-3)
    assert op["code_gain"] == pytest.approx(3.0 * 0.128 / 256, rel=1e-3)


def test_operating_point_out_of_range_fails():
    params = _params()
    params["dco_f_ghz"] = [[x / 3 for x in row] for row in params["dco_f_ghz"]]
    with pytest.raises(JitterError):
        operating_point(params, 8)
    del params["dac_vrefh_v"]
    with pytest.raises(JitterError):
        operating_point(params, 4)


def test_worst_ratio_in_both_orders():
    small = {"rms_ps": 1.0, "sources_ps": {name: 0.5 for name in SOURCES}}
    large = {"rms_ps": 2.0, "sources_ps": {name: 0.2 for name in SOURCES}}
    assert worst_case({4: small, 8: large})["worst_ratio"] == 8
    assert worst_case({4: large, 8: small})["worst_ratio"] == 4
    assert worst_case({4: large, 8: small})["rj_rms_ps"] == 2.0
    assert worst_case({4: large, 8: small})["tdc_ps"] == 0.5
    with pytest.raises(JitterError):
        worst_case({})


# .noise output

FREQUENCIES = (1e6, 1e7, 1e8, 1e9)


def _raw(vectors, points=4, cut=0):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        for i, name in enumerate(names):
            lines.append(f"{p if i == 0 else ''}\t{vectors[name][p]:.10e}")
    if cut:
        lines = lines[:-cut]
    return "\n".join(lines) + "\n"


def _noise_vectors():
    f = np.array(FREQUENCIES)
    flicker_n = np.sqrt(1e-20 / f)
    flicker_p = np.sqrt(3e-20 / f)
    white = 4e-24
    total = np.sqrt(white + flicker_n ** 2 + flicker_p ** 2)
    return {"frequency": f, "onoise_spectrum": total, "onoise_n.xdco.xs0.x0.nnd_1overf": flicker_n,
            "onoise_n.xdco.xs0.x0.npd_1overf": flicker_p}


def test_noise_output_known_answer(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw(_noise_vectors()))
    white, flicker = node_noise(read_ascii_raw(path))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker["n.xdco.xs0.x0.npd"] == pytest.approx(3e-20 / np.array(FREQUENCIES), rel=1e-6)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(JitterError):
        read_ascii_raw(tmp_path / "absent.raw")


def test_cut_off_noise_output_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw(_noise_vectors(), cut=3))
    with pytest.raises(JitterError):
        read_ascii_raw(path)


def test_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw(_noise_vectors()).replace("e-12", "e-1x", 1))
    with pytest.raises(JitterError):
        read_ascii_raw(path)


def test_noise_output_without_total_or_flicker_fails(tmp_path):
    vectors = _noise_vectors()
    path = tmp_path / "noise.raw"
    path.write_text(_raw({k: v for k, v in vectors.items() if k != "onoise_spectrum"}))
    with pytest.raises(JitterError):
        node_noise(read_ascii_raw(path))
    path.write_text(_raw({k: v for k, v in vectors.items() if not k.endswith("_1overf")}))
    with pytest.raises(JitterError):
        node_noise(read_ascii_raw(path))
    path.write_text(_raw(vectors, points=3))
    with pytest.raises(JitterError):
        node_noise(read_ascii_raw(path))


# Sources

def test_sampled_white_noise_keeps_its_variance():
    f = np.linspace(0.0, REF / 2, 1001)
    step = 11.65 * PS
    assert integrate_rms(f, sampled_white_psd(f, step ** 2 / 12)) == pytest.approx(step / math.sqrt(12))


def _isf(gamma):
    phases = np.linspace(0, 1, 24, endpoint=False)
    return {"phases": phases, "isf_per_c": gamma(phases)}


def _noises(white, flicker):
    frequencies = np.array(NOISE_FREQUENCIES_HZ)
    return [(white, {"n.x.a": flicker / frequencies}) for _ in range(24)]


def test_ring_noise_known_answer():
    # Gamma/q_max constant at 0.02 a femtocoulomb: S_phi = 3 g^2 S / w^2 for white noise,
    # and 3 (g sqrt(K/f))^2 / w^2 for flicker
    g = 0.02e15
    f = np.array([1e6, 1e7, 1e8])
    carrier = 4e9
    thermal, flicker = ring_timing_psd(f, _isf(lambda p: np.full_like(p, g)), _noises(1e-22, 1e-16), carrier)
    omega = 2 * math.pi * f
    scale = 1 / (omega ** 2 * (2 * math.pi * carrier) ** 2)
    assert thermal == pytest.approx(3 * g ** 2 * 1e-22 * scale, rel=1e-9)
    assert flicker == pytest.approx(3 * g ** 2 * 1e-16 / f * scale, rel=1e-6)


def test_ring_flicker_cancels_with_a_symmetric_isf():
    g = 0.02e15
    f = np.array([1e6, 1e7])
    thermal, flicker = ring_timing_psd(f, _isf(lambda p: g * np.sin(2 * math.pi * p)),
                                       _noises(1e-22, 1e-16), 4e9)
    omega = 2 * math.pi * f
    scale = 1 / (omega ** 2 * (2 * math.pi * 4e9) ** 2)
    assert thermal == pytest.approx(3 * g ** 2 / 2 * 1e-22 * scale, rel=1e-6)
    assert np.all(flicker < 1e-12 * thermal)


def test_ring_noise_needs_a_result_at_every_kick():
    with pytest.raises(JitterError):
        ring_timing_psd(np.array([1e6]), _isf(lambda p: p), _noises(1e-22, 1e-16)[:10], 4e9)


# The hand-made parameters of the jitter bench

@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_case_parameters_reach_both_ratios(corner):
    params = json.loads((Path(__file__).resolve().parent / "cases" / f"jitter_params_{corner}.json").read_text())
    low, high = operating_point(params, 4), operating_point(params, 8)
    assert low["band"] < high["band"]
    assert 0 <= low["code"] <= 255 and 0 <= high["code"] <= 255


def test_regulator_noise_splits_by_block():
    f = np.array([1e6, 1e7])
    terms = {"r.xbias.r4_thermal": 3e-8, "n.xdac.x6.nf6_id": 2e-8, "n.xldo.nina_id": 1e-8,
             "n.xldo.nina_1overf": 1e-8, "n.xdco.xs0.x0.nnd_id": 0.5e-8}
    vectors = {"frequency": f}
    for name, value in terms.items():
        vectors["onoise_" + name] = np.full(2, value)
    vectors["onoise_n.xldo.nina"] = np.full(2, math.sqrt(2) * 1e-8)
    vectors["onoise_spectrum"] = np.full(2, math.sqrt(sum(v ** 2 for v in terms.values())))
    shares = block_shares(vectors)
    assert shares["bias"] == pytest.approx(np.full(2, 9e-16))
    assert shares["dac"] == pytest.approx(np.full(2, 4e-16))
    assert shares["ldo"] == pytest.approx(np.full(2, 2e-16))
    assert shares["load"] == pytest.approx(np.full(2, 0.25e-16))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.2
    with pytest.raises(JitterError):
        block_shares(vectors)
