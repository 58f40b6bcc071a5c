"""Statistical eye of one half-rate path at a target bit error ratio."""

import argparse
import itertools
import json
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from sevrx import model, twin
from sevrx.model import PATHS, TRIM_CENTRE

BER = 1e-12
JITTER_RMS = 0.5e-12
GRID_STEP = 20e-6


class StatEyeError(ValueError):
    pass


def _vector(name, values):
    array = np.atleast_1d(np.asarray(values, dtype=float))
    if array.ndim != 1 or array.size == 0:
        raise StatEyeError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise StatEyeError(f"{name} holds a value that is not finite")
    return array


def _number(name, value, low=None, high=None):
    value = float(value)
    if not np.isfinite(value):
        raise StatEyeError(f"{name} is not finite")
    if (low is not None and value < low) or (high is not None and value > high):
        raise StatEyeError(f"{name} = {value:.6g} lies outside [{low}, {high}]")
    return value


@dataclass
class PathCursors:
    """What one path sees at its sampling instant, in volts at the slicer input.

    isi holds the victim's cursors other than the main one, after the DFE. slopes
    holds dV/dt of every channel cursor (main, ISI and crosstalk) at the instant,
    for the jitter term; it may be None only when no jitter is asked for.
    """

    main: float
    isi: np.ndarray
    crosstalk: tuple
    slopes: np.ndarray = None

    def checked(self):
        main = _number("main cursor", self.main)
        isi = _vector("ISI cursors", self.isi)
        crosstalk = tuple(_vector(f"crosstalk of aggressor {index + 1}", values)
                          for index, values in enumerate(self.crosstalk))
        slopes = None if self.slopes is None else _vector("cursor slopes", self.slopes)
        return PathCursors(main, isi, crosstalk, slopes)


@dataclass
class Halves:
    """Inner edges of the eye at the target ratio, measured from the slicer's threshold."""

    upper: float
    lower: float

    @property
    def height(self):
        return self.upper + self.lower


# ISI and crosstalk amplitude

def amplitude_distribution(cursors, step=GRID_STEP):
    """Voltages k * step and their probabilities for sum_j c_j b_j, b_j = +-1 independent and equally likely.

    Each cursor is rounded to the grid, so the result is exact for cursors on it
    and off by at most half a step per cursor otherwise.
    """
    cursors = _vector("cursors", cursors)
    step = _number("grid step", step, low=1e-9)
    probability = np.ones(1)
    for shift in np.abs(np.round(cursors / step)).astype(int):
        if shift == 0:
            continue
        wider = np.zeros(probability.size + 2 * shift)
        wider[:probability.size] += 0.5 * probability
        wider[2 * shift:] += 0.5 * probability
        probability = wider
    half = probability.size // 2
    return step * np.arange(-half, half + 1), probability


# Gaussian noise and the edge at the target ratio

def inner_edge(levels, probability, sigma, ber=BER):
    """Level v with P(level + n < v) = ber, n ~ N(0, sigma^2).

    P(y < v) = sum_i p_i Phi((v - y_i) / sigma), the discrete distribution
    convolved with the Gaussian, solved for v in the log domain. Without noise,
    v is the lowest level whose cumulative probability exceeds ber.
    """
    keep = probability > 0
    order = np.argsort(levels[keep], kind="stable")
    levels, probability = levels[keep][order], probability[keep][order]
    if sigma == 0:
        below = np.cumsum(probability)
        return float(levels[np.searchsorted(below, ber, side="right")])

    log_probability = np.log(probability)
    log_ber = np.log(ber)

    def excess(level):
        return special.logsumexp(log_probability + special.log_ndtr((level - levels) / sigma)) - log_ber

    return float(optimize.brentq(excess, levels.min() - 40 * sigma, levels.max(), xtol=1e-9))


