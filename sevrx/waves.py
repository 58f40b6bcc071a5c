"""Edges and levels of simulated waveforms."""

import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal one-dimensional arrays of at least two points")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise ValueError("crossings needs finite values on an increasing time axis")
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def logic_levels(t, v, instants, vdd):
    """Logic values of a rail-to-rail signal at the given instants; a level between 30% and 70% of vdd raises."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    sampled = np.interp(instants, t, v)
    if np.any((sampled > 0.3 * vdd) & (sampled < 0.7 * vdd)):
        worst = sampled[np.argmin(np.abs(sampled - 0.5 * vdd))]
        raise ValueError(f"a logic output sits at {worst:.3f} V, between levels, at a sampling instant")
    return (sampled > 0.5 * vdd).astype(np.uint8)
