import shutil
from pathlib import Path

import pytest

from sevrx import netlist_compare as nc

ROOT = Path(__file__).resolve().parent.parent
BEFORE = ROOT / "tests" / "cases" / "leaves_before"
LEAVES = sorted(path.stem for path in BEFORE.glob("*.sch"))

LEAF = """\
.subckt cell in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=4 adej={4 *27n*34n} pdej={2*(4 *27n+34n)}
N2 mid in vdd vdd pmos_lvt l=20n nfin=4
N3 out mid vss vss nmos_lvt l=20n nfin=2
R1 vdd out {100*rfac} m=1
C1 mid vss {0.15f*cfac} m=1
.ends
"""


def netlist(text):
    return nc.parse(text)


def test_same_circuit_with_renamed_inner_net_and_flipped_capacitor():
    after = LEAF.replace("mid", "net7").replace("C1 net7 vss", "C1 vss net7")
    assert nc.differences(netlist(LEAF), netlist(after)) == []


def test_swapped_terminals_are_found():
    after = LEAF.replace("N3 out mid vss", "N3 mid out vss")
    found = nc.differences(netlist(LEAF), netlist(after))
    assert any("split" in line or "joined" in line for line in found)


def test_expression_with_spaces_is_one_parameter():
    device = netlist(LEAF).devices["N1"]
    assert device.nodes == ("mid", "in", "vss", "vss")
    assert "adej={4 *27n*34n}" in device.params


def test_changed_size_is_found():
    found = nc.differences(netlist(LEAF), netlist(LEAF.replace("nfin=2", "nfin=3")))
    assert found == ["device N3 changed from nmos_lvt l=20n nfin=2 to nmos_lvt l=20n nfin=3"]


def test_missing_and_new_devices_are_found():
    after = LEAF.replace("N3 ", "N9 ")
    found = nc.differences(netlist(LEAF), netlist(after))
    assert "device N3 is missing" in found and "device N9 is new" in found


def test_renamed_port_and_probed_net_are_found():
    after = LEAF.replace("out", "q").replace("mid", "net3")
    found = nc.differences(netlist(LEAF), netlist(after), probed=("mid",))
    assert "net out is now called q" in " ".join(found) or any("ports" in line for line in found)
    assert "net mid is now called net3" in found


def test_two_nets_joined_is_found():
    after = LEAF.replace("C1 mid vss", "C1 mid out")
    found = nc.differences(netlist(LEAF), netlist(after))
    assert any("joined" in line or "split" in line for line in found)


def test_garbled_netlists_fail():
    with pytest.raises(nc.NetlistError):
        nc.parse("N1 a b c d nmos_lvt nfin=1\n")
    with pytest.raises(nc.NetlistError):
        nc.parse(LEAF.replace(".ends\n", ""))
    with pytest.raises(nc.NetlistError):
        nc.parse(LEAF.replace("R1 vdd out", "R1 vdd"))
    with pytest.raises(nc.NetlistError):
        nc.parse(LEAF.replace("C1 ", "Q1 "))


def test_xschem_failure_is_reported(tmp_path):
    broken = tmp_path / "summer.sch"
    broken.write_text("this is not a schematic\n")
    with pytest.raises(nc.NetlistError):
        nc.compare_schematics(broken, tmp_path / "missing.sch")


@pytest.mark.parametrize("leaf", LEAVES)
def test_redrawn_leaf_is_the_same_circuit(leaf):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is needed to netlist the leaves")
    assert nc.compare_schematics(BEFORE / f"{leaf}.sch", ROOT / "xschem" / f"{leaf}.sch") == []
