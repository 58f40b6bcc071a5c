import re

import numpy as np
import pytest

from sevrx.offset import OffsetError, deck, mismatch, searches
from sevrx.sim.constants import ROOT


NETLIST = """** sch_path: cells
.subckt slicer in_p in_n ck vdd vss
N1 tail ck vss vss nmos_lvt l=20n nfin=8
N2 x_p in_p tail vss nmos_lvt l=20n nfin=4
N3 x_n in_n tail vss
+ nmos_lvt l=20n nfin=4
R1 x_p vdd {1k*rfac} m=1
.ends
.subckt tap_dac a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_every_device_of_a_copy_gets_its_own_draw():
    blocks = mismatch.subcircuits(NETLIST)
    text, count = mismatch.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=3)
    assert count == 3
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 3 and len(set(values)) == 3
    assert all(abs(value) < 0.06 for value in values)
    assert text.splitlines()[0] == ".subckt slicer_e_xsd in_p in_n ck vdd vss"
    assert "R1 x_p vdd {1k*rfac} m=1" in text
    again, _ = mismatch.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=3)
    assert again == text
    other, _ = mismatch.mismatched_copy(blocks, "slicer", "slicer_o_xsd", seed=3)
    assert re.findall(r"delvtrand=(\S+)", other) != re.findall(r"delvtrand=(\S+)", text)
    next_seed, _ = mismatch.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=4)
    assert next_seed != text


def test_draws_have_the_stated_sigma():
    values = np.array([mismatch.draw(1, "slicer_e_xsd", f"N{index}") for index in range(4000)])
    assert np.std(values) == pytest.approx(mismatch.SIGMA, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_path_copies_name_each_instance():
    rx_path = (ROOT / "spice/rx_path.sp").read_text()
    text, copies = mismatch.path_text("o", rx_path)
    assert copies == {"summer_o_sum": "summer", "tap_dac_o_h1": "tap_dac", "tap_dac_o_h2": "tap_dac",
                      "tap_dac_o_off": "tap_dac", "slicer_o_sd": "slicer", "slicer_o_se": "slicer"}
    assert text.splitlines()[0].startswith(".subckt rx_path_o ")
    assert re.search(r"^xthr .* thr_dac$", text, re.M)
    assert re.search(r"^xld .* sr_latch$", text, re.M)


@pytest.mark.parametrize("text", [
    ".subckt slicer a b\nN1 a b vss vss nmos_lvt\n",
    "N1 a b vss vss nmos_lvt\n.ends\n",
    ".subckt\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(OffsetError):
        mismatch.subcircuits(text)


def test_missing_cell_or_device_fails():
    blocks = mismatch.subcircuits(NETLIST + ".subckt empty a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(OffsetError):
        mismatch.mismatched_copy(blocks, "ctle", "ctle_m", seed=1)
    with pytest.raises(OffsetError):
        mismatch.mismatched_copy(blocks, "empty", "empty_m", seed=1)


def test_code_pins():
    assert deck.pin_levels("offset", -5) == [1, 0, 1, 0, 0, 0, 1]
    assert deck.pin_levels("trim_data", 37) == [1, 0, 1, 0, 0, 1]
    for field, code in (("trim_error", 64), ("trim_data", -1), ("h1", 64)):
        with pytest.raises(OffsetError):
            deck.pin_levels(field, code)
    assert searches.offset_code(0.010, 0.001, 0.004) == 6
    assert searches.offset_code(0.010, 0.001, 0.200) == -63
    with pytest.raises(OffsetError):
        searches.offset_code(0.0, -0.001, 0.0)
