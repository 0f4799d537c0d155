import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import closed_loop  # noqa: E402
from model.fit import path, reference, regulator, ring, tdc  # noqa: E402

# the header signoff writes for a command bench under --at wire=2
HEADER = """* ss wire=2.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 105
.param vdd=0.665
.param rfac=1.15
.param cfac=1.1
.param wire={wire}
"""


def environment(tmp_path, wire):
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("sadring_*.sp"))
                      if path.name != "sadring_top.sp")
    return {"header": HEADER.format(wire=wire), "netlist": cells + "\n",
            "dir": tmp_path, "corner": "ss", "vdd": 0.665, "temp": 105.0}


def levels():
    nodes = {name: 0.4 for name in ("nb", "vrefl", "vrefh", "vref", "xbias.pgr", "xbias.vxf")}
    return {"reference_nodes": nodes, "vreg": 0.5, "vref": 0.45}


def decks(env):
    grid = [0.4, 0.5, 0.6]
    load = ring.ring_load(grid, [1e-3, 2e-3, 3e-3])
    yield "fit ends", reference.ends_deck(env)
    yield "fit dropout", reference.vrefh_drop_deck(env)[0]
    yield "fit ring", ring.ring_deck(env, grid)[0]
    yield "fit path", path.path_deck(env, 4, 0.5)[0]
    yield "fit regulator", regulator.ldo_deck(env, 0.5, load)
    yield "fit reference", reference.ref_deck(env, 100, load)
    yield "fit slew", regulator.slew_deck(env, 4, 0.5, 0.001)
    yield "fit tdc", tdc.tdc_deck(env)[0]
    yield "loop reference", "\n".join(closed_loop.reference_deck(env, 100))
    yield "loop", "\n".join(closed_loop.netlist(env, "loop.so", 4, levels(), "0 0.665 1 0.665"))


def test_every_deck_of_the_loop_and_step_benches_takes_the_header_wire(tmp_path):
    env = environment(tmp_path, 2.0)
    for name, text in decks(env):
        assert ".param wire=2.0" in text, name
        assert ".param wire=1" not in text, name


def test_loop_deck_scales_its_own_wire_loads():
    text = "\n".join(closed_loop.netlist(environment(Path("."), 2.0), "loop.so", 4, levels(), "0 0 1 0"))
    assert "Cw_ref REF 0 {1f*wire}" in text

