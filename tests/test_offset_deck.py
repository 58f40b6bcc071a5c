import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sevrx.offset import OffsetError, deck, mismatch

ROOT = Path(__file__).resolve().parent.parent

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


def test_path_copies_name_each_instance_and_free_the_h2_tap():
    text, copies = mismatch.path_text("o", (ROOT / "spice/rx_path.sp").read_text())
    assert copies == {"summer_o_sum": "summer", "tap_dac_o_h1": "tap_dac", "tap_dac_o_h2": "tap_dac",
                      "tap_dac_o_off": "tap_dac", "slicer_o_sd": "slicer", "slicer_o_se": "slicer"}
    head = text.splitlines()[0]
    assert head.startswith(".subckt rx_path_o ") and head.endswith(" vdd vss h2_p h2_n")
    assert re.search(r"^xh2 h2_p h2_n .* tap_dac_o_h2$", text, re.M)
    assert re.search(r"^xh1 fb_p fb_n .* tap_dac_o_h1$", text, re.M)
    assert re.search(r"^xthr .* thr_dac$", text, re.M)
    assert re.search(r"^xld .* sr_latch$", text, re.M)


@pytest.mark.parametrize("line", ["xh2 q qb c0 sum_p sum_n tap_dac", "xh3 d db c0 sum_p sum_n tap_dac"])
def test_a_path_whose_h2_tap_is_not_on_its_latch_fails(line):
    rx_path = f".subckt rx_path a b d db\n{line}\n.ends rx_path\n"
    with pytest.raises(OffsetError):
        mismatch.path_text("e", rx_path)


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


def test_tap_data_levels():
    assert deck.input_levels(1) == (1, 0) and deck.input_levels(-1) == (0, 1)
    for state in (0, 2, None):
        with pytest.raises(OffsetError):
            deck.input_levels(state)


def test_clock_leg_has_the_corners_and_no_breakpoints():
    points = [(0.0, 0.0), (1e-10, 0.0), (1.15e-10, 0.7), (1.833333e-10, 0.7)]
    text = deck.clock_source("ckp", "ckp_src", points)
    assert text.startswith("Bckp ckp_src 0 V = pwl(time,")
    body = re.sub(r"\n\+", " ", text).split("pwl(time,", 1)[1].rstrip(")")
    numbers = [float(word) for word in body.split(",")]
    assert numbers == pytest.approx([value for point in points for value in point], rel=1e-9)


def lane_cells():
    cells = []
    for cell, ports in (("rx_term", "pad_p pad_n in_p in_n cal vdd vss"), ("ctle", "a b c d vb vdd vss"),
                        ("bias", "a b c d e vdd vss"), ("summer", "a b c d vb vdd vss"),
                        ("tap_dac", "a b c vdd vss"), ("slicer", "a b c vdd vss")):
        cells.append(f".subckt {cell} {ports}\nN1 a b vss vss nmos_lvt l=20n nfin=2\n.ends\n")
    return "".join(cells)


def test_lane_deck_rests_the_pad_and_holds_the_tap_data():
    corner = SimpleNamespace(name="tt", vdd=0.7, header=Path("header.spice"), netlist=Path("cells.spice"))
    text, devices = deck.lane_deck(corner, 3, lane_cells(), (ROOT / "spice/rx_path.sp").read_text(),
                                   0.1e-9, 2e-9, ["v(ck_e)"])
    assert devices == 3 + 2 * 6
    for absent in ("channel3", "tx_model", "Vterm", "Xch", "PWL("):
        assert absent not in text
    assert "xterm rxv_p rxv_n in_p in_n cal supply 0 rx_term_m" in text
    assert re.search(r"^Bckp ckp_src 0 V = pwl\(time,", text, re.M)
    assert re.search(r"^xpe eq_p eq_n ck_e h1p_e h1n_e qe_h1 qe_h1b d_e e_e .* h2p_e h2n_e rx_path_e$", text, re.M)
    assert re.search(r"^xpo eq_p eq_n ck_o h1p_o h1n_o qo_h1 qo_h1b d_o e_o .* h2p_o h2n_o rx_path_o$", text, re.M)
    for source in ("Vh1p_e h1p_e 0 0.7000", "Vh1n_e h1n_e 0 0.0000", "Vh2p_o h2p_o 0 0.0000",
                   "Vh2n_o h2n_o 0 0.7000", "Vcal cal 0 0.7"):
        assert source in text


SEED_DECK = "* seed\n.include header\nV1 a 0 1\n.option rshunt=1e9 klu\n.save v(a) v(b)\n.end\n"


def test_sparse_nodeset_runs_the_deck_on_sparse_with_every_node(monkeypatch):
    seen = {}

    def operating_point(corner, text, stem):
        seen.update(text=text, stem=stem)
        return [".nodeset v(a)=1"]

    monkeypatch.setattr(deck, "operating_point", operating_point)
    assert deck.sparse_nodeset(None, SEED_DECK, "seed_op") == [".nodeset v(a)=1"]
    assert seen["stem"] == "seed_op"
    lines = seen["text"].splitlines()
    assert ".option rshunt=1e9" in lines and not any("klu" in line for line in lines)
    assert not any(line.startswith(".save") for line in lines)
    assert lines[-3:] == [".control", ".endc", ".end"] and lines.count(".end") == 1


@pytest.mark.parametrize("text", [SEED_DECK.replace(" klu", ""), SEED_DECK.removesuffix(".end\n"),
                                  SEED_DECK.replace(".end\n", ".option rshunt=1e9 klu\n.end\n")])
def test_sparse_nodeset_needs_one_klu_line_and_an_end(text):
    with pytest.raises(OffsetError):
        deck.sparse_nodeset(None, text, "seed_op")


def test_nodeset_goes_ahead_of_the_end():
    text = deck.with_nodeset(SEED_DECK, [".nodeset v(a)=1", ".nodeset v(b)=0.5"])
    assert text.endswith(".save v(a) v(b)\n.nodeset v(a)=1\n.nodeset v(b)=0.5\n.end\n")
    assert text.count(".end") == 1
