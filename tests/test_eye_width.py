import numpy as np
import pytest

from sevrx import prbs
from sevrx.eye import eye_edges, inner_eye_height, margin_scan, worse_path

UI = 80e-12
RAMP = 20e-12
LATE = 10.5e-12
STEP = 1e-12


def nrz(bits, late=LATE):
    """Two-level NRZ with straight 20 ps edges, each centred on its bit boundary.

    An edge that ends a run of two or more equal bits is late by `late`, so the
    inner eye closes on the latest edge on the left and on the earliest on the
    right: its edges lie at -UI/2 + late and +UI/2.
    """
    level = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    points = [(0.0, level[0])]
    for index in range(1, level.size):
        if level[index] == level[index - 1]:
            continue
        centre = index * UI
        if index >= 2 and level[index - 1] == level[index - 2]:
            centre += late
        points += [(centre - RAMP / 2, level[index - 1]), (centre + RAMP / 2, level[index])]
    points.append((level.size * UI, level[-1]))
    t, v = np.array(points).T
    return t, v


def scan_setup(late=LATE, reach=50):
    bits = prbs.prbs(7, 127)
    t, v = nrz(bits, late)
    index = np.arange(4, bits.size - 4)
    instants = (index + 0.5) * UI
    offsets = np.arange(-reach, reach + 1) * STEP
    return t, v, instants, bits[index], offsets


def test_edges_of_a_known_eye():
    t, v, instants, bits, offsets = scan_setup()
    left, right = eye_edges(offsets, margin_scan(t, v, instants, bits, offsets))
    assert left == pytest.approx(-UI / 2 + LATE, abs=0.05e-12)
    assert right == pytest.approx(UI / 2, abs=0.05e-12)
    assert right - left == pytest.approx(69.5e-12, abs=0.1e-12)


def test_edges_follow_the_late_edges():
    t, v, instants, bits, offsets = scan_setup(late=-LATE)
    left, right = eye_edges(offsets, margin_scan(t, v, instants, bits, offsets))
    assert left == pytest.approx(-UI / 2, abs=0.05e-12)
    assert right == pytest.approx(UI / 2 - LATE, abs=0.05e-12)


def test_scan_at_zero_offset_is_the_eye_height():
    t, v, instants, bits, offsets = scan_setup()
    heights = margin_scan(t, v, instants, bits, offsets)
    assert heights[offsets.size // 2] == pytest.approx(inner_eye_height(np.interp(instants, t, v), bits))
    assert heights[offsets.size // 2] == pytest.approx(2.0)


def test_shut_eye_has_no_width():
    t, v, instants, bits, offsets = scan_setup()
    heights = margin_scan(t, v, instants, 1 - bits, offsets)
    assert eye_edges(offsets, heights) == (0.0, 0.0)


@pytest.mark.parametrize(
    "widths, expected",
    [
        ({"e": 0.71, "o": 0.64}, ("o", 0.64)),
        ({"e": 0.64, "o": 0.71}, ("e", 0.64)),
    ],
)
def test_narrower_path_is_picked_either_way(widths, expected):
    assert worse_path(widths) == expected


def test_scan_that_ends_inside_the_eye_raises():
    t, v, instants, bits, offsets = scan_setup(reach=30)
    with pytest.raises(ValueError):
        eye_edges(offsets, margin_scan(t, v, instants, bits, offsets))


@pytest.mark.parametrize(
    "offsets, heights",
    [
        ([-1e-12, 1e-12, 2e-12], [0.1, 0.2, -0.1]),
        ([-1e-12, 0.0, 1e-12], [0.1, 0.2]),
        ([1e-12, 0.0, -1e-12], [-0.1, 0.2, -0.1]),
        ([-1e-12, 0.0, 1e-12], [-0.1, np.nan, -0.1]),
        ([0.0, 1e-12, 2e-12], [0.2, 0.1, -0.1]),
        ([], []),
    ],
)
def test_garbled_scan_raises(offsets, heights):
    with pytest.raises(ValueError):
        eye_edges(offsets, heights)


def test_scan_of_a_broken_waveform_raises():
    t, v, instants, bits, offsets = scan_setup()
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        margin_scan(t, v, instants, bits, offsets)
    with pytest.raises(ValueError):
        margin_scan(t[:-3], v[:-3], instants, bits, offsets)
