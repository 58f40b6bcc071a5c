import numpy as np
import pytest

from sevrx import waves


def square(period=100e-12, cycles=4, edge=10e-12, vdd=0.7):
    """Trapezoid clock starting low, first rising edge centred at period/4."""
    t = np.linspace(0, cycles * period, 4001)
    phase = (t % period) / period
    rise = period / 4
    v = np.interp(t % period, [0, rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2,
                               rise + period / 2 + edge / 2, period], [0, 0, vdd, vdd, 0, 0])
    return t, v


def test_rising_edges_at_known_times():
    t, v = square()
    rises = waves.crossings(t, v, 0.35)
    assert rises == pytest.approx(25e-12 + 100e-12 * np.arange(4), abs=0.05e-12)


def test_falling_edges_are_half_a_period_later():
    t, v = square()
    falls = waves.crossings(t, v, 0.35, rising=False)
    assert falls == pytest.approx(75e-12 + 100e-12 * np.arange(4), abs=0.05e-12)


def test_level_moves_the_crossing_along_the_edge():
    t, v = square()
    low = waves.crossings(t, v, 0.07)[0]
    high = waves.crossings(t, v, 0.63)[0]
    assert high - low == pytest.approx(8e-12, abs=0.05e-12)


def test_garbled_waveforms_raise():
    t, v = square()
    with pytest.raises(ValueError):
        waves.crossings(t[::-1], v, 0.35)
    with pytest.raises(ValueError):
        waves.crossings(t, v[:-1], 0.35)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        waves.crossings(t, bad, 0.35)


def test_logic_levels_and_their_failures():
    t, v = square()
    assert list(waves.logic_levels(t, v, [10e-12, 50e-12, 90e-12], 0.7)) == [0, 1, 0]
    with pytest.raises(ValueError):
        waves.logic_levels(t, v, [25e-12], 0.7)
    with pytest.raises(ValueError):
        waves.logic_levels(t, v, [500e-12], 0.7)