def effective_sigma(noise_rms, jitter_rms, slopes):
    """Noise with the random jitter folded in: sigma^2 = sigma_n^2 + sigma_t^2 sum_j (dp_j/dt)^2.

    A time error tau moves every channel cursor by its slope times tau. Over
    random bits this adds tau * sum_j p'_j b_j, whose variance is
    sigma_t^2 sum_j p'_j^2, and we treat it as Gaussian noise.
    """
    noise_rms = _number("noise rms", noise_rms, low=0)
    jitter_rms = _number("jitter rms", jitter_rms, low=0)
    if jitter_rms == 0:
        return noise_rms
    if slopes is None:
        raise StatEyeError("jitter needs the slope of every cursor")
    return float(np.sqrt(noise_rms ** 2 + jitter_rms ** 2 * np.sum(np.square(slopes))))


def eye_halves(cursors, noise_rms, jitter_rms=JITTER_RMS, offset=0.0, ber=BER, step=GRID_STEP):
    """Upper and lower halves of the eye at the target ratio for one path and instant.

    y = b_0 A + sum_j c_j b_j + sum_a sum_j x_aj a_j + o + n. The upper half is
    the edge of y given b_0 = +1 above the threshold and the lower half that of
    y given b_0 = -1 below it, so a residual offset o moves one up and the other
    down by the same amount.
    """
    cursors = cursors.checked()
    offset = _number("offset", offset)
    ber = _number("bit error ratio", ber, low=1e-30, high=0.25)
    sigma = effective_sigma(noise_rms, jitter_rms, cursors.slopes)
    levels, probability = amplitude_distribution(np.concatenate([cursors.isi, *cursors.crosstalk]), step)

    # the ISI distribution is symmetric, so the lower half uses it unchanged
    upper = inner_edge(cursors.main + offset + levels, probability, sigma, ber)
    lower = inner_edge(cursors.main - offset + levels, probability, sigma, ber)
    return Halves(upper, lower)


def eye_width(cursors_at, ui, noise_rms, jitter_rms=JITTER_RMS, offset=0.0, ber=BER, step=GRID_STEP,
              points=33):
    """Width in UI of the phase range, around the best phase, where the eye at the target ratio is open.

    cursors_at(shift) gives the path's PathCursors with its sampling instant moved
    by shift seconds and the codes held. The scan runs over one UI either side of
    the nominal instant and each edge is then solved to a femtosecond.
    """
    ui = _number("UI", ui, low=1e-15)

    def height(shift):
        return eye_halves(cursors_at(shift), noise_rms, jitter_rms, offset, ber, step).height

    shifts = np.linspace(-ui, ui, 2 * points - 1)
    heights = np.array([height(shift) for shift in shifts])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0
    left, right = best, best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    while right < shifts.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == shifts.size - 1:
        raise StatEyeError("the eye is still open at the end of the phase scan")
    start = optimize.brentq(height, shifts[left - 1], shifts[left], xtol=1e-15)
    end = optimize.brentq(height, shifts[right], shifts[right + 1], xtol=1e-15)
    return (end - start) / ui


def worse_path(figures, name):
    """Path and value of the smaller figure `name` among {path: {name: value}}."""
    if not figures:
        raise StatEyeError("no path figures given")
    values = {path: _number(f"{name} of path {path}", entry[name]) for path, entry in figures.items()}
    path = min(values, key=values.get)
    return path, values[path]


# Pulse response and cursors

class PulseResponse:
    """p(t) = s(t) - s(t - UI) of a step response s sampled every dt from the step at t = 0."""

    def __init__(self, step_v, dt, ui):
        self.step_v = _vector("step response", step_v)
        self.dt = _number("dt", dt, low=1e-18)
        self.ui = _number("UI", ui, low=1e-15)
        self.time = self.dt * np.arange(self.step_v.size)

    def step(self, t):
        return np.interp(t, self.time, self.step_v, left=0.0, right=self.step_v[-1])

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        return self.step(t) - self.step(t - self.ui)

    def slope(self, t):
        t = np.asarray(t, dtype=float)
        return (self(t + self.dt) - self(t - self.dt)) / (2 * self.dt)

    def indices(self, instant):
        """Cursor indices j whose time instant + j UI lies inside the pulse."""
        first = int(np.floor(-instant / self.ui)) + 1
        last = int(np.floor((self.time[-1] + self.ui - instant) / self.ui))
        return np.arange(first, last + 1)

    def cursors(self, instant):
        index = self.indices(instant)
        return index, self(instant + index * self.ui)


