"""Bit-by-bit model of the lane from the characterisation of one corner (doc/model.rst)."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sevrx import prbs
from sevrx.sim.constants import PATHS, TRIM_CENTRE

PRE_CURSORS = 1
POST_CURSORS = 24
LATENCY_BITS = 32
BLOCK_BITS = 8192
AGGRESSOR_PATTERNS = {"a1": (7, 37), "a2": (9, 101)}

LSB_NAMES = ("h1", "h2", "offset", "level", "trim_data", "trim_error")


class ModelError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _per_path(table, name):
    if not isinstance(table, dict) or set(table) != set(PATHS):
        raise ModelError(f"{name} must give one value for each of the paths e and o")
    return {path: _number(table[path], f"{name}.{path}") for path in PATHS}


def _slicer_points(table):
    """Nominal switching points per path and slicer; a file from before they were measured gives zeros."""
    if table is None:
        return {path: {"data": 0.0, "error": 0.0} for path in PATHS}
    if not isinstance(table, dict) or set(table) != set(PATHS):
        raise ModelError("slicer_point_v must give one entry for each of the paths e and o")
    points = {}
    for path in PATHS:
        entry = table[path]
        if not isinstance(entry, dict) or set(entry) != {"data", "error"}:
            raise ModelError(f"slicer_point_v.{path} must give the data and error slicer")
        points[path] = {kind: _number(entry[kind], f"slicer_point_v.{path}.{kind}") for kind in ("data", "error")}
    return points


@dataclass
class Params:
    """Block figures of one corner, as `python3 -m sevrx.characterise` writes them."""
    corner: str
    ui: float
    skew: float
    dt: float
    steps: dict
    y0: float
    insertion: dict
    aperture: dict
    lsb: dict
    h1_settled: dict
    noise_front_end: float
    noise_slicer: float
    source: dict = field(default_factory=dict)
    slicer_point: dict = field(default_factory=lambda: {path: {"data": 0.0, "error": 0.0} for path in PATHS})

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read the characterisation {path}: {error}") from error
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        try:
            step = data["step"]
            dt = _number(step["dt_s"], "step.dt_s")
            steps = {}
            for name in ("victim", "a1", "a2"):
                wave = np.asarray(step[f"{name}_v"], dtype=float)
                if wave.ndim != 1 or wave.size < 8 or not np.all(np.isfinite(wave)):
                    raise ModelError(f"step.{name}_v must be a finite waveform")
                steps[name] = wave
            lsb = {name: _per_path(data["lsb_v"][name], f"lsb_v.{name}") for name in LSB_NAMES}
            noise = data["noise_v_rms"]
            params = cls(corner=str(data["corner"]), ui=_number(data["ui_s"], "ui_s"),
                         skew=_number(data["skew_s"], "skew_s"), dt=dt, steps=steps,
                         y0=_number(data.get("y0_v", 0.0), "y0_v"),
                         insertion=_per_path(data["insertion_s"], "insertion_s"),
                         aperture=_per_path(data.get("aperture_s", {"e": 0.0, "o": 0.0}), "aperture_s"),
                         lsb=lsb, h1_settled=_per_path(data["h1_settled"], "h1_settled"),
                         noise_front_end=_number(noise["front_end"], "noise_v_rms.front_end"),
                         noise_slicer=_number(noise["slicer"], "noise_v_rms.slicer"), source=data,
                         slicer_point=_slicer_points(data.get("slicer_point_v")))
        except KeyError as error:
            raise ModelError(f"the characterisation lacks {error}") from error
        if not params.dt > 0 or not params.ui > 0:
            raise ModelError("dt_s and ui_s must be positive")
        return params

    @property
    def noise_rms(self):
        """Input-referred noise that one decision sees."""
        return float(np.hypot(self.noise_front_end, self.noise_slicer))

    def pulse(self, name="victim", ui=None):
        """One-UI pulse response p(t) = s(t) - s(t - UI) on the step's time grid."""
        ui = self.ui if ui is None else ui
        step = self.steps[name]
        time = np.arange(step.size) * self.dt
        return time, step - np.interp(time - ui, time, step, left=0.0)

    def samples(self, name, instant, ui=None, pre=PRE_CURSORS, post=POST_CURSORS):
        """p(instant + j UI) for j = -pre..post, as an array starting at j = -pre."""
        ui = self.ui if ui is None else ui
        step = self.steps[name]
        time = np.arange(step.size) * self.dt
        at = instant + ui * np.arange(-pre, post + 1)
        if at[0] < 0 or at[-1] > time[-1]:
            raise ModelError(f"cursors from {at[0] * 1e12:.1f} to {at[-1] * 1e12:.1f} ps lie outside the "
                             f"{time[-1] * 1e12:.1f} ps step response")
        return np.interp(at, time, step) - np.interp(at - ui, time, step, left=0.0)


