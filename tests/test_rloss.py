from pathlib import Path

import numpy as np
import pytest

from sevrx.rloss import read_impedance, return_loss_db

CASES = Path(__file__).parent / "cases"


def loss_of(name):
    return return_loss_db(*read_impedance(CASES / name))


def test_75_ohm_per_leg():
    # 150 ohm differential in 100 ohm gives a reflection of 0.2
    loss, _ = loss_of("rloss_150ohm.txt")
    assert loss == pytest.approx(13.98, abs=0.01)


def test_matched_load():
    loss, _ = loss_of("rloss_100ohm.txt")
    assert loss > 200


def test_worst_point_first():
    loss, at_hz = loss_of("rloss_worst_first.txt")
    assert loss == pytest.approx(13.98, abs=0.01)
    assert at_hz == pytest.approx(10e6)


def test_worst_point_last():
    # The 1 MHz row lies outside the band and must be ignored
    loss, at_hz = loss_of("rloss_worst_last.txt")
    assert loss == pytest.approx(13.98, abs=0.01)
    assert at_hz == pytest.approx(6e9)


def test_capacitive_load():
    # 50 ohm and 150 fF per leg at 6 GHz, odd mode in a 50 ohm reference
    omega_rc = 2 * np.pi * 6e9 * 50 * 150e-15
    zdiff = 100 / (1 + 1j * omega_rc)
    loss, _ = return_loss_db([6e9], [zdiff])
    expected = -20 * np.log10(omega_rc / np.sqrt(4 + omega_rc**2))
    assert loss == pytest.approx(expected, abs=1e-6)
    assert loss == pytest.approx(17.08, abs=0.02)


def test_missing_file():
    with pytest.raises(FileNotFoundError):
        read_impedance(CASES / "no_such_file.txt")


@pytest.mark.parametrize("name", ["rloss_garbled.txt", "rloss_short_row.txt"])
def test_garbled_file(name):
    with pytest.raises(ValueError):
        read_impedance(CASES / name)


def test_no_point_in_band():
    with pytest.raises(ValueError):
        return_loss_db([1e6, 7e9], [100.0, 100.0])