@dataclass
class Taps:
    """DFE taps of one path as volts per +-1 bit at the summer output.

    h1 comes from the other path's latch, which has reached only the fraction
    `settled` of its new state at this path's instant. The rest is still the
    decision two bits before it, so (1 - settled) h1 lands on cursor 3.
    """

    h1_v: float = 0.0
    h2_v: float = 0.0
    settled: float = 1.0


def residual_isi(victim, taps):
    """Victim cursors {j: volts} other than j = 0 after the DFE, as {j: volts}."""
    residual = {index: value for index, value in victim.items() if index != 0}
    for index, value in ((1, taps.settled * taps.h1_v), (2, taps.h2_v), (3, (1 - taps.settled) * taps.h1_v)):
        residual[index] = residual.get(index, 0.0) + value
    return residual


def path_cursors(victim, aggressors, instant, taps, gain=1.0):
    """PathCursors of a path sampling the victim and aggressor pulse responses at `instant`.

    gain scales the victim's cursors, as the path's own gain does in the bit
    model, and neither the crosstalk nor the DAC steps of the taps.
    """
    index, values = victim.cursors(instant)
    if 0 not in index:
        raise StatEyeError(f"instant {instant * 1e12:.2f} ps puts no main cursor inside the pulse")
    channel = dict(zip(index.tolist(), gain * values))
    isi = residual_isi(channel, taps)
    slopes = [gain * victim.slope(instant + index * victim.ui)]
    crosstalk = []
    for aggressor in aggressors:
        aggressor_index, aggressor_values = aggressor.cursors(instant)
        crosstalk.append(aggressor_values)
        slopes.append(aggressor.slope(instant + aggressor_index * aggressor.ui))
    return PathCursors(channel[0], np.array(list(isi.values())), tuple(crosstalk), np.concatenate(slopes))


# Paths of the lane from the characterisation

@dataclass
class PathSetup:
    """One path as the eye sees it: instant after its bit's launch, victim gain, taps and offset.

    offset_v is the summer output less the data slicer's switching point with
    every bit at zero, so a positive value favours ones.
    """

    instant: float
    taps: Taps
    offset_v: float = 0.0
    gain: float = 1.0


class Responses:
    """Victim and aggressor pulse responses of one characterisation at one UI."""

    def __init__(self, params, ui=None):
        self.ui = params.ui if ui is None else ui
        self.victim = PulseResponse(params.steps["victim"], params.dt, self.ui)
        self.aggressors = [PulseResponse(params.steps[name], params.dt, self.ui) for name in ("a1", "a2")]

    def cursors(self, setup, shift=0.0):
        return path_cursors(self.victim, self.aggressors, setup.instant + shift, setup.taps, setup.gain)


def path_setup(params, path, instant, codes, gain=1.0, impairments=None, offset_v=0.0):
    """PathSetup from one path's codes, with the bit model's conventions and impairments.

    offset_v is a further offset of the summer output.
    """
    lsb = params.lsb
    taps = Taps(lsb["h1"][path] * codes["h1"], lsb["h2"][path] * codes["h2"], params.h1_settled[path])
    summer = params.y0 + offset_v + lsb["offset"][path] * codes["offset"]
    slicer = params.slicer_point[path]["data"] + lsb["trim_data"][path] * (codes.get("trim_data", TRIM_CENTRE)
                                                                            - TRIM_CENTRE)
    if impairments is not None:
        summer += impairments.path_offset_v[path] + impairments.offset_after_cal_v[path]
        slicer -= impairments.slicer_offset_v[path]["data"]
    return PathSetup(instant, taps, summer - slicer, gain)


