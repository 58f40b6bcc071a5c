"""Seeded PWL drive of the bench transmitter (tx_model)."""

import numpy as np


def check_bits(bits):
    if bits is None or isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a sequence of 0 and 1")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biu" or not np.isin(array, (0, 1)).all():
        raise ValueError("bits must contain only 0 and 1")
    return array.astype(np.uint8)


def pwl_points(bits, ui, t_start, t_edge=20e-12, swing=0.5):
    """Differential open-circuit drive as a list of (t, v) corners.

    The drive is zero up to t_start, and bit k is +swing or -swing from
    t_start + k ui. Each level change starts on its bit boundary and takes
    t_edge, the first one from zero included. Points are only placed on
    edge corners, and the last level holds after the last bit.
    """
    bits = check_bits(bits)
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not 0 < t_edge < ui:
        raise ValueError("t_edge must be between 0 and ui")
    if not t_start >= 0:
        raise ValueError("t_start must not be negative")
    if not swing > 0:
        raise ValueError("swing must be positive")

    points = [(0.0, 0.0)]
    if t_start > 0:
        points.append((float(t_start), 0.0))
    level = 0.0
    for index, bit in enumerate(bits):
        new_level = swing if bit else -swing
        if new_level == level:
            continue
        boundary = t_start + index * ui
        if points[-1][0] != boundary:
            points.append((boundary, level))
        points.append((boundary + t_edge, new_level))
        level = new_level
    return points


def pwl_text(points, scale):
    pairs = [f"{t * 1e12:.4f}p {v * scale + 0.0:.6g}" for t, v in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    return "\n".join(lines)


def source_lines(name, node_p, node_n, bits, ui, t_start, t_edge=20e-12, swing=0.5):
    """ngspice text for the two legs of one transmitter, V<name>_p and V<name>_n.

    Leg p carries +v/2 and leg n -v/2 about ground, where v is the
    differential drive of pwl_points. Both legs are zero at t = 0, so the
    operating point sees no differential and the coupling capacitors of the
    channel start uncharged.
    """
    points = pwl_points(bits, ui, t_start, t_edge, swing)
    return (f"V{name}_p {node_p} 0 PWL(\n{pwl_text(points, 0.5)} )\n"
            f"V{name}_n {node_n} 0 PWL(\n{pwl_text(points, -0.5)} )\n")