def best_phase(params, ui=None):
    """Even sampling instant after a bit's launch that leaves the most main cursor beyond the ISI that no tap cancels."""
    ui = params.ui if ui is None else ui
    time, pulse = params.pulse("victim", ui)
    peak = float(time[np.argmax(pulse)])
    best = None
    for instant in np.linspace(peak - 0.5 * ui, peak + 0.5 * ui, 81):
        if instant - PRE_CURSORS * ui < 0:
            continue
        cursor = params.samples("victim", instant, ui)
        residual = np.sum(np.abs(cursor)) - np.sum(np.abs(cursor[PRE_CURSORS:PRE_CURSORS + 3]))
        score = cursor[PRE_CURSORS] - residual
        if best is None or score > best[0]:
            best = (score, float(instant))
    return best[1]


def sampling_instants(params, phase):
    """Each path's instant after its own bit's launch, when the even clock is placed at `phase`.

    The odd leg arrives one UI later less the skew that the bench adds, so only
    the difference of the insertion and aperture of the two paths moves it.
    """
    moved = (params.insertion["o"] + params.aperture["o"]) - (params.insertion["e"] + params.aperture["e"])
    return {"e": phase, "o": phase + params.skew + moved}


@dataclass
class Impairments:
    """What a test case adds to the characterised lane; volts at the summer output."""
    gain: dict = field(default_factory=lambda: {"e": 1.0, "o": 1.0})
    path_offset_v: dict = field(default_factory=lambda: {"e": 0.0, "o": 0.0})
    offset_after_cal_v: dict = field(default_factory=lambda: {"e": 0.0, "o": 0.0})
    slicer_offset_v: dict = field(default_factory=lambda: {"e": {"data": 0.0, "error": 0.0},
                                                           "o": {"data": 0.0, "error": 0.0}})
    main_cursor_v: float = None


class Stream:
    """A PRBS that continues across calls."""

    def __init__(self, order, seed):
        self.order = order
        self.seed = seed

    def take(self, count):
        bits = prbs.prbs(self.order, count, self.seed)
        last = bits[-self.order:] if count >= self.order else None
        if last is None:
            history = [(self.seed >> k) & 1 for k in range(self.order - 1, -1, -1)]
            last = np.concatenate([np.asarray(history[count:], dtype=np.uint8), bits])
        # the newest bit is the one just one place back
        self.seed = int(sum(int(bit) << index for index, bit in enumerate(last[::-1])))
        return bits


