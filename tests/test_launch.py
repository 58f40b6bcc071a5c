import json
import math

import numpy as np
import pytest

from sevrx import launch

VDD = 0.7
PERIOD = 666.67e-12
STEP = 0.5e-12


def square(time, period, delay):
    """Crossing half of vdd rising at delay + 5 ps + n period, with 10 ps ramps."""
    phase = np.mod(time - delay, period)
    ramp = 10e-12
    level = np.clip(phase / ramp, 0, 1) - np.clip((phase - period / 2) / ramp, 0, 1)
    return VDD * level


def word_output(time, changes, start_high=False):
    """A wire that toggles with a 10 ps ramp at each time in changes."""
    level = np.full_like(time, VDD if start_high else 0.0)
    for change in changes:
        rising = level[np.searchsorted(time, change) - 1] < VDD / 2
        ramp = np.clip((time - change) / 10e-12 + 0.5, 0, 1)
        level = np.where(time >= change - 5e-12, VDD * ramp if rising else VDD * (1 - ramp), level)
    return level


@pytest.fixture
def clock():
    time = np.arange(0, 5e-9, STEP)
    return time, square(time, PERIOD, 100e-12)


def test_known_delays(clock):
    time, clk = clock
    edges = 105e-12 + PERIOD * np.arange(8)
    early = word_output(time, [edges[1] + 360e-12, edges[3] + 360e-12])
    late = word_output(time, [edges[2] + 400e-12, edges[4] + 400e-12])
    low, high = launch.launch_window(time, clk, {"d0": early, "d1": late}, VDD, 0.0)
    assert low == pytest.approx(360e-12, abs=0.5e-12)
    assert high == pytest.approx(400e-12, abs=0.5e-12)
    swapped = launch.launch_window(time, clk, {"d0": late, "d1": early}, VDD, 0.0)
    assert swapped == pytest.approx((low, high), abs=1e-15)


def test_timed_from_rising_edge_not_falling(clock):
    time, clk = clock
    edges = 105e-12 + PERIOD * np.arange(8)
    output = word_output(time, [edges[2] + 50e-12])
    low, high = launch.launch_window(time, clk, {"e7": output}, VDD, 0.0)
    assert low == pytest.approx(50e-12, abs=0.5e-12)
    assert high == pytest.approx(50e-12, abs=0.5e-12)


def test_before_start_ignored(clock):
    time, clk = clock
    edges = 105e-12 + PERIOD * np.arange(8)
    output = word_output(time, [edges[0] + 100e-12, edges[3] + 380e-12])
    low, _ = launch.launch_window(time, clk, {"d0": output}, VDD, edges[1] - 1e-12)
    assert low == pytest.approx(380e-12, abs=0.5e-12)


def test_missing_or_garbled_input_fails(clock):
    time, clk = clock
    quiet = np.zeros_like(time)
    with pytest.raises(launch.LaunchError):
        launch.launch_window(time, clk, {"d0": quiet}, VDD, 0.0)
    with pytest.raises(launch.LaunchError):
        launch.launch_window(time, quiet, {"d0": square(time, PERIOD, 0)}, VDD, 0.0)
    garbled = clk.copy()
    garbled[100] = np.nan
    with pytest.raises(launch.LaunchError):
        launch.launch_window(time, garbled, {"d0": square(time, PERIOD, 0)}, VDD, 0.0)
    with pytest.raises(launch.LaunchError):
        launch.launch_window(time, clk, {"d0": square(time, PERIOD, 0)[:-1]}, VDD, 0.0)


def test_input_delays_take_fast_minimum_and_slow_maximum():
    measured = {"ff_cold": (366e-12, 368e-12), "ss_hot": (395e-12, 399.4e-12), "ss_cold": (390e-12, 402e-12),
                "tt": (300e-12, 500e-12)}
    assert launch.input_delays(measured) == (355.0, 415.0)
    measured["ss_hot"], measured["ss_cold"] = measured["ss_cold"], measured["ss_hot"]
    assert launch.input_delays(measured) == (355.0, 415.0)
    del measured["ff_cold"]
    with pytest.raises(launch.LaunchError):
        launch.input_delays(measured)


def test_outside():
    delays = (355.0, 410.0)
    assert launch.outside((360e-12, 400e-12), delays) == 0.0
    assert launch.outside((350e-12, 400e-12), delays) == pytest.approx(5.0)
    assert launch.outside((360e-12, 420e-12), delays) == pytest.approx(10.0)


def test_load(tmp_path):
    path = tmp_path / "launch.json"
    path.write_text(json.dumps({"input_delay_min_ps": 355, "input_delay_max_ps": 410}))
    assert launch.load(path) == (355.0, 410.0)
    path.write_text(json.dumps({"input_delay_min_ps": 410, "input_delay_max_ps": 355}))
    with pytest.raises(launch.LaunchError):
        launch.load(path)
    path.write_text("{")
    with pytest.raises(launch.LaunchError):
        launch.load(path)
    with pytest.raises(launch.LaunchError):
        launch.load(tmp_path / "none.json")


def test_committed_delays_hold_one_period():
    low, high = launch.load()
    assert 0 < low < high < launch.PERIOD_S * 1e12
    assert math.isclose(launch.PERIOD_S, 8 / 12e9)


def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("errors = 0\nlaunch_min_ps = 365.83\nlaunch_max_ps = 367.93\n")
    assert launch.read_figures(log) == pytest.approx((365.83e-12, 367.93e-12))
    log.write_text("errors = 0\nlaunch_min_ps = 365.83\n")
    with pytest.raises(launch.LaunchError):
        launch.read_figures(log)
    log.write_text("launch_min_ps = x\nlaunch_max_ps = 1\n")
    with pytest.raises(ValueError):
        launch.read_figures(log)
