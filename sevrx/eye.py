"""Eye height at the slicer input and waveform sampling."""

import numpy as np


def _finite_vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def inner_eye_height(values, bits):
    """Lowest one less highest zero, in the unit of values (negative when closed)."""
    values = _finite_vector("values", values)
    bits = np.asarray(bits)
    if bits.shape != values.shape:
        raise ValueError(f"{values.size} values but {bits.size} bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits holds values other than 0 and 1")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worse_path(heights):
    """Name and height of the path with the smallest eye."""
    if not heights:
        raise ValueError("no path heights given")
    for name, height in heights.items():
        if not np.isfinite(height):
            raise ValueError(f"eye height of {name} is not finite")
    name = min(heights, key=heights.get)
    return name, float(heights[name])


def sample(t, v, instants):
    """Linear interpolation of the waveform (t, v) at the given instants."""
    t = _finite_vector("t", t)
    v = _finite_vector("v", v)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if t.size != v.size:
        raise ValueError(f"{t.size} time points but {v.size} values")
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("t must hold at least two strictly increasing points")
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a non-empty set of finite times")
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        raise ValueError(
            f"instant {instants[outside][0]:.6g} s lies outside the waveform "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    return np.interp(instants, t, v)


def margin_scan(t, v, instants, bits, offsets):
    """Inner eye height with every sampling instant moved by each offset in turn."""
    offsets = _finite_vector("offsets", offsets)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    return np.array([inner_eye_height(sample(t, v, instants + offset), bits) for offset in offsets])


def eye_edges(offsets, heights):
    """First offsets either side of zero at which a margin scan closes, interpolated between scan points.

    An eye that is shut at zero offset has both edges at zero. A scan that is
    still open at its first or last point cannot give an edge and raises.
    """
    offsets = _finite_vector("offsets", offsets)
    heights = _finite_vector("heights", heights)
    if offsets.size != heights.size:
        raise ValueError(f"{offsets.size} offsets but {heights.size} heights")
    if offsets.size < 3 or not np.all(np.diff(offsets) > 0):
        raise ValueError("offsets must hold at least three strictly increasing points")
    centre = np.flatnonzero(offsets == 0.0)
    if centre.size != 1:
        raise ValueError("the scan must include the nominal instant (offset 0)")
    centre = int(centre[0])
    if centre == 0 or centre == offsets.size - 1:
        raise ValueError("the scan must reach both sides of the nominal instant")
    if heights[centre] <= 0:
        return 0.0, 0.0

    def edge(step):
        index = centre
        while heights[index + step] > 0:
            index += step
            if index + step < 0 or index + step >= heights.size:
                raise ValueError("the eye is still open at the end of the scan")
        outside = index + step
        share = heights[index] / (heights[index] - heights[outside])
        return float(offsets[index] + share * (offsets[outside] - offsets[index]))

    return edge(-1), edge(1)


def agreement_pct(model_heights, lane_heights):
    """Largest difference of the model's eye height from the transistors', in percent of the transistors'."""
    if not model_heights or set(model_heights) != set(lane_heights):
        raise ValueError("agreement needs the same paths from the model and the lane")
    worst = 0.0
    for name, lane in lane_heights.items():
        found = model_heights[name]
        if not (np.isfinite(lane) and np.isfinite(found)):
            raise ValueError(f"eye height of {name} is not finite")
        if lane <= 0:
            raise ValueError(f"the transistor eye of {name} is closed, so agreement has no meaning")
        worst = max(worst, abs(found - lane) / lane * 100.0)
    return worst
