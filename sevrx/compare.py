"""Bit comparison of the recovered stream against the sent pattern."""

import operator
from dataclasses import dataclass

import numpy as np

# PRBS7 repeats every 127 bits, so a latency and the same latency plus 127
# align equally well. The search stays well short of one period.
LATENCY_LIMIT = 100

ACCEPT_FRACTION = 0.10
REJECT_FRACTION = 0.30


class AlignmentError(ValueError):
    pass


@dataclass(frozen=True)
class Alignment:
    latency_bits: int
    errors: int
    bits: int


def _as_bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def align(sent, received, max_latency, min_compared=127, skip=16):
    """Find the latency L at which received[i] matches sent[i - L].

    The first `skip` received bits are left out. Only latencies whose overlap
    holds at least `min_compared` bits are tried, and the best one is accepted
    when it has at most 10% errors while every other has at least 30%.
    """
    sent = _as_bits("sent", sent)
    received = _as_bits("received", received)
    max_latency = operator.index(max_latency)
    min_compared = operator.index(min_compared)
    skip = operator.index(skip)
    if not 0 <= max_latency < LATENCY_LIMIT:
        raise ValueError(f"max_latency must be in [0, {LATENCY_LIMIT - 1}], got {max_latency}")
    if min_compared < 1 or skip < 0:
        raise ValueError("min_compared must be positive and skip not negative")

    # error rate at every latency
    trials = []
    for latency in range(max_latency + 1):
        first = max(skip, latency)
        last = min(received.size, sent.size + latency)
        count = last - first
        if count < min_compared:
            continue
        errors = np.count_nonzero(received[first:last] != sent[first - latency:last - latency])
        trials.append((errors / count, latency, int(errors), count))
    if not trials:
        raise ValueError(
            f"fewer than {min_compared} bits overlap at every latency up to {max_latency} "
            f"({sent.size} sent, {received.size} received, {skip} skipped)"
        )

    # unique best latency
    trials.sort()
    rate, latency, errors, count = trials[0]
    runner_up = trials[1] if len(trials) > 1 else None
    if rate > ACCEPT_FRACTION or (runner_up is not None and runner_up[0] < REJECT_FRACTION):
        detail = f"best latency {latency} with {rate:.0%} errors"
        if runner_up is not None:
            detail += f", next {runner_up[1]} with {runner_up[0]:.0%}"
        raise AlignmentError(f"no latency aligns the received bits ({detail})")
    return Alignment(latency_bits=latency, errors=errors, bits=count)
