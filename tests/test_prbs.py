import numpy as np
import pytest

from sevrx.prbs import prbs


def longest_run(bits, value):
    doubled = np.concatenate([bits, bits])
    best = run = 0
    for bit in doubled:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs7_first_bits_seed_1():
    # b[n] = b[n-6] ^ b[n-7] from a register of 0000001:
    # five zeros, then b5 = b[-1] = 1, b6 = b0 ^ b[-1] = 1, b11 = b5 = 1,
    # b13 = b7 ^ b6 = 1
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]
    assert prbs(7, 16).tolist() == expected


def test_prbs7_period_and_balance():
    bits = prbs(7, 3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])
    assert bits[:127].sum() == 64


def test_prbs7_runs():
    period = prbs(7, 127)
    assert longest_run(period, 1) == 7
    assert longest_run(period, 0) == 6


def test_prbs9_period():
    bits = prbs(9, 2 * 511)
    assert np.array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256
    assert not np.array_equal(bits[:511], np.roll(bits[:511], 1))


def test_prbs31_recurrence():
    bits = prbs(31, 400, seed=0x1234567).astype(int)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])


@pytest.mark.parametrize("seed", [2, 0x40, 0x55, 0x7F])
def test_prbs7_seeds_give_shifted_copies(seed):
    reference = prbs(7, 127)
    other = prbs(7, 127, seed=seed)
    shifts = [k for k in range(127) if np.array_equal(np.roll(reference, -k), other)]
    assert len(shifts) == 1 and shifts[0] != 0


@pytest.mark.parametrize("order, count, seed", [
    (8, 10, 1), (7, 10, 0), (7, 10, 128), (31, 10, -1), (7, -1, 1), (7, 2.5, 1),
])
def test_prbs_bad_arguments(order, count, seed):
    with pytest.raises(ValueError):
        prbs(order, count, seed)


def test_prbs_zero_count():
    assert prbs(9, 0).size == 0