def path_eye(responses, setup, noise_rms, jitter_rms=JITTER_RMS, ber=BER, width=True):
    halves = eye_halves(responses.cursors(setup), noise_rms, jitter_rms, setup.offset_v, ber)
    found = {"upper_v": halves.upper, "lower_v": halves.lower, "height_v": halves.height}
    if width:
        found["width_ui"] = eye_width(lambda shift: responses.cursors(setup, shift), responses.ui, noise_rms,
                                      jitter_rms, setup.offset_v, ber)
    return found


def lane_eye(responses, setups, noise_rms, jitter_rms=JITTER_RMS, ber=BER, width=True):
    """Eye of both paths, and the worse path for height and for width."""
    paths = {path: path_eye(responses, setups[path], noise_rms, jitter_rms, ber, width) for path in PATHS}
    height_path, height = worse_path(paths, "height_v")
    found = {"paths": paths, "height_v": height, "height_path": height_path}
    if width:
        found["width_path"], found["width_ui"] = worse_path(paths, "width_ui")
    return found


def model_eye(bit_model, codes, noise_rms, jitter_rms=JITTER_RMS, ber=BER, width=True):
    """Eye of a BitModel-like object (params, instants, impairments, cursors(path)) on the given codes.

    The victim is scaled by the ratio of model.cursors(path)[0] to the bare
    pulse response at that instant, which carries the model's gain and main
    cursor impairments into every phase of the width scan.
    """
    params = bit_model.params
    responses = Responses(params)
    impairments = getattr(bit_model, "impairments", None)
    setups = {}
    for path in PATHS:
        instant = bit_model.instants[path]
        bare = float(responses.victim(instant))
        if not abs(bare) > 0:
            raise StatEyeError(f"path {path} samples no main cursor at {instant * 1e12:.2f} ps")
        gain = _number(f"main cursor of path {path}", bit_model.cursors(path)[0]) / bare
        setups[path] = path_setup(params, path, instant, codes[path], gain, impairments)
    return lane_eye(responses, setups, noise_rms, jitter_rms, ber, width)


# Per-path against shared codes over spreads between the paths

SPREADS = {"gain": 0.10, "offset": 0.10, "skew": 0.05}
SPREAD_SEEDS = tuple(range(1, 9))
TRAINING_CYCLES = 75000


def spread_draws(seeds=SPREAD_SEEDS, spreads=SPREADS):
    """The eight corners of the spread box, then one uniform draw inside it for each seed.

    Each draw gives the gain, offset and skew differences between the paths as
    fractions (of the gain, of the even path's main cursor and of a UI).
    """
    names = ("gain", "offset", "skew")
    draws = [{name: sign * spreads[name] for name, sign in zip(names, signs)}
             for signs in itertools.product((1, -1), repeat=3)]
    for seed in seeds:
        generator = np.random.default_rng(seed)
        draws.append({name: float(generator.uniform(-1, 1)) * spreads[name] for name in names})
    return draws


def spread_lane(params, instants, draw):
    """Instants and impairments of a lane whose paths differ by draw, split evenly with the even path up.

    The offset appears only with cal released, as a tap DAC or summer
    imbalance would, so the slicer trims cannot take it out and only O can.
    """
    main = float(Responses(params).victim(instants["e"]))
    half = {"e": 0.5, "o": -0.5}
    moved = {path: instants[path] + half[path] * draw["skew"] * params.ui for path in PATHS}
    impairments = model.Impairments(gain={path: 1 + half[path] * draw["gain"] for path in PATHS},
                                    offset_after_cal_v={path: half[path] * draw["offset"] * main for path in PATHS})
    return moved, impairments


def centred_height(eye):
    """Twice the smaller half of the worse path: the eye that the data slicer's own threshold sees.

    An offset left between the paths moves each eye off its threshold without
    closing it, so upper plus lower would not show it.
    """
    return min(2 * min(found["upper_v"], found["lower_v"]) for found in eye["paths"].values())


