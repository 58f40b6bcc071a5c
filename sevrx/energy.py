"""Supply energy per bit from a transient supply current."""

import operator

import numpy as np


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits, sign=-1):
    """Energy drawn from vdd over [t_start, t_stop], in pJ per bit.

    sign: -1 for an ngspice source current, which is negative while the source delivers.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    bits = operator.index(bits)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("t and i_supply must be 1-D arrays of the same length (two points at least)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("t or i_supply holds a value that is not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t must be strictly increasing")
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, got {sign}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    if bits <= 0:
        raise ValueError(f"bits must be positive, got {bits}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s is empty or lies outside "
            f"the data [{t[0]:.6g}, {t[-1]:.6g}] s"
        )

    # trapezoid over the window, ends interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = vdd * sign * np.interp(times, t, current)
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)))

    if energy <= 0:
        raise ValueError(f"supply energy is {energy * 1e12:.4g} pJ, not positive; check the current sign")
    return energy / bits * 1e12
