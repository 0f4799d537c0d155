import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-ins for the bias outputs: enable at 100 ns as in the bench, each reference an
# exponential from 150 ns, and a 70 kohm load that draws 7 uW from the bias supply.
NETLIST = """bias measurement test
Vdd_bias VDD_B 0 0.7
Rload VDD_B 0 70k
Bnb NB 0 V = time > 105n ? 0.337 : 0
Bl VREFL 0 V = {vrefl}
Bh VREFH 0 V = {vrefh}
.end
"""


def rising(final, tau):
    return f"time > 150n ? {final}*(1 - exp(-(time - 150n)/{tau})) : 0"


def control_section():
    text = (ROOT / "benches" / "bias.sp").read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert found, "no control section in the bias bench"
    return found.group(0)


def run(tmp_path, netlist):
    deck = netlist.replace(".end\n", control_section() + ".end\n")
    (tmp_path / "bias.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


# 1 % of the final value is reached ln(100) time constants after 150 ns
def settle_ns(tau_ns):
    return 50 + tau_ns * math.log(100)


@pytest.mark.parametrize("slow", ["VREFL", "VREFH"])
def test_start_is_the_slower_reference(tmp_path, slow):
    taus = {"VREFL": "20n", "VREFH": "20n"}
    taus[slow] = "145n"
    netlist = NETLIST.format(vrefl=rising(0.377, taus["VREFL"]), vrefh=rising(0.4975, taus["VREFH"]))
    figures, log = run(tmp_path, netlist)
    assert figures["start_ns"] == pytest.approx(settle_ns(145), abs=2), log
    assert figures["vrefl_v"] == pytest.approx(0.377, rel=1e-3)
    assert figures["vrefh_v"] == pytest.approx(0.4975, rel=1e-3)
    assert figures["nb_v"] == pytest.approx(0.337, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(7.0, rel=1e-3)


def test_references_still_moving_read_as_the_run_length(tmp_path):
    netlist = NETLIST.format(vrefl=rising(0.377, "1450n"), vrefh=rising(0.4975, "20n"))
    figures, log = run(tmp_path, netlist)
    assert "still moving" in log
    assert figures == {"start_ns": pytest.approx(5900, abs=1)}


@pytest.mark.parametrize("level", ["0", "0.02"])
def test_bias_not_started_reads_as_the_run_length(tmp_path, level):
    netlist = NETLIST.format(vrefl=rising(0.377, "145n"), vrefh=level)
    figures, log = run(tmp_path, netlist)
    assert "not started" in log
    assert figures == {"start_ns": pytest.approx(5900, abs=1)}


def test_missing_node_gives_no_figure(tmp_path):
    netlist = NETLIST.format(vrefl=rising(0.377, "145n"), vrefh=rising(0.4975, "20n"))
    figures, log = run(tmp_path, netlist.replace("Bnb NB", "Bnb NX"))
    assert "Error" in log
    assert "start_ns" not in figures
