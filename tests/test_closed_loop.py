import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import closed_loop  # noqa: E402

OP_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
nb = 3.328667e-01
vref = 5.085693e-01
vrefh = 5.819990e-01
vrefl = 4.514572e-01
n.xbias.nn1#t = 3.328667e-01
xbias.pgr = 3.924842e-01
xbias.vxf = 3.841477e-01
xdac.x0.t1 = 4.519671e-01
xldo.nbf = 3.328101e-01
xldo.pg = 2.418000e-01
vsupply#branch = -1.2e-05
"""


def test_held_code_drops_the_fraction():
    # 110 and 13/16 plus 11/16 from the integral is 111 and 8/16, held as 111
    assert closed_loop.held_code({"PRESET_CODE": 110, "PRESET_FRACTION": 13, "PRESET_INTEGRAL": 11 << 19}) == 111
    assert closed_loop.held_code({"PRESET_CODE": 110, "PRESET_FRACTION": 13, "PRESET_INTEGRAL": -(14 << 19)}) == 109
    # the integral goes in to the nearest sixteenth: 15/16 and half a sixteenth carry into the code
    assert closed_loop.held_code({"PRESET_CODE": 110, "PRESET_FRACTION": 15, "PRESET_INTEGRAL": 1 << 18}) == 111
    assert closed_loop.held_code({"PRESET_CODE": 110, "PRESET_FRACTION": 15, "PRESET_INTEGRAL": (1 << 18) - 1}) == 110
    assert closed_loop.held_code({"PRESET_CODE": 112, "PRESET_FRACTION": 10}) == 112


def test_held_code_needs_the_code():
    with pytest.raises(KeyError):
        closed_loop.held_code({"PRESET_FRACTION": 10})


def test_reference_nodes_read_from_the_operating_point():
    nodes = closed_loop.reference_nodes(OP_LOG)
    assert nodes["vref"] == pytest.approx(0.5085693)
    assert nodes["xbias.pgr"] == pytest.approx(0.3924842)
    assert nodes["xdac.x0.t1"] == pytest.approx(0.4519671)
    assert "n.xbias.nn1#t" not in nodes and "vsupply#branch" not in nodes
    conditions = closed_loop.initial_conditions({"reference_nodes": nodes, "vreg": 0.5105}, 0.7)
    assert "v(xtop.VREF)=0.5086" in conditions and "v(xtop.xbias.pgr)=0.3925" in conditions
    # the regulator's slow NB filter starts charged
    assert "v(xtop.xldo.nbf)=0.3328" in conditions and "v(xtop.xldo.pg)=0.2418" in conditions


def test_reference_nodes_fail_without_the_references():
    with pytest.raises(closed_loop.LoopError):
        closed_loop.reference_nodes(OP_LOG.replace("xbias.pgr", "xbias.other"))
    with pytest.raises(closed_loop.LoopError):
        closed_loop.reference_nodes(OP_LOG.replace("xldo.nbf", "xldo.other"))
    with pytest.raises(closed_loop.LoopError):
        closed_loop.reference_nodes("")


# where the loop bench takes the specification's split

import loop  # noqa: E402


@pytest.mark.parametrize("process, whole, expected", [
    ("tt", None, True), ("ff", None, True), ("ss", None, False),
    ("tt", "1", False), ("ff", "0", True), ("ss", "1", False),
])
def test_split_where_the_whole_run_is_not_needed(monkeypatch, process, whole, expected):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    if whole is None:
        monkeypatch.delenv(loop.WHOLE, raising=False)
    else:
        monkeypatch.setenv(loop.WHOLE, whole)
    assert loop.split_here() is expected


@pytest.mark.parametrize("whole", ["yes", "2", " 1"])
def test_split_refuses_a_garbled_switch(monkeypatch, whole):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv(loop.WHOLE, whole)
    with pytest.raises(closed_loop.LoopError):
        loop.split_here()


def test_split_needs_a_known_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    monkeypatch.delenv(loop.WHOLE, raising=False)
    with pytest.raises(closed_loop.LoopError):
        loop.split_here()
