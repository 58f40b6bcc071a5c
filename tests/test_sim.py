from pathlib import Path

import numpy as np
import pytest

from sevrx.sim import kit
from sevrx.sim.codes import CODE_PINS, CodeError, PathCodes, pin_levels
from sevrx.sim.constants import CLOCK_EDGE, SKEW
from sevrx.sim.deck import (Corner, SimError, clock_points, nodeset_lines, read_figures, spice_init, with_nodeset)

CASES = Path(__file__).resolve().parent / "cases"


# codes

def test_codes_to_pins_with_sign():
    pins = PathCodes(h1=13, h2=-5, offset=0, level=100, polarity=1).levels()
    assert list(pins) == CODE_PINS
    assert [pins[f"h1c{bit}"] for bit in range(6)] == [1, 0, 1, 1, 0, 0]
    assert pins["h1s"] == 0
    assert [pins[f"h2c{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert pins["h2s"] == 1
    assert sum(pins[f"lc{bit}"] << bit for bit in range(7)) == 100
    assert pins["pol"] == 1
    assert sum(pins[f"td{bit}"] << bit for bit in range(6)) == 32


@pytest.mark.parametrize("codes", [dict(h1=64), dict(h2=-64), dict(level=128), dict(level=-1), dict(trim_data=64),
                                   dict(polarity=2)])
def test_codes_out_of_range_raise(codes):
    with pytest.raises(CodeError):
        PathCodes(**codes).levels()


def test_pin_levels_of_one_field():
    assert pin_levels("offset", -3) == [1, 1, 0, 0, 0, 0, 1]
    assert pin_levels("trim_error", 5) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(CodeError):
        pin_levels("h3", 0)


def test_static_lines_name_pin_and_path():
    lines = PathCodes(h1=1).static_lines("o", 0.7)
    assert lines[0] == "Vh1c0_o h1c0_o 0 0.7000"
    assert lines[1] == "Vh1c1_o h1c1_o 0 0.0000"
    assert len(lines) == len(CODE_PINS)


# bench clock

def test_clock_legs_are_complementary_with_the_skew():
    p = clock_points(100e-12, 2e-9, 0.7)
    n = clock_points(100e-12, 2e-9, 0.7, delay=SKEW, invert=True)
    for points in (p, n):
        assert np.all(np.diff([time for time, _ in points]) > 0)
    rise_p = [time for (time, value), (_, before) in zip(p[1:], p) if value == 0.7 and before == 0.0]
    fall_n = [time for (time, value), (_, before) in zip(n[1:], n) if value == 0.0 and before == 0.7]
    assert rise_p[0] - CLOCK_EDGE == pytest.approx(100e-12, abs=1e-15)
    offsets = np.array(fall_n[:5]) - np.array(rise_p[:5])
    assert offsets == pytest.approx(SKEW, abs=1e-15)


def test_clocks_stop_low():
    points = clock_points(100e-12, 3e-9, 0.7, stop=1.0e-9)
    assert points[-1][1] == 0.0
    assert all(value == 0.0 for time, value in points if time > 1.0e-9 + CLOCK_EDGE)


# corner

def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_corner_from_signoff(tmp_path, monkeypatch):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    corner = Corner.from_environment()
    assert corner.name == "tt" and corner.vdd == 0.7


@pytest.mark.parametrize("changes", [{"SIGNOFF_CORNER": "nokit_slow"}, {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
                                     {"SIGNOFF_HEADER": None}])
def test_corner_refuses_a_bad_corner_or_missing_netlist(tmp_path, monkeypatch, changes):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment(tmp_path, **changes).items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SimError):
        Corner.from_environment()


# kit and flow

def test_missing_kit_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.osdi()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="does not hold"):
        spice_init(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_missing_flow_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kit.KitError, match="FLOW_HOME is not set"):
        kit.flow_home()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match="Makefile is missing"):
        kit.flow_home()


def test_spice_init_loads_the_kit_model(tmp_path, monkeypatch):
    (tmp_path / "kit/asap7/models/osdi").mkdir(parents=True)
    (tmp_path / "kit/asap7/models/osdi/bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    environment = spice_init(tmp_path, ["option numdgt=7"])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1", "option numdgt=7", f"osdi {tmp_path}/kit/asap7/models/osdi/bsimcmg.osdi"]
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)


# printed figures

def test_figures_from_a_log():
    figures = read_figures(CASES / "char_noise.log", ["onoise_total", "gm_input"])
    assert figures == {"onoise_total": pytest.approx(1.601707e-3), "gm_input": pytest.approx(2.36983e-4)}


def test_garbled_log_fails():
    with pytest.raises(SimError):
        read_figures(CASES / "char_garbled.log", ["onoise_total"])
    with pytest.raises(SimError):
        read_figures(CASES / "char_garbled.log", ["gm_input"])
    with pytest.raises(SimError):
        read_figures(CASES / "char_noise.log", ["gm_threshold"])
    with pytest.raises(OSError):
        read_figures(CASES / "no_such.log", ["gm_input"])


# operating point reuse

def test_nodeset_from_printed_node_voltages():
    printed = ("ck_a = 9.646635e-07\nxs_data_0.x_p = 7.000000e-01\nvdd#branch = -1.2e-04\n"
               "n.xs_data_0.n1#dbody = 0.1\nnothing here\n")
    assert nodeset_lines(printed) == [".nodeset v(ck_a)=9.646635e-07", ".nodeset v(xs_data_0.x_p)=7.000000e-01"]
    for garbled in ("ck_a = nan\n", "ck_a = 1..2\n", "Error: no such vector\n"):
        with pytest.raises(SimError):
            nodeset_lines(garbled)


def test_nodeset_goes_ahead_of_the_control_section():
    deck = "* title\nR1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    text = with_nodeset(deck, [".nodeset v(a)=0.5"])
    assert text.index(".nodeset v(a)=0.5") < text.index(".control")
    assert text.startswith("* title\n")


@pytest.mark.parametrize("name", ["ss_hot_rc08", "ff_cold_rc12", "ss_hot"])
def test_crossings_and_locked_corners_are_known(tmp_path, monkeypatch, name):
    for variable, value in environment(tmp_path, SIGNOFF_CORNER=name).items():
        monkeypatch.setenv(variable, value)
    assert Corner.from_environment().name == name


@pytest.mark.parametrize("name", ["ss_hot_rc8", "ss_hot_rc10", "SS_HOT"])
def test_misspelt_corner_is_refused(tmp_path, monkeypatch, name):
    for variable, value in environment(tmp_path, SIGNOFF_CORNER=name).items():
        monkeypatch.setenv(variable, value)
    with pytest.raises(SimError, match=f"unknown corner {name}"):
        Corner.from_environment()
