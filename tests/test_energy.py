import numpy as np
import pytest

from sevrx.energy import energy_per_bit

UI = 83.33e-12


def test_constant_current():
    t = np.linspace(0.0, 120 * UI, 1201)
    current = np.full(t.size, -10e-3)
    result = energy_per_bit(t, current, 0.7, 10 * UI, 110 * UI, 100)
    assert result == pytest.approx(0.5833, rel=1e-3)


def test_ramp_with_window_between_samples():
    t = np.linspace(0.0, 1e-9, 7)
    current = -20e-3 * t / 1e-9
    result = energy_per_bit(t, current, 0.7, 0.1e-9, 0.9e-9, 10)
    assert result == pytest.approx(0.7 * 10e-3 * 0.8e-9 / 10 * 1e12, rel=1e-9)


def test_positive_sign_for_sunk_current():
    t = np.linspace(0.0, 120 * UI, 121)
    current = np.full(t.size, 10e-3)
    assert energy_per_bit(t, current, 0.7, 0.0, 100 * UI, 100, sign=1) == pytest.approx(0.5833, rel=1e-3)


def test_sign_error_raises():
    t = np.linspace(0.0, 120 * UI, 121)
    current = np.full(t.size, 10e-3)
    with pytest.raises(ValueError, match="not positive"):
        energy_per_bit(t, current, 0.7, 0.0, 100 * UI, 100)


@pytest.mark.parametrize("t_start, t_stop", [(-UI, 50 * UI), (50 * UI, 121 * UI), (60 * UI, 50 * UI)])
def test_window_outside_data_raises(t_start, t_stop):
    t = np.linspace(0.0, 120 * UI, 121)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit(t, np.full(t.size, -10e-3), 0.7, t_start, t_stop, 100)


def test_zero_bits_raises():
    t = np.linspace(0.0, 120 * UI, 121)
    with pytest.raises(ValueError, match="bits"):
        energy_per_bit(t, np.full(t.size, -10e-3), 0.7, 0.0, 100 * UI, 0)


@pytest.mark.parametrize(
    "t, current",
    [
        ([0.0, 1e-12, 2e-12], [-1e-3, -1e-3]),
        ([0.0, 2e-12, 1e-12], [-1e-3, -1e-3, -1e-3]),
        ([0.0, 1e-12, 2e-12], [-1e-3, np.nan, -1e-3]),
    ],
)
def test_garbled_waveform_raises(t, current):
    with pytest.raises(ValueError):
        energy_per_bit(t, current, 0.7, 0.0, 1e-12, 1)
