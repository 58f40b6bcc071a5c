"""PRBS patterns for the bench transmitters."""

import numpy as np

# order: the other tap of x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 31: 28}


def prbs(order, count, seed=1):
    """Return `count` bits of PRBS `order` as a uint8 array of 0 and 1.

    The register holds the last `order` bits, bit k of `seed` being the bit
    k + 1 places back, and every new bit is b[n] = b[n - tap] ^ b[n - order].
    This is the usual shift-left register whose new bit is both shifted in
    and sent.
    """
    if isinstance(order, bool) or order not in TAPS:
        raise ValueError(f"PRBS order {order!r} is not supported (7, 9 or 31)")
    if isinstance(count, bool) or int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count!r}")
    if isinstance(seed, bool) or int(seed) != seed or not 0 < seed < (1 << order):
        raise ValueError(f"seed must be in 1..{(1 << order) - 1}, got {seed!r}")
    count = int(count)
    tap = TAPS[order]

    # history, oldest first, then the new bits
    bits = np.zeros(order + count, dtype=np.uint8)
    bits[:order] = [(int(seed) >> (order - 1 - k)) & 1 for k in range(order)]

    # a block of `tap` new bits depends only on bits already known
    position = order
    while position < order + count:
        size = min(tap, order + count - position)
        bits[position:position + size] = (bits[position - tap:position - tap + size]
                                          ^ bits[position - order:position - order + size])
        position += size
    return bits[order:]
