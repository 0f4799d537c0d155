import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mc import (McError, mismatch_subckt, parse_readings, parse_subckts,  # noqa: E402
                statistics, zero_crossing)

VDD = 0.665


# Zero crossing

def test_crossing_midway_between_the_readings_that_flip():
    readings = [(12, 1), (-1, 0), (3, 1), (-6, 0), (1, 1), (-12, 0), (6, 1), (-3, 0)]
    assert zero_crossing(readings) == pytest.approx(0.0)


def test_crossing_off_zero():
    readings = [(12, 1), (-1, 1), (3, 1), (-6, 0), (1, 1), (-12, 0), (6, 1), (-3, 0)]
    assert zero_crossing(readings) == pytest.approx(-2.0)
    readings = [(12, 1), (-1, 0), (3, 0), (-6, 0), (1, 0), (-12, 0), (6, 1), (-3, 0)]
    assert zero_crossing(readings) == pytest.approx(4.5)


def test_swapped_sign_fails():
    readings = [(-12, 1), (-3, 1), (3, 0), (12, 0)]
    with pytest.raises(McError):
        zero_crossing(readings)


def test_non_monotonic_reading_fails():
    readings = [(-12, 0), (-3, 1), (3, 0), (12, 1)]
    with pytest.raises(McError):
        zero_crossing(readings)


def test_crossing_outside_the_leads_fails():
    with pytest.raises(McError):
        zero_crossing([(-12, 1), (-3, 1), (3, 1), (12, 1)])
    with pytest.raises(McError):
        zero_crossing([(-12, 0), (-3, 0), (3, 0), (12, 0)])


# Statistics

def test_statistics_known_answer():
    mean, sigma, spread = statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(2.5))
    assert spread == pytest.approx(3.0 + 3 * np.sqrt(2.5))


def test_statistics_takes_the_magnitude_of_the_mean():
    _, _, forward = statistics([-1.0, -2.0, -3.0, -4.0, -5.0])
    _, _, backward = statistics([-5.0, -4.0, -3.0, -2.0, -1.0])
    assert forward == pytest.approx(3.0 + 3 * np.sqrt(2.5))
    assert backward == pytest.approx(forward)


def test_statistics_rejects_missing_values():
    with pytest.raises(McError):
        statistics([1.0])
    with pytest.raises(McError):
        statistics([1.0, float("nan"), 2.0])


# Readings from the log

def log(lines):
    return "\n".join(["Circuit: mc"] + lines + ["ngspice done"])


def test_readings_parsed_in_cycle_order():
    text = log(["reading 2 3.0e-09 -1.02 0.0012", "reading 1 2.0e-09 11.98 0.6640"])
    assert parse_readings(text, 2, VDD) == [(11.98, 1), (-1.02, 0)]


def test_missing_reading_fails():
    with pytest.raises(McError):
        parse_readings(log(["reading 1 2.0e-09 11.98 0.6640"]), 2, VDD)


def test_garbled_reading_fails():
    with pytest.raises(McError):
        parse_readings(log(["reading 1 2.0e-09 11.98 0.6640", "reading 2 3.0e-09 x 0.001"]), 2, VDD)


def test_failed_measure_fails():
    # a failed meas leaves the -99 the deck starts from
    with pytest.raises(McError):
        parse_readings(log(["reading 1 -99 11.98 0.6640", "reading 2 3.0e-09 -1.0 -99"]), 2, VDD)


def test_undecided_sign_fails():
    with pytest.raises(McError):
        parse_readings(log(["reading 1 2.0e-09 0.2 0.33"]), 1, VDD)


# Flattening with offsets

NETLIST = """
.subckt inner VDD VSS A Y fins=1
Np Y A VDD VDD pmos_slvt l=20n nfin={fins}
Nn Y A VSS VSS nmos_slvt l=20n nfin={fins}
Cw Y VSS {0.15f*wire}
.ends inner
.subckt outer VDD VSS IN OUT
X1 VDD VSS IN mid inner fins=4
X2 VDD VSS mid OUT inner
+ fins=2
Nx OUT IN VSS VSS nmos_slvt l=20n nfin=1
.ends outer
"""


def test_every_device_gets_its_own_offset():
    cells = parse_subckts(NETLIST)
    text, count = mismatch_subckt(cells, "outer", np.random.default_rng(1))
    lines = text.splitlines()
    assert lines[0] == ".subckt outer_mc VDD VSS IN OUT"
    devices = [line for line in lines if line.startswith("N")]
    assert count == 5 and len(devices) == 5
    assert "NX1_p X1_Y IN VDD VDD" not in text
    assert any(line.startswith("NX1_p mid IN VDD VDD pmos_slvt l=20n nfin=4 delvtrand=") for line in lines)
    assert any(line.startswith("NX2_n OUT mid VSS VSS nmos_slvt l=20n nfin=2 delvtrand=") for line in lines)
    assert "CX1_w mid VSS {0.15f*wire}" in lines
    offsets = [float(line.split("delvtrand=")[1]) for line in devices]
    assert len(set(offsets)) == 5


def test_offsets_scale_with_fins():
    cells = parse_subckts(NETLIST)
    wide, narrow = [], []
    for seed in range(1, 201):
        text, _ = mismatch_subckt(cells, "outer", np.random.default_rng(seed))
        for line in text.splitlines():
            if line.startswith("NX1_"):
                wide.append(float(line.split("delvtrand=")[1]))
            if line.startswith("Nx "):
                narrow.append(float(line.split("delvtrand=")[1]))
    assert np.std(narrow) == pytest.approx(0.025, rel=0.15)
    assert np.std(wide) == pytest.approx(0.025 / 2, rel=0.15)


def test_same_seed_same_offsets():
    cells = parse_subckts(NETLIST)
    first, _ = mismatch_subckt(cells, "outer", np.random.default_rng(7))
    again, _ = mismatch_subckt(cells, "outer", np.random.default_rng(7))
    assert first == again


def test_device_without_fins_fails():
    cells = parse_subckts(NETLIST.replace("Nx OUT IN VSS VSS nmos_slvt l=20n nfin=1",
                                          "Nx OUT IN VSS VSS nmos_slvt l=20n"))
    with pytest.raises(McError):
        mismatch_subckt(cells, "outer", np.random.default_rng(1))


def test_unknown_cell_fails():
    cells = parse_subckts(NETLIST.replace("X2 VDD VSS mid OUT inner", "X2 VDD VSS mid OUT INVx1_ASAP7_75t_R"))
    with pytest.raises(McError):
        mismatch_subckt(cells, "outer", np.random.default_rng(1))
