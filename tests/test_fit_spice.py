import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import spice  # noqa: E402
from model.fit.spice import FitError  # noqa: E402


OLD_PORTS = ".subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP\n.ends\n"
NEW_PORTS = ".subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP\n+ UPQ DNQ\n.ends\n"


def test_instance_follows_the_port_list(monkeypatch):
    for text, expected in [(OLD_PORTS, "xpfd vdd 0 ref fb up dn upd start stop sadring_pfd"),
                           (NEW_PORTS, "xpfd vdd 0 ref fb up dn upd start stop upq dnq sadring_pfd")]:
        monkeypatch.setattr(spice, "netlist_text", lambda env, text=text: text)
        assert spice.instance({}, "xpfd", "sadring_pfd", {"VDD": "vdd", "VSS": "0"}) == expected
    with pytest.raises(FitError):
        spice.instance({}, "xtdc", "sadring_tdc", {})