def trained_height(params, instants, impairments, logic, noise_rms, jitter_rms=JITTER_RMS, ber=BER, seed=1):
    """Centred eye height after the logic (twin.Twin or twin.SharedTwin) trains the bit model from reset.

    Returns the height, or None when training fails, and the codes.
    """
    bit_model = model.BitModel(params, instants, seed=seed, impairments=impairments)
    trained, _ = twin.run_closed_loop(bit_model, TRAINING_CYCLES, logic())
    codes = trained.codes()
    if trained.state != twin.STATE["done"]:
        return None, codes
    return centred_height(model_eye(bit_model, codes, noise_rms, jitter_rms, ber, width=False)), codes


def per_path_against_shared(params, noise_rms, jitter_rms=JITTER_RMS, ber=BER, draws=None):
    """Worst eye height over the spread draws with per-path codes and with one shared set, each trained.

    A draw whose training fails counts as a closed eye.
    """
    draws = spread_draws() if draws is None else draws
    if not draws:
        raise StatEyeError("no spread draws given")
    instants = model.sampling_instants(params, model.best_phase(params))
    rows = []
    for draw in draws:
        moved, impairments = spread_lane(params, instants, draw)
        row = {"draw": draw}
        for name, logic in (("per_path", twin.Twin), ("shared", twin.SharedTwin)):
            height, codes = trained_height(params, moved, impairments, logic, noise_rms, jitter_rms, ber)
            row[name] = height
            row[f"{name}_codes"] = codes
        rows.append(row)
    found = {"rows": rows}
    for name in ("per_path", "shared"):
        heights = [0.0 if row[name] is None else row[name] for row in rows]
        worst = int(np.argmin(heights))
        found[f"{name}_v"] = heights[worst]
        found[f"{name}_case"] = rows[worst]["draw"]
        found[f"{name}_failures"] = sum(row[name] is None for row in rows)
    return found


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.stateye",
                                     description="Statistical eye of a characterisation file at one corner.")
    parser.add_argument("params", help="characterisation JSON")
    parser.add_argument("--training", help="training result JSON whose codes are used; default the pulse codes")
    parser.add_argument("--spreads", action="store_true",
                        help="also train per-path and shared codes over the spreads between the paths")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_RMS * 1e12)
    parser.add_argument("--ber", type=float, default=BER)
    args = parser.parse_args(argv)
    jitter = args.jitter_ps * 1e-12
    try:
        params = model.Params.load(args.params)
        instants = model.sampling_instants(params, model.best_phase(params))
        bench = model.BitModel(params, instants, noise=False)
        if args.training:
            codes = json.loads(open(args.training).read())["codes"]
        else:
            codes = dict(bench.pulse_codes(), cal=0)
        eye = model_eye(bench, codes, params.noise_rms, jitter, args.ber)
        spreads = per_path_against_shared(params, params.noise_rms, jitter, args.ber) if args.spreads else None
    except (OSError, KeyError, ValueError) as error:
        print(f"stateye: {error}", file=sys.stderr)
        return 1

    print(f"statistical eye at {params.corner}, {1e-9 / params.ui:.3g} Gb/s: noise {params.noise_rms * 1e3:.3f} mV "
          f"rms, jitter {jitter * 1e12:.2f} ps rms, error ratio {args.ber:g}")
    figures = {}
    for path in PATHS:
        for name in ("upper", "lower", "height"):
            figures[f"eye_{name}_{path}_mv"] = eye["paths"][path][f"{name}_v"] * 1e3
        figures[f"eye_width_{path}_ui"] = eye["paths"][path]["width_ui"]
    figures["eye_height_mv"] = eye["height_v"] * 1e3
    figures["eye_width_ui"] = eye["width_ui"]
    if spreads:
        figures["per_path_eye_mv"] = spreads["per_path_v"] * 1e3
        figures["shared_eye_mv"] = spreads["shared_v"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"worse path: {eye['height_path']} for height, {eye['width_path']} for width")
    return 0


if __name__ == "__main__":
    sys.exit(main())
