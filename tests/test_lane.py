import re
from pathlib import Path

import numpy as np
import pytest

from sevrx import lane
from sevrx.sim.constants import UI
from sevrx.sim.deck import Corner


def test_error_bits_against_both_thresholds():
    values = np.array([0.13, 0.07, -0.07, -0.13, 0.105])
    above = np.array([1, 0, 0, 0, 1])
    # the last column counts the checked samples on the threshold's own side of zero
    assert lane.error_mismatches(values, 0.10, above) == (0, 4, 2)
    below = np.array([1, 1, 1, 0, 1])
    assert lane.error_mismatches(values, -0.10, below) == (0, 5, 2)
    # a swapped threshold pair shows as mismatches
    assert lane.error_mismatches(values, -0.10, above) == (2, 5, 2)
    assert lane.error_mismatches(values, 0.10, below) == (2, 4, 2)


def test_error_check_rejects_garbled_input():
    with pytest.raises(ValueError):
        lane.error_mismatches([0.1, 0.2], 0.0, [1])
    with pytest.raises(ValueError):
        lane.error_mismatches([0.1, np.nan], 0.0, [1, 1])
    with pytest.raises(ValueError):
        lane.error_mismatches([0.1, 0.2], 0.0, [1, 2])


def word_waves(bits, vdd=0.7):
    """clk_word rising every 8 UI, each output holding its bit of the word around that edge."""
    count = len(bits) // 8
    time = np.linspace(0, count * 8 * UI, 20001)
    phase = (time % (8 * UI)) / (8 * UI)
    data = {"v(clk_word)": np.where((phase > 0.5), vdd, 0.0)}
    word = np.clip(np.floor(time / (8 * UI) - 0.25).astype(int), 0, count - 1)
    for kind in "de":
        for index in range(8):
            data[f"v({kind}{index})"] = vdd * np.asarray(bits)[word * 8 + index]
    return time, data


def test_words_keep_bit_order():
    bits = np.random.default_rng(3).integers(0, 2, 8 * 6)
    time, data = word_waves(bits)
    edges, streams = lane.words(time, data, 0.7, 0.0)
    assert len(edges) == 6
    assert list(streams["d"]) == list(bits)
    swapped = dict(data, **{"v(d0)": data["v(d1)"], "v(d1)": data["v(d0)"]})
    assert list(lane.words(time, swapped, 0.7, 0.0)[1]["d"]) != list(bits)


def deck():
    corner = Corner("tt", 0.7, Path("header.spice"), Path("cells.spice"), Path("."))
    bits = np.array([1, 1, 0, 1, 0, 0, 1])
    stimulus = lane.Stimulus(bits, [bits, 1 - bits], 0.4e-9, 0.1e-9, 1.5e-9)
    return lane.deck_text(corner, stimulus, ["v(clk_word)"], "out.dat")


def test_transmitters_start_at_zero_differential():
    """Coupling capacitors must start uncharged, so every transmitter leg is 0 V through the operating point."""
    text = deck()
    sources = re.findall(r"(?m)^(Vtx\w+) \S+ 0 PWL\(\n\+ (\S+) (\S+)", text)
    assert len(sources) == 6
    for name, time, value in sources:
        assert float(time.rstrip("p")) == 0.0 and float(value) == 0.0, name


def test_lane_deck_supply_is_not_named_vdd():
    text = deck()
    assert re.search(r"(?m)^Vdd supply 0 ", text)
    assert re.search(r"(?m)^Xlane .* supply 0 rx_lane$", text)


def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("changes", [{"SIGNOFF_CORNER": "nokit_slow"}, {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
                                     {"SIGNOFF_HEADER": None}])
def test_lane_refuses_a_bad_corner_or_missing_netlist(tmp_path, monkeypatch, changes):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment(tmp_path, **changes).items():
        monkeypatch.setenv(name, value)
    assert lane.main([]) == 1
