import numpy as np
import pytest

from sevrx.compare import AlignmentError, align


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return np.array(bits)


def delayed(sent, latency):
    startup = np.random.default_rng(3).integers(0, 2, latency)
    return np.concatenate((startup, sent[: sent.size - latency]))


def test_prbs7_period():
    sent = prbs7(254)
    assert np.array_equal(sent[:127], sent[127:])
    assert not np.array_equal(sent[:126], sent[1:127])


def test_known_shift():
    sent = prbs7(230)
    result = align(sent, delayed(sent, 47), max_latency=99)
    assert (result.latency_bits, result.errors, result.bits) == (47, 0, 183)


def test_planted_errors_counted_exactly():
    sent = prbs7(230)
    received = delayed(sent, 47)
    received[[60, 100, 229]] ^= 1
    result = align(sent, received, max_latency=99)
    assert (result.latency_bits, result.errors, result.bits) == (47, 3, 183)


def test_zero_latency_drops_startup_bits():
    sent = prbs7(200)
    received = sent.copy()
    received[:16] ^= 1
    result = align(sent, received, max_latency=20)
    assert (result.latency_bits, result.errors, result.bits) == (0, 0, 184)


def test_all_zeros_received_raises():
    with pytest.raises(AlignmentError, match="no latency aligns"):
        align(prbs7(230), np.zeros(230, dtype=int), max_latency=99)


def test_random_stream_raises():
    noise = np.random.default_rng(11).integers(0, 2, 230)
    with pytest.raises(AlignmentError, match="no latency aligns"):
        align(prbs7(230), noise, max_latency=99)


def test_ambiguous_latency_raises():
    clock = np.tile([0, 1], 115)
    with pytest.raises(AlignmentError, match="no latency aligns"):
        align(clock, delayed(clock, 10), max_latency=30)


def test_too_few_bits_raises():
    sent = prbs7(140)
    with pytest.raises(ValueError, match="fewer than 127 bits"):
        align(sent, sent, max_latency=10)


@pytest.mark.parametrize(
    "sent, received",
    [
        (prbs7(230), np.array([])),
        (np.array([]), prbs7(230)),
        (prbs7(230), np.where(prbs7(230) == 1, 2, 0)),
        (prbs7(230) * 0.7, prbs7(230)),
        (prbs7(230).reshape(10, 23), prbs7(230)),
    ],
)
def test_garbled_input_raises(sent, received):
    with pytest.raises(ValueError):
        align(sent, received, max_latency=10)


def test_latency_range_near_period_raises():
    sent = prbs7(400)
    with pytest.raises(ValueError, match="max_latency"):
        align(sent, sent, max_latency=100)
