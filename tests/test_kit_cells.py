import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import kit_cells  # noqa: E402

CDL = """.SUBCKT INVx2_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM1 Y A VDD VDD pmos_rvt w=162.00n l=20n nfin=6
.ENDS
.SUBCKT LATCHx1_ASAP7_75t_R CLK D
+ Q VDD VSS
MM2 clkn CLK VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 clkn CLK VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM4 Q clkn mid VSS nmos_rvt w=27.0n l=20n nfin=1
MM5 mid D VSS VSS nmos_rvt w=27.0n l=20n nfin=1
.ENDS
"""

EXTRACTED = """* extracted
.subckt PM_INVx2_ASAP7_75t_R%A vss 25 11
c1 1 vss 0.014046f
.ends
.subckt INVx2_ASAP7_75t_R VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3
.ends INVx2_ASAP7_75t_R
.subckt sadring_div VDD VSS CK REF
xsync VSS VDD REF CK q DFFHQNx1_ASAP7_75t_R
.ends sadring_div
.subckt LATCHx1_ASAP7_75t_R VSS VDD CLK D Q
.ends
"""


def test_inverter_becomes_bsimcmg_instances_in_the_extracted_port_order():
    lines = kit_cells.convert(CDL, ["VSS", "VDD", "A", "Y"], "INVx2_ASAP7_75t_R")
    assert lines[0] == ".subckt INVx2_ASAP7_75t_R VSS VDD A Y"
    assert lines[1] == "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=6"
    assert lines[2] == "NMM1 Y A VDD VDD pmos_rvt l=20n nfin=6"
    # no internal net, so no wire load
    assert lines[3:] == [".ends INVx2_ASAP7_75t_R"]


def test_internal_nets_carry_one_wire_load_each():
    lines = kit_cells.convert(CDL, ["VSS", "VDD", "CLK", "D", "Q"], "LATCHx1_ASAP7_75t_R")
    loads = [line for line in lines if line.startswith("Cw_")]
    assert loads == ["Cw_clkn clkn VSS {0.15f*wire}", "Cw_mid mid VSS {0.15f*wire}"]
    assert all(line.split()[0].startswith("N") for line in lines[1:5])


def test_ports_read_from_the_extracted_view():
    assert kit_cells.ports_of(EXTRACTED, "INVx2_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.ports_of(EXTRACTED, "INVx4_ASAP7_75t_R")


def test_ports_must_match_the_schematic():
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.convert(CDL, ["VSS", "VDD", "A", "Z"], "INVx2_ASAP7_75t_R")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.convert(CDL, ["VSS", "VDD", "A", "Y"], "INVx1_ASAP7_75t_R")


def test_a_device_without_fins_or_an_unknown_line_fails():
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.convert(CDL.replace(" nfin=6\nMM1", "\nMM1"), ["VSS", "VDD", "A", "Y"], "INVx2_ASAP7_75t_R")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.convert(CDL.replace("MM1 Y", "XM1 Y"), ["VSS", "VDD", "A", "Y"], "INVx2_ASAP7_75t_R")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.convert(CDL.replace(".ENDS\n.SUBCKT LATCH", ".SUBCKT LATCH"), ["VSS", "VDD", "A", "Y"],
                          "INVx2_ASAP7_75t_R")


def test_extracted_views_are_dropped_and_the_rest_kept():
    text = kit_cells.without_cells(EXTRACTED, ["INVx2_ASAP7_75t_R"])
    assert "INVx2" not in text
    assert ".subckt sadring_div" in text and "DFFHQNx1_ASAP7_75t_R" in text
    assert ".subckt LATCHx1_ASAP7_75t_R" in text
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.without_cells(EXTRACTED + ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n", ["INVx1_ASAP7_75t_R"])


def test_library_from_the_name():
    assert kit_cells.library("INVx1_ASAP7_75t_SL") == "SL"
    assert kit_cells.library("DFFHQNx1_ASAP7_75t_R") == "R"
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.library("sadring_div")


def test_kit_cells_of_the_loop_decks():
    # the kit's own netlists, as the loop and step benches convert them
    lines = kit_cells.schematic_cells(["INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"])
    text = "\n".join(lines)
    assert ".subckt INVx2_ASAP7_75t_R VSS VDD A Y" in text
    assert ".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN" in text
    assert sum(line.startswith("NMM") for line in lines) == 2 + 24
    assert sum(line.startswith("Cw_") for line in lines) == 12