class BitModel:
    """The lane bit by bit, as the logic sees it through the demux."""

    def __init__(self, params, instants, seed=1, pattern=7, impairments=None, noise=True):
        if set(instants) != set(PATHS):
            raise ModelError("instants must name the paths e and o")
        self.params = params
        self.instants = {path: float(instants[path]) for path in PATHS}
        self.impairments = impairments or Impairments()
        self.latency_bits = LATENCY_BITS
        self.random = np.random.default_rng(seed)
        self.noise = noise
        self.victim = Stream(pattern, 1)
        self.aggressors = {name: Stream(*AGGRESSOR_PATTERNS[name]) for name in ("a1", "a2")}

        # cursors of each path, j = -PRE_CURSORS..POST_CURSORS
        self.taps = {}
        for path in PATHS:
            victim = params.samples("victim", self.instants[path])
            if self.impairments.main_cursor_v is not None:
                victim = victim * (self.impairments.main_cursor_v / victim[PRE_CURSORS])
            self.taps[path] = {"victim": victim * self.impairments.gain[path],
                               "a1": params.samples("a1", self.instants[path]),
                               "a2": params.samples("a2", self.instants[path])}

        # serial state: sent bits (+-1) beyond the pre-cursors, decisions, pending codes
        self.bit = 0
        self.sent = {name: np.zeros(0) for name in ("victim", "a1", "a2")}
        self.history = {name: np.zeros(POST_CURSORS) for name in ("victim", "a1", "a2")}
        self.decided = [1.0, 1.0, 1.0]
        self.pending = []
        self.active = None
        self.buffered = np.zeros(0)
        self.buffered_bit = 0

    def cursors(self, path):
        return {j - PRE_CURSORS: float(value) for j, value in enumerate(self.taps[path]["victim"])}

    def pulse_codes(self):
        """Codes that cancel the pulse response at each path's instant, the targets of training."""
        lsb = self.params.lsb
        codes = {}
        for path in PATHS:
            cursor = self.cursors(path)
            settled = self.params.h1_settled[path]
            codes[path] = {
                "h1": int(np.clip(np.round(-cursor[1] / (lsb["h1"][path] * settled)), -63, 63)),
                "h2": int(np.clip(np.round(-cursor[2] / lsb["h2"][path]), -63, 63)),
                "level": int(np.clip(np.round(cursor[0] / lsb["level"][path]), 0, 127)),
                "offset": 0,
            }
        return codes

    def _sent(self, name, count):
        """+-1 bits of one transmitter, with PRE_CURSORS bits of look-ahead kept back."""
        stream = self.victim if name == "victim" else self.aggressors[name]
        need = count + PRE_CURSORS - self.sent[name].size
        if need > 0:
            fresh = 2.0 * stream.take(need).astype(float) - 1.0
            self.sent[name] = np.concatenate([self.sent[name], fresh])
        return self.sent[name]

    def _linear(self, count):
        """Signal part of y that does not depend on the decisions, for the next count bits."""
        while self.buffered.size < count:
            self.buffered = np.concatenate([self.buffered, self._linear_block(BLOCK_BITS)])
        taken, self.buffered = self.buffered[:count], self.buffered[count:]
        return taken

    def _linear_block(self, count):
        first = self.buffered_bit
        self.buffered_bit += count
        parity = (first + np.arange(count)) % 2
        total = np.zeros(count)
        for name in ("victim", "a1", "a2"):
            ahead = self._sent(name, count)
            # bits from k - POST_CURSORS to k + PRE_CURSORS for every k of this block
            line = np.concatenate([self.history[name], ahead[:count + PRE_CURSORS]])
            for path_index, path in enumerate(PATHS):
                full = np.convolve(line, self.taps[path][name], mode="valid")
                total[parity == path_index] += full[:count][parity == path_index]
            self.history[name] = line[count:count + POST_CURSORS]
            self.sent[name] = ahead[count:]
        return total

    def _set_codes(self, codes):
        checked = {"cal": int(bool(codes.get("cal", 0)))}
        for path in PATHS:
            entry = codes[path]
            values = {name: int(entry.get(name, 0)) for name in ("h1", "h2", "offset", "level", "polarity")}
            values["trim_data"] = int(entry.get("trim_data", TRIM_CENTRE))
            values["trim_error"] = int(entry.get("trim_error", TRIM_CENTRE))
            for name in ("h1", "h2", "offset"):
                if abs(values[name]) > 63:
                    raise ModelError(f"{name} code {values[name]} of path {path} is out of range")
            if not 0 <= values["level"] <= 127 or values["polarity"] not in (0, 1):
                raise ModelError(f"level {values['level']} or polarity {values['polarity']} of path {path} is out of range")
            if not (0 <= values["trim_data"] <= 63 and 0 <= values["trim_error"] <= 63):
                raise ModelError(f"trim codes of path {path} are out of range")
            checked[path] = values
        self.pending.append((self.bit + self.latency_bits, checked))
        if self.active is None:
            self.active = checked

    def _output(self, path, codes, linear, front, cal):
        """Summer output of one bit from its linear part and the decisions fed back."""
        lsb = self.params.lsb
        last, second, third = self.decided[-1], self.decided[-2], self.decided[-3]
        settled = self.params.h1_settled[path]
        y = self.params.y0 + self.impairments.path_offset_v[path] + front
        y += lsb["offset"][path] * codes["offset"]
        y += lsb["h1"][path] * codes["h1"] * (settled * last + (1.0 - settled) * third)
        y += lsb["h2"][path] * codes["h2"] * second
        if not cal:
            y += linear + self.impairments.offset_after_cal_v[path]
        return y

    def _thresholds(self, path, codes):
        """Switching points of the data and error slicers, input-referred offsets included."""
        lsb = self.params.lsb
        offsets = self.impairments.slicer_offset_v[path]
        nominal = self.params.slicer_point[path]
        sign = 1.0 - 2.0 * codes["polarity"]
        data = nominal["data"] + lsb["trim_data"][path] * (codes["trim_data"] - TRIM_CENTRE) - offsets["data"]
        error = (nominal["error"] + sign * codes["level"] * lsb["level"][path]
                 + lsb["trim_error"][path] * (codes["trim_error"] - TRIM_CENTRE) - offsets["error"])
        return data, error

    def _decide(self, decision):
        self.decided = [self.decided[-2], self.decided[-1], 1.0 if decision else -1.0]

    def _constants(self, path, codes, cal):
        """Per-bit constants of one path under fixed codes: level, feedback weights, switching points."""
        lsb = self.params.lsb
        settled = self.params.h1_settled[path]
        level = self.params.y0 + self.impairments.path_offset_v[path] + lsb["offset"][path] * codes["offset"]
        if not cal:
            level += self.impairments.offset_after_cal_v[path]
        h1 = lsb["h1"][path] * codes["h1"]
        return (level, h1 * settled, lsb["h2"][path] * codes["h2"], h1 * (1.0 - settled),
                *self._thresholds(path, codes))

    def words(self, codes, count):
        """d and e for the next count words of 8 bits, bit 0 the oldest."""
        self._set_codes(codes)
        bits = 8 * count
        linear = self._linear(bits)
        front = self.params.noise_front_end if self.noise else 0.0
        slicer = self.params.noise_slicer if self.noise else 0.0
        noise = self.random.standard_normal((bits, 3)) * np.array([front, slicer, slicer])
        d_out = np.zeros(bits, dtype=np.uint8)
        e_out = np.zeros(bits, dtype=np.uint8)
        third, second, last = self.decided
        index = 0
        while index < bits:
            while self.pending and self.pending[0][0] <= self.bit + index:
                self.active = self.pending.pop(0)[1]
            stop = bits if not self.pending else min(bits, self.pending[0][0] - self.bit)
            cal = self.active["cal"]
            constants = [self._constants(path, self.active[path], cal) for path in PATHS]
            signal = np.zeros(bits) if cal else linear
            for position in range(index, stop):
                level, weight1, weight2, weight3, data_point, error_point = constants[(self.bit + position) % 2]
                y = level + noise[position, 0] + signal[position] + weight1 * last + weight2 * second + weight3 * third
                decision = y + noise[position, 1] > data_point
                d_out[position] = decision
                e_out[position] = y + noise[position, 2] > error_point
                third, second, last = second, last, (1.0 if decision else -1.0)
            index = stop
        self.decided = [third, second, last]
        self.bit += bits
        return d_out.reshape(count, 8), e_out.reshape(count, 8)

    def summer_values(self, codes, victim, aggressors):
        """Noiseless summer output at each bit of a given pattern, the transmitters silent before it.

        victim and each aggressor are 0/1 arrays of one length, bit 0 at the
        even path. Codes hold for the whole pattern. Returns the outputs and
        the data decisions.
        """
        arrays = [np.asarray(bits) for bits in [victim] + list(aggressors)]
        if len(arrays) != 3 or len({array.size for array in arrays}) != 1 or arrays[0].size == 0:
            raise ModelError("summer_values needs a victim and two aggressors of one non-zero length")
        for array in arrays:
            if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
                raise ModelError("patterns must hold only 0 and 1")
        count = arrays[0].size
        padded = [np.concatenate([np.zeros(POST_CURSORS), 2.0 * array - 1.0, np.zeros(PRE_CURSORS)])
                  for array in arrays]
        self._set_codes(dict(codes, cal=0))
        self.active = self.pending.pop()[1]
        self.decided = [0.0, 0.0, 0.0]
        values = np.zeros(count)
        decisions = np.zeros(count, dtype=np.uint8)
        for index in range(count):
            path = PATHS[index % 2]
            linear = sum(np.dot(self.taps[path][name], padded[slot][index:index + PRE_CURSORS + POST_CURSORS + 1][::-1])
                         for slot, name in enumerate(("victim", "a1", "a2")))
            values[index] = self._output(path, self.active[path], linear, 0.0, 0)
            data_point, _ = self._thresholds(path, self.active[path])
            decisions[index] = values[index] > data_point
            self._decide(decisions[index])
        return values, decisions
