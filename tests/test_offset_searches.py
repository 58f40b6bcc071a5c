import numpy as np
import pytest

from sevrx.offset import OffsetError, searches

TRANSFER = 3.5e-3 * (np.arange(64) - 32)


def test_trim_search_finds_the_boundary():
    for boundary in (0, 1, 17, 32, 62):
        search = searches.TrimSearch()
        while not search.done:
            search.update(1 if search.probe() <= boundary else -1)
        assert search.code == boundary and search.rail == 0
    search = searches.TrimSearch()
    while not search.done:
        search.update(1)
    assert (search.code, search.rail) == (63, 1)
    search = searches.TrimSearch()
    while not search.done:
        search.update(-1)
    assert (search.code, search.rail) == (0, -1)


@pytest.mark.parametrize("bad", [0, 2, None])
def test_bad_decisions_fail(bad):
    with pytest.raises(OffsetError):
        searches.TrimSearch().update(bad)
    with pytest.raises(OffsetError):
        searches.Bracket().add(0.001, bad)


def test_bracket_bounds_and_point():
    bracket = searches.Bracket([(0.003, 1), (0.001, -1), (0.004, 1), (0.0005, -1)])
    assert (bracket.below, bracket.above) == (0.001, 0.003)
    assert bracket.point() == pytest.approx(0.002)
    assert searches.Bracket([(0.003, 1)]).target(0.0, 0.001) == pytest.approx(0.002)
    assert searches.Bracket([(0.003, -1)]).target(0.0, 0.001) == pytest.approx(0.004)
    assert searches.Bracket().target(0.0007, 0.001) == pytest.approx(0.0007)


def test_bad_samples_fail():
    with pytest.raises(OffsetError):
        searches.Bracket().add(float("nan"), 1)
    with pytest.raises(OffsetError):
        searches.Bracket().point()
    with pytest.raises(OffsetError):
        searches.fit_line([(0.001, 0), (0.002, 0)], 0)
    with pytest.raises(OffsetError):
        searches.fit_line([(0.001, 0, 1)], 0)
    with pytest.raises(OffsetError):
        searches.fit_line([(float("nan"), 1), (0.002, 0)], 0)
    with pytest.raises(OffsetError):
        searches.reach_figures(np.zeros(32))
    with pytest.raises(OffsetError):
        searches.reach_figures(np.full(64, np.nan))
    with pytest.raises(OffsetError):
        searches.worst({})


def test_line_gives_the_cal_zero_and_lsb():
    rows = [(0.0042 - 0.0011 * (code - 3), code) for code in (3, 3, 5, -2, 4)]
    zero, lsb = searches.fit_line(rows, 3)
    assert zero == pytest.approx(0.0042) and lsb == pytest.approx(0.0011)
    assert searches.fit_line(rows, 0)[0] == pytest.approx(0.0042 + 3 * 0.0011)
    assert searches.fit_line([(0.0031, 2)], 0, 0.001)[0] == pytest.approx(0.0051)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert searches.worst({"a": 0.002, "b": -0.009, "c": 0.004}) == ("b", -0.009)
    assert searches.worst({"c": 0.004, "b": -0.009, "a": 0.002}) == ("b", -0.009)
    assert searches.worst({"a": 0.009, "b": -0.002}) == ("a", 0.009)
    assert searches.worst({"b": -0.002, "a": 0.009}) == ("a", 0.009)


def test_data_slicer_after_the_loop():
    assert searches.data_after_loop(0.003, -0.002, 0.0011) == pytest.approx(0.0061)
    assert searches.data_after_loop(-0.002, 0.003, 0.0011) == pytest.approx(0.0061)


@pytest.mark.parametrize("point", [0.0131, -0.0131, 0.0002, -0.0452])
def test_switching_point_from_either_side(point):
    calls = []

    def decide(volts):
        calls.append(volts)
        return 1 if volts > point else -1

    found = searches.switching_point(decide, 0.0, 0.5e-3, 4e-3, 16)
    assert found == pytest.approx(point, abs=0.25e-3)
    # a guess within a step takes two decisions
    calls.clear()
    assert searches.switching_point(decide, point + 0.3e-3, 0.5e-3, 0.5e-3, 16) == pytest.approx(point, abs=0.25e-3)
    assert len(calls) == 2


def test_sweep_returns_the_transfer_in_few_decisions():
    transfer = 3.1e-3 * (np.arange(64) - 32) - 2.5e-6 * (np.arange(64) - 32) ** 3 + 0.7e-3
    calls = []

    def decide(code, volts):
        calls.append(code)
        return 1 if volts > transfer[code] else -1

    points = searches.sweep_trim(decide)
    assert np.max(np.abs(points - transfer)) <= 0.25e-3
    assert len(calls) <= 3 * 64
    assert calls[0] == 32 and calls[-1] == 0
    figures = searches.reach_figures(points)
    assert figures["low"] == pytest.approx(transfer[0] - transfer[32], abs=0.5e-3)
    assert figures["high"] == pytest.approx(transfer[63] - transfer[32], abs=0.5e-3)
    assert figures["step_max"] == pytest.approx(np.max(np.diff(transfer)), abs=0.5e-3)
    assert figures["step_min"] == pytest.approx(np.min(np.diff(transfer)), abs=0.5e-3)


def test_sweep_with_a_swapped_slicer_fails():
    with pytest.raises(OffsetError):
        searches.sweep_trim(lambda code, volts: -1 if volts > TRANSFER[code] else 1)


def test_sweep_with_a_stuck_slicer_fails():
    with pytest.raises(OffsetError):
        searches.sweep_trim(lambda code, volts: 1)
