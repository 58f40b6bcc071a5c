import re

import numpy as np
import pytest

from sevrx.prbs import prbs
from sevrx.tx import pwl_points, source_lines

UI = 83.333e-12


def level_at(points, t):
    times, values = zip(*points)
    return float(np.interp(t, times, values))


def parse_sources(text):
    sources = {}
    for match in re.finditer(r"^V(\S+) (\S+) 0 PWL\((.*?)\)", text, re.S | re.M):
        fields = match.group(3).replace("+", " ").split()
        times = [float(field[:-1]) * 1e-12 for field in fields[0::2]]
        values = [float(field) for field in fields[1::2]]
        sources[match.group(1)] = (times, values)
    return sources


def test_zero_until_start():
    points = pwl_points([1, 0, 1], UI, t_start=200e-12)
    assert points[0] == (0.0, 0.0)
    assert level_at(points, 199e-12) == 0.0
    assert level_at(points, 200e-12) == 0.0
    assert level_at(points, 210e-12) == pytest.approx(0.25)


def test_levels_after_edges():
    bits = [1, 1, 0, 0, 0, 1, 0]
    start = 100e-12
    points = pwl_points(bits, UI, start, t_edge=20e-12, swing=0.5)
    for index, bit in enumerate(bits):
        settled = start + index * UI + 25e-12
        assert level_at(points, settled) == pytest.approx(0.5 if bit else -0.5)

    # two zero corners, the rise from zero, then edges at bits 2, 5 and 6
    assert len(points) == 3 + 2 * 3
    assert level_at(points, start + 2 * UI + 10e-12) == pytest.approx(0.0)


def test_edges_are_monotonic_in_time():
    points = pwl_points(prbs(7, 127), UI, 0.0)
    times = [t for t, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("bits", [None, [], "0110", [0, 2, 1], [0.5, 1], [[0, 1]]])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        pwl_points(bits, UI, 0.0)


def test_bad_timing_raises():
    with pytest.raises(ValueError):
        pwl_points([1, 0], UI, 0.0, t_edge=UI)
    with pytest.raises(ValueError):
        pwl_points([1, 0], UI, -1e-12)


@pytest.mark.parametrize("first_bit", [0, 1])
@pytest.mark.parametrize("start", [0.0, 150e-12])
@pytest.mark.parametrize("seed", [1, 0x2A, 0x7F])
def test_every_source_starts_at_zero_differential(first_bit, start, seed):
    bits = np.concatenate([[first_bit], prbs(7, 40, seed=seed)])
    text = source_lines("tx", "src_p", "src_n", bits, UI, start)
    sources = parse_sources(text)
    assert set(sources) == {"tx_p", "tx_n"}
    times_p, values_p = sources["tx_p"]
    times_n, values_n = sources["tx_n"]
    assert times_p[0] == 0.0 and times_n[0] == 0.0
    assert values_p[0] == 0.0 and values_n[0] == 0.0
    assert times_p == times_n
    assert np.allclose(np.add(values_p, values_n), 0.0)

    # leg p follows the first bit once the edge is done
    settled = start + 25e-12
    expected = 0.25 if first_bit else -0.25
    assert np.interp(settled, times_p, values_p) == pytest.approx(expected, abs=1e-6)
