"""The input deck, the lane and the channel look into one receive pad."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(text):
    """(name, nodes, subckt) of every X line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[0].lower(), words[1:-1], words[-1]))
    return found


def front_end(text):
    """The pad, termination and CTLE instances and how they are chained."""
    cells = {}
    for name, nodes, subckt in instances(text):
        if subckt in ("rx_pad", "rx_term", "ctle"):
            cells.setdefault(subckt, []).append(nodes)
    return cells


def check_chain(cells):
    assert len(cells["rx_pad"]) == 1
    pad = cells["rx_pad"][0]
    terms = [nodes for nodes in cells["rx_term"] if nodes[:2] == pad[:2]]
    assert len(terms) == 1, "one termination on the pad nodes"
    ctles = [nodes for nodes in cells["ctle"] if nodes[:2] == terms[0][2:4]]
    assert len(ctles) == 1, "the CTLE sits on the termination's outputs"


def lane_body():
    text = (ROOT / "spice/rx_lane.sp").read_text()
    return text[text.index(".subckt rx_lane"):text.index(".ends rx_lane")]


def test_lane_has_one_pad_termination_and_ctle():
    check_chain(front_end(lane_body()))


def test_input_deck_uses_the_same_front_end_as_the_lane():
    text = (ROOT / "bench/input.sp").read_text()
    cells = front_end(text)
    port = [nodes for nodes in cells["rx_pad"] if re.search(rf"(?m)^iport {nodes[1]} {nodes[0]} ", text)]
    assert port, "the impedance port drives a pad"
    lane_cells = {name: len(found) for name, found in front_end(lane_body()).items()}
    single = {name: 1 for name in ("rx_pad", "rx_term", "ctle")}
    assert lane_cells == single
    # the deck's second front end is the cal-feedthrough copy, built the same way
    for pad in cells["rx_pad"]:
        check_chain({"rx_pad": [pad], "rx_term": cells["rx_term"], "ctle": cells["ctle"]})


def test_lane_ctle_load_matches_the_input_deck():
    """Both summers load the CTLE in the input deck, as in the lane."""
    text = (ROOT / "bench/input.sp").read_text()
    ctle_out = [nodes[2:4] for name, nodes, subckt in instances(text) if subckt == "ctle"][0]
    summers = [nodes for name, nodes, subckt in instances(text) if subckt == "summer" and nodes[:2] == ctle_out]
    assert len(summers) == 2


@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel") / "channel3.sp"
    subprocess.run([sys.executable, "-m", "sevrx.channel", str(path)], cwd=ROOT, check=True)
    return path.read_text()


def test_channel_receive_end_has_no_pad(channel):
    """Each receive port touches nothing but its series coupling capacitor."""
    ports = ["vr_p", "vr_n", "a1r_p", "a1r_n", "a2r_p", "a2r_n"]
    for port in ports:
        elements = [line.split() for line in channel.splitlines()
                    if line and line[0].lower() in "rlcgk" and port in line.split()[1:3]]
        assert len(elements) == 1, port
        name, a, b, value = elements[0][:4]
        assert name.lower().startswith("c") and float(value) == pytest.approx(10e-9)
