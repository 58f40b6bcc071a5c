import numpy as np
import pytest

from sevrx import eye
from sevrx.eye import inner_eye_height, sample, worse_path

BITS = np.array([1, 0, 0, 1, 1, 0, 1, 0])


def test_two_level_signal():
    values = np.where(BITS == 1, 0.030, -0.030)
    assert inner_eye_height(values, BITS) == pytest.approx(0.060, abs=1e-12)


def test_swapped_bits_close_the_eye():
    values = np.where(BITS == 1, 0.030, -0.030)
    assert inner_eye_height(values, 1 - BITS) == pytest.approx(-0.060, abs=1e-12)


def test_inner_levels_set_the_height():
    values = np.array([0.045, -0.020, -0.035, 0.030, 0.050, -0.030, 0.040, -0.025])
    assert inner_eye_height(values, BITS) == pytest.approx(0.050, abs=1e-12)


@pytest.mark.parametrize(
    "heights, expected",
    [
        ({"even": 0.052, "odd": 0.041}, ("odd", 0.041)),
        ({"even": 0.041, "odd": 0.052}, ("even", 0.041)),
        ({"odd": 0.010, "even": -0.004}, ("even", -0.004)),
    ],
)
def test_worse_path(heights, expected):
    assert worse_path(heights) == expected


@pytest.mark.parametrize(
    "values, bits",
    [
        (np.array([0.03, -0.03]), np.array([1, 0, 1])),
        (np.array([0.03, -0.03]), np.array([1, 2])),
        (np.array([0.03, 0.02]), np.array([1, 1])),
        (np.array([0.03, np.nan]), np.array([1, 0])),
        (np.array([]), np.array([])),
    ],
)
def test_garbled_eye_input_raises(values, bits):
    with pytest.raises(ValueError):
        inner_eye_height(values, bits)


def test_worse_path_garbled_raises():
    with pytest.raises(ValueError):
        worse_path({})
    with pytest.raises(ValueError):
        worse_path({"even": 0.03, "odd": float("nan")})


def test_sample_interpolates():
    t = np.array([0.0, 10e-12, 20e-12, 40e-12])
    v = np.array([0.0, 0.10, -0.10, 0.30])
    result = sample(t, v, [5e-12, 15e-12, 30e-12, 40e-12])
    assert result == pytest.approx([0.05, 0.0, 0.10, 0.30], abs=1e-12)


@pytest.mark.parametrize(
    "t, v, instants",
    [
        ([0.0, 10e-12, 20e-12], [0.0, 0.1, 0.2], [21e-12]),
        ([0.0, 10e-12, 20e-12], [0.0, 0.1, 0.2], [-1e-12]),
        ([0.0, 10e-12, 10e-12], [0.0, 0.1, 0.2], [5e-12]),
        ([0.0, 20e-12, 10e-12], [0.0, 0.1, 0.2], [5e-12]),
        ([0.0, 10e-12, 20e-12], [0.0, 0.1], [5e-12]),
        ([0.0, 10e-12, 20e-12], [0.0, 0.1, 0.2], []),
    ],
)
def test_sample_garbled_raises(t, v, instants):
    with pytest.raises(ValueError):
        sample(t, v, instants)


def test_agreement_is_the_worse_path_in_percent_of_the_transistors():
    assert eye.agreement_pct({"e": 0.110, "o": 0.090}, {"e": 0.100, "o": 0.100}) == pytest.approx(10.0)
    assert eye.agreement_pct({"e": 0.100, "o": 0.150}, {"e": 0.100, "o": 0.100}) == pytest.approx(50.0)
    assert eye.agreement_pct({"e": 0.150, "o": 0.100}, {"e": 0.100, "o": 0.100}) == pytest.approx(50.0)
    # relative to the lane, not the model: 0.05 against 0.1 is 50%, not 100%
    assert eye.agreement_pct({"e": 0.05}, {"e": 0.1}) == pytest.approx(50.0)


def test_agreement_refuses_missing_paths_and_closed_eyes():
    with pytest.raises(ValueError):
        eye.agreement_pct({"e": 0.1}, {"e": 0.1, "o": 0.1})
    with pytest.raises(ValueError):
        eye.agreement_pct({"e": 0.1}, {"e": -0.01})
    with pytest.raises(ValueError):
        eye.agreement_pct({"e": float("nan")}, {"e": 0.1})
    with pytest.raises(ValueError):
        eye.agreement_pct({}, {})
