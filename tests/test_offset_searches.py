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


def test_sweep_returns_the_transfer():
    transfer = 3.1e-3 * (np.arange(64) - 32) - 2.5e-6 * (np.arange(64) - 32) ** 3 + 0.7e-3
    points = searches.sweep_trim(lambda code, volts: 1 if volts > transfer[code] else -1)
    assert np.max(np.abs(points - transfer)) <= 0.25e-3
    figures = searches.reach_figures(points)
    assert figures["low"] == pytest.approx(transfer[0] - transfer[32], abs=0.5e-3)
    assert figures["high"] == pytest.approx(transfer[63] - transfer[32], abs=0.5e-3)
    assert figures["step_max"] == pytest.approx(np.max(np.diff(transfer)), abs=0.5e-3)


def test_sweep_with_a_swapped_slicer_fails():
    with pytest.raises(OffsetError):
        searches.sweep_trim(lambda code, volts: -1 if volts > TRANSFER[code] else 1)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert searches.worst({"a": 0.002, "b": -0.009, "c": 0.004}) == ("b", -0.009)
    assert searches.worst({"c": 0.004, "b": -0.009, "a": 0.002}) == ("b", -0.009)
    assert searches.worst({"a": 0.009, "b": -0.002}) == ("a", 0.009)
    assert searches.worst({"b": -0.002, "a": 0.009}) == ("a", 0.009)


def test_data_slicer_after_the_loop():
    assert searches.data_after_loop(0.003, -0.002, 0.0011) == pytest.approx(0.0061)
    assert searches.data_after_loop(-0.002, 0.003, 0.0011) == pytest.approx(0.0061)
    assert searches.nearer(-0.003, 0.001) and not searches.nearer(-0.001, 0.003)


@pytest.mark.parametrize("bad", [0, 2, None])
def test_bad_decisions_fail(bad):
    with pytest.raises(OffsetError):
        searches.TrimSearch().update(bad)
    with pytest.raises(OffsetError):
        searches.Bracket().add(0.001, bad)


def test_bad_samples_fail():
    with pytest.raises(OffsetError):
        searches.Bracket().add(float("nan"), 1)
    with pytest.raises(OffsetError):
        searches.Bracket().point()
    with pytest.raises(OffsetError):
        searches.fit_reference([(0.001, 0, 0, 0), (0.002, 1, 0, 0)], 0)
    with pytest.raises(OffsetError):
        searches.fit_reference([(0.001, 0, 0, 0), (0.001, 0, 0, 0), (0.001, 0, 0, 0)], 0)
    with pytest.raises(OffsetError):
        searches.reach_figures(np.zeros(32))
    with pytest.raises(OffsetError):
        searches.reach_figures(np.full(64, np.nan))
    with pytest.raises(OffsetError):
        searches.worst({})


def test_fit_separates_the_taps_from_the_cal_zero():
    rng = np.random.default_rng(5)
    rows = []
    for _ in range(12):
        code, first, second = int(rng.integers(-5, 6)), int(rng.choice([-1, 1])), int(rng.choice([-1, 1]))
        rows.append((0.0042 - 0.0011 * (code - 3) + 0.035 * first - 0.033 * second, code, first, second))
    reference, lsb = searches.fit_reference(rows, 3)
    assert reference == pytest.approx(0.0042, abs=1e-9)
    assert lsb == pytest.approx(0.0011, abs=1e-9)
