"""Searches and fits of the offset bench, free of the simulator."""

from dataclasses import dataclass

import numpy as np

from sevrx.offset import OffsetError
from sevrx.sim.constants import TRIM_BITS, TRIM_CENTRE


def sar_probe(code, bit):
    return code | (1 << bit)


@dataclass
class TrimSearch:
    """The logic's trim as a bisection over the trim code.

    A decision of +1 (summer output above the switching point) asks for a
    higher code, because a higher code raises the switching point. The search
    ends on the highest code that still decided +1, so the switching point
    lies between that code and the next. rail is +1 or -1 when the code is
    pinned at 63 or 0 with the decisions still one-sided.
    """
    bits: int = TRIM_BITS
    code: int = 0
    bit: int = TRIM_BITS - 1
    rail: int = 0
    done: bool = False
    checking_zero: bool = False

    def probe(self):
        if self.checking_zero:
            return 0
        return sar_probe(self.code, self.bit)

    def update(self, decision):
        if decision not in (1, -1):
            raise OffsetError(f"decision {decision} is not +1 or -1")
        probe = self.probe()
        if self.checking_zero:
            self.rail = -1 if decision < 0 else 0
            self.done = True
            return
        if decision > 0:
            self.code = probe
        if self.bit == 0:
            top = 2 ** self.bits - 1
            if self.code == top:
                self.rail = 1
                self.done = True
            elif self.code == 0:
                self.checking_zero = True
            else:
                self.done = True
        else:
            self.bit -= 1


class Bracket:
    """Switching point of one slicer from (summer output, decision) pairs."""

    def __init__(self, pairs=()):
        self.below = -np.inf
        self.above = np.inf
        for value, decision in pairs:
            self.add(value, decision)

    def add(self, value, decision):
        if decision not in (1, -1) or not np.isfinite(value):
            raise OffsetError(f"sample {value} with decision {decision} is not usable")
        if decision > 0:
            self.above = min(self.above, value)
        else:
            self.below = max(self.below, value)

    def closed(self):
        return np.isfinite(self.below) and np.isfinite(self.above)

    def width(self):
        return self.above - self.below

    def point(self):
        """Switching point: the middle of the bracket, or the middle of the overlap when decisions disagree."""
        if not self.closed():
            raise OffsetError("the switching point was not bracketed")
        return 0.5 * (self.below + self.above)

    def target(self, guess, spread):
        """Summer output to probe next: the middle when closed, otherwise a step outward."""
        if self.closed():
            return self.point()
        if np.isfinite(self.above):
            return self.above - spread
        if np.isfinite(self.below):
            return self.below + spread
        return guess


def fit_line(samples, base, lsb=None):
    """Summer output at the offset code base, and the offset LSB, from (value, offset code) pairs.

    A positive code lowers the output, so the LSB comes out positive. With
    lsb given only the output at base is fitted.
    """
    rows = np.array(samples, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 1 or not np.all(np.isfinite(rows)):
        raise OffsetError("the cal zero needs complete (value, code) samples")
    if lsb is not None:
        return float(np.mean(rows[:, 0] + lsb * (rows[:, 1] - base))), float(lsb)
    if len(set(rows[:, 1])) < 2:
        raise OffsetError("the samples do not separate the offset code from the cal zero")
    slope, intercept = np.polyfit(rows[:, 1] - base, rows[:, 0], 1)
    return float(intercept), float(-slope)


def data_after_loop(data_residual, error_residual, offset_lsb):
    """The data slicer's offset once the offset loop has centred the error slicer."""
    return abs(data_residual - error_residual) + abs(offset_lsb)


def worst(values):
    """The entry with the largest magnitude, as (key, value)."""
    if not values:
        raise OffsetError("no residual to judge")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def sweep_order():
    """Trim codes from the centre up, then from below the centre down."""
    top = 2 ** TRIM_BITS
    return list(range(TRIM_CENTRE, top)) + list(range(TRIM_CENTRE - 1, -1, -1))


def switching_point(decide, guess, resolution, first_step, probes):
    """Switching point of a noiseless slicer near guess, to within resolution.

    decide(volts) is +1 above the point. The first probes step outward from
    guess by first_step until the decisions change, doubling after three
    steps, and the bracket is then halved.
    """
    bracket = Bracket()
    value, step = guess, first_step
    for count in range(probes):
        decision = decide(value)
        bracket.add(value, decision)
        if bracket.closed():
            # one exact step closes it
            if bracket.width() <= resolution * (1 + 1e-9):
                return bracket.point()
            value = bracket.point()
            continue
        value = value - step if decision > 0 else value + step
        if count >= 2:
            step *= 2
    raise OffsetError(f"no switching point within {probes} decisions of {guess * 1e3:.2f} mV")


def sweep_trim(decide, resolution=0.5e-3, probes=16, first_spread=4e-3, step_guess=3.5e-3):
    """Switching point at every trim code from decide(code, volts) -> +1 or -1.

    The transfer is monotonic, so each code starts from the straight line
    through its two neighbours already found and is resolved in two or three
    decisions, where a search from scratch takes about eight.
    """
    points = {}
    for code in sweep_order():
        side = 1 if code >= TRIM_CENTRE else -1
        walked = [points[index] for index in (code - 2 * side, code - side) if index in points]
        if len(walked) == 2:
            guess, step = 2 * walked[1] - walked[0], resolution
        elif walked:
            guess, step = walked[0] + side * step_guess, resolution
        else:
            guess, step = 0.0, first_spread
        try:
            points[code] = switching_point(lambda volts: decide(code, volts), guess, resolution, step, probes)
        except OffsetError as error:
            raise OffsetError(f"trim code {code}: {error}") from None
    return np.array([points[code] for code in range(2 ** TRIM_BITS)])


def reach_figures(points):
    """Reach below and above the centre code and the largest and smallest step, in volts."""
    points = np.asarray(points, dtype=float)
    if points.shape != (2 ** TRIM_BITS,) or not np.all(np.isfinite(points)):
        raise OffsetError("the trim sweep needs one finite switching point for every code")
    steps = np.diff(points)
    return {"low": float(points[0] - points[TRIM_CENTRE]), "high": float(points[-1] - points[TRIM_CENTRE]),
            "step_max": float(steps.max()), "step_min": float(steps.min())}
