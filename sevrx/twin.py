"""Cycle model of the training logic, bit-exact on codes with rtl/ for the same words.

One call of step() is one core clock edge. It takes the 32-bit data and error
words that the core registers on that edge (bit 0 the oldest, even bits from
the even path) and updates the state as the RTL does, reading the registers
as they were before the edge. Bus writes given with write() land on that same
edge, after the logic has used the old values.
"""

from dataclasses import dataclass, field

from sevrx import regmap
from sevrx.sim.constants import PATHS, TRIM_CENTRE

TAPS = ("h1", "h2", "offset", "level")
SLICERS = ("trim_data", "trim_error")
CODES = TAPS + SLICERS
HELD_IN_CAL = ("h1", "h2", "level")
LIMITS = {"h1": (-63, 63), "h2": (-63, 63), "offset": (-63, 63), "level": (0, 127),
          "trim_data": (0, 63), "trim_error": (0, 63)}

WINDOW = 8
RESET_CYCLES = 16
RAIL_VOTES = 64
SETTLE_WINDOWS = 64
SETTLE_CODES = 1
LEVEL_START = 64
AVERAGE_SHIFT = 6
AVERAGE_ROUND = 1 << (AVERAGE_SHIFT - 1)
LOCK_LOSS_ERRORS = 8
PRBS_TAP = {7: 6, 31: 28}

# words in flight between the model and the core: the gearbox word and the core's own register
PIPELINE_WORDS = 2

STATE = regmap.VALUES["state"]
REASON = regmap.VALUES["reason"]
CODE = regmap.VALUES["code"]
NAME_OF_STATE = {number: name for name, number in STATE.items()}
NAME_OF_REASON = {number: name for name, number in REASON.items()}
NAME_OF_CODE = {number: name for name, number in CODE.items()}
MASK32 = (1 << 32) - 1
CYCLES_MAX = (1 << regmap.REGISTERS["CYCLES"][1]["cycles"][1]) - 1
ERRORS_MAX = (1 << regmap.REGISTERS["ERRORS"][1]["errors"][1]) - 1


def sign(value):
    return (value > 0) - (value < 0)


def bit(word, index):
    return (word >> index) & 1


def votes(data, error, history, polarity):
    """Vote sums of one core word for each path.

    history holds the last two data bits of the previous word (bit 1 the
    newest). Returns per path: the data and error sums for trim, and, over the
    bits whose decision equals s (s = +1 for polarity 0), the sums of e,
    e d[k-1] and e d[k-2].
    """
    s = 1 if polarity == 0 else -1
    line = [bit(history, 0), bit(history, 1)] + [bit(data, k) for k in range(32)]
    result = {path: {"data": 0, "error": 0, "e": 0, "h1": 0, "h2": 0} for path in PATHS}
    for k in range(32):
        entry = result[PATHS[k & 1]]
        d = 2 * line[k + 2] - 1
        e = 2 * bit(error, k) - 1
        entry["data"] += d
        entry["error"] += e
        if d == s:
            entry["e"] += e
            entry["h1"] += e * (2 * line[k + 1] - 1)
            entry["h2"] += e * (2 * line[k] - 1)
    return result


def prbs_word(history, order, source=None):
    """Next 32 bits of PRBS order after history (bit m - 1 is the bit m places back).

    Without source the bits are generated. With source they are predicted from
    the received bits of source. Returns (word, new history).
    """
    tap = PRBS_TAP[order]
    stream = history
    word = 0
    for k in range(32):
        predicted = bit(stream, tap - 1) ^ bit(stream, order - 1)
        word |= predicted << k
        taken = predicted if source is None else bit(source, k)
        stream = ((stream << 1) | taken) & 0x7FFFFFFF
    return word, stream


def field_value(name, field_name, value):
    lsb, width, _, signed, _ = regmap.REGISTERS[name][1][field_name]
    raw = (value >> lsb) & ((1 << width) - 1)
    if signed and raw >> (width - 1):
        raw -= 1 << width
    return raw


def pack(name, fields):
    word = 0
    for field_name, value in fields.items():
        lsb, width, _, _, _ = regmap.REGISTERS[name][1][field_name]
        word |= (value & ((1 << width) - 1)) << lsb
    return word


def address_of(name):
    return regmap.REGISTERS[name][0]


@dataclass
class TrimSearch:
    done: bool = False
    has_previous: bool = False
    previous_code: int = 0
    previous_size: int = 0
    previous_direction: int = 0


@dataclass
class PathState:
    codes: dict = field(default_factory=dict)
    rail: dict = field(default_factory=lambda: {name: 0 for name in CODES})
    checkpoint: dict = field(default_factory=lambda: {name: 0 for name in TAPS})
    average: dict = field(default_factory=lambda: {name: 0 for name in TAPS})
    search: dict = field(default_factory=lambda: {name: TrimSearch() for name in SLICERS})
    shortfall: bool = False
    shortfall_slicer: str = "trim_data"
    shortfall_direction: int = 0
    sums: dict = field(default_factory=lambda: {"data": 0, "error": 0, "e": 0, "h1": 0, "h2": 0,
                                                "pair_level": 0, "pair_offset": 0})


class Twin:
    """The training logic as the core clock sees it."""

    def __init__(self):
        self.registers = {name: pack(name, {f: spec[4] for f, spec in fields.items()})
                          for name, (_, fields) in regmap.REGISTERS.items()}
        self.pending = []
        self.pulses = {"start": 0, "inject": 0, "clear_errors": 0}
        self.state = STATE["idle"]
        self.step_cycles = 0
        self.cycles = 0
        self.fail = {"reason": 0, "step": 0, "code": 0, "path": 0, "rail": 0}
        self.cal = 0
        self.polarity = 0
        self.window = 0
        self.pair = 0
        self.windows = 0
        self.history = 0
        self.paths = {path: PathState(codes=self._start_codes()) for path in PATHS}
        self.generator = (0, 0x7FFFFFFF)
        self.checker = {"history": 0, "locked": 0, "errors": 0}
        self.check_words = 0
        self.data_word = 0

    # bus

    def write(self, address, value):
        """Bus write that lands on the next step."""
        self.pending.append((address, value & MASK32))

    def read(self, address):
        """What rdata shows after a read of address issued before the next step."""
        for name, (number, fields) in regmap.REGISTERS.items():
            if number != address:
                continue
            if name in ("STATUS", "CYCLES", "ERRORS") or name.startswith(("CODES_", "TRIMS_")):
                return self._status_word(name)
            return self.registers[name] & ~self._pulse_mask(name)
        return 0

    def _pulse_mask(self, name):
        return sum(((1 << spec[1]) - 1) << spec[0] for spec in regmap.REGISTERS[name][1].values()
                   if spec[2] == "pulse")

    def _status_word(self, name):
        if name == "STATUS":
            return pack(name, {"state": self.state, "reason": self.fail["reason"], "fail_step": self.fail["step"],
                               "fail_code": self.fail["code"], "fail_path": self.fail["path"],
                               "fail_rail": self.fail["rail"], "locked": self.checker["locked"],
                               "cal": self.cal})
        if name == "CYCLES":
            return self.cycles
        if name == "ERRORS":
            return self.checker["errors"]
        path = name[-1].lower()
        codes = self.paths[path].codes
        if name.startswith("CODES_"):
            return pack(name, {code: codes[code] for code in TAPS})
        return pack(name, {"trim_data": codes["trim_data"], "trim_error": codes["trim_error"],
                           "polarity": self.polarity})

    def field(self, name, field_name):
        return field_value(name, field_name, self.read(address_of(name)))

    def control(self, field_name):
        return field_value("CONTROL", field_name, self.registers["CONTROL"])

    def _forced(self, path, code):
        suffix = path.upper()
        if not field_value(f"FORCE_ENABLE_{suffix}", code, self.registers[f"FORCE_ENABLE_{suffix}"]):
            return None
        name = f"FORCE_{suffix}" if code in TAPS else f"FORCE_TRIMS_{suffix}"
        return max(field_value(name, code, self.registers[name]), LIMITS[code][0])

    # what the lane sees

    def codes(self):
        result = {"cal": self.cal}
        for path in PATHS:
            entry = dict(self.paths[path].codes)
            entry["polarity"] = self.polarity
            result[path] = entry
        return result

    def status(self):
        return {"state": NAME_OF_STATE[self.state], "reason": NAME_OF_REASON[self.fail["reason"]],
                "step": NAME_OF_STATE[self.fail["step"]], "code": NAME_OF_CODE[self.fail["code"]],
                "path": PATHS[self.fail["path"]], "rail": "+" if self.fail["rail"] else "-"}

    # one core clock edge

    def step(self, data, error):
        data &= MASK32
        error &= MASK32
        count = votes(data, error, self.history, self.polarity)
        forced = {path: {code: self._forced(path, code) for code in CODES} for path in PATHS}
        drop = field_value("WINDOW", "drop", self.registers["WINDOW"])
        prbs31 = self.control("prbs31")
        order = 31 if prbs31 else 7

        locked_before = self.checker["locked"]
        errors_before = self.checker["errors"]

        # sequencer
        next_codes = {path: dict(self.paths[path].codes) for path in PATHS}
        entering_check = False
        state = self.state
        limit = {STATE["trim"]: "TIMEOUT_TRIM", STATE["adapt"]: "TIMEOUT_ADAPT", STATE["check"]: "TIMEOUT_CHECK"}
        timed_out = state in limit and self.step_cycles >= self.registers[limit[state]] & 0xFFFF
        step_cycles = min(self.step_cycles + 1, 0xFFFF)
        used = self.window >= drop
        window_end = self.window == WINDOW - 1
        if state in (STATE["reset"], STATE["trim"], STATE["adapt"], STATE["check"]):
            self.cycles = min(self.cycles + 1, CYCLES_MAX)

        if self.pulses["start"] or state == STATE["idle"] and self.control("auto_start"):
            self._enter_reset(next_codes)
            step_cycles = 0
        elif timed_out:
            self._set_fail(REASON["timeout"], state, 0, 0, 0)
        elif state == STATE["reset"]:
            if self.step_cycles == RESET_CYCLES - 1:
                self.state = STATE["trim"]
                self._start_windows()
                for path in PATHS:
                    entry = self.paths[path]
                    entry.search = {name: TrimSearch() for name in SLICERS}
                    entry.shortfall = False
                    entry.rail = {name: 0 for name in CODES}
                step_cycles = 0
        elif state == STATE["trim"]:
            self._accumulate(count, used)
            if window_end:
                failure = None
                for path in PATHS:
                    result = self._trim_update(path, next_codes[path], forced[path])
                    failure = failure or result
                if failure:
                    self._set_fail(REASON["rail"], state, *failure)
                elif all(self._trim_finished(path, forced[path]) for path in PATHS):
                    self.state = STATE["adapt"]
                    self.cal = 0
                    step_cycles = 0
                    self._start_windows()
                    for path in PATHS:
                        entry = self.paths[path]
                        next_codes[path]["level"] = LEVEL_START
                        entry.checkpoint = {"h1": next_codes[path]["h1"], "h2": next_codes[path]["h2"],
                                            "offset": next_codes[path]["offset"], "level": LEVEL_START}
                        entry.average = {name: 0 for name in TAPS}
                        entry.rail = {name: 0 for name in CODES}
                else:
                    self._next_window()
            else:
                self.window += 1
        elif state == STATE["adapt"]:
            self._accumulate(count, used)

            # code k joins its running sum at position k of the window
            if self.window < len(TAPS):
                code = TAPS[self.window]
                for path in PATHS:
                    self.paths[path].average[code] += self.paths[path].codes[code]

            if window_end:
                settled = self.windows % SETTLE_WINDOWS == SETTLE_WINDOWS - 1
                calm = True
                failure = None
                for path in PATHS:
                    entry = self.paths[path]
                    if settled:
                        means = {code: (entry.average[code] + AVERAGE_ROUND) >> AVERAGE_SHIFT for code in TAPS}
                        for code in TAPS:
                            moved = abs(means[code] - entry.checkpoint[code])
                            if forced[path][code] is None and (moved > SETTLE_CODES or entry.rail[code]):
                                calm = False
                        entry.checkpoint = means
                    result = self._adapt_update(path, next_codes[path], forced[path])
                    failure = failure or result
                finish = not failure and settled and (
                    calm or self.windows + 1 >= self.field("ADAPT_WINDOWS", "windows"))
                for path in PATHS:
                    entry = self.paths[path]
                    for code in TAPS:
                        if finish:
                            next_codes[path][code] = (entry.average[code] + AVERAGE_ROUND) >> AVERAGE_SHIFT
                        if settled:
                            entry.average[code] = 0
                if failure:
                    self._set_fail(REASON["rail"], state, *failure)
                elif finish:
                    self.state = STATE["check"]
                    self.check_words = 0
                    entering_check = True
                    step_cycles = 0
                else:
                    self.pair ^= 1
                    self.polarity ^= 1
                    self.windows += 1
                    self._next_window()
            else:
                self.window += 1
        elif state == STATE["check"]:
            words = self.registers["CHECK_WORDS"] & 0xFFFF
            if self.check_words >= words:
                if errors_before:
                    self._set_fail(REASON["errors"], state, 0, 0, 0)
                else:
                    self.state = STATE["done"]
            elif locked_before:
                self.check_words += 1

        # checker and generator
        generated, generator_history = self.generator
        checked = data if not self.control("loopback") else generated ^ self.pulses["inject"]
        self._checker_step(checked, order, self.pulses["clear_errors"] or entering_check)
        self.generator = prbs_word(generator_history, order)

        # forced codes win over everything the loops did, but h1, h2 and L wait for cal to fall
        for path in PATHS:
            for code in CODES:
                if forced[path][code] is not None and not (self.cal and code in HELD_IN_CAL):
                    next_codes[path][code] = forced[path][code]
            self.paths[path].codes = next_codes[path]
        self.step_cycles = step_cycles
        self.history = (bit(data, 30)) | (bit(data, 31) << 1)
        self.data_word = data

        # bus writes land on this edge
        self.pulses = {"start": 0, "inject": 0, "clear_errors": 0}
        for address, value in self.pending:
            for name, (number, fields) in regmap.REGISTERS.items():
                if number != address:
                    continue
                writable = sum(((1 << spec[1]) - 1) << spec[0] for spec in fields.values() if spec[2] != "ro")
                self.registers[name] = (self.registers[name] & ~writable) | (value & writable)
                if name == "CONTROL":
                    for pulse in self.pulses:
                        self.pulses[pulse] = field_value("CONTROL", pulse, value)
        self.pending = []

    def _checker_step(self, word, order, clear):
        checker = self.checker
        if clear:
            _, checker["history"] = prbs_word(checker["history"], order, source=word)
            checker["locked"] = 0
            checker["errors"] = 0
        elif not checker["locked"]:
            predicted, checker["history"] = prbs_word(checker["history"], order, source=word)
            checker["locked"] = int(predicted == word and word != 0)
        else:
            expected, checker["history"] = prbs_word(checker["history"], order)
            wrong = bin(expected ^ word).count("1")
            checker["errors"] = min(checker["errors"] + wrong, ERRORS_MAX)
            if wrong > LOCK_LOSS_ERRORS:
                checker["locked"] = 0

    @staticmethod
    def _start_codes():
        return {"h1": 0, "h2": 0, "offset": 0, "level": 0, "trim_data": TRIM_CENTRE, "trim_error": TRIM_CENTRE}

    def _enter_reset(self, next_codes):
        self.state = STATE["reset"]
        self.cycles = 0
        self.fail = {"reason": 0, "step": 0, "code": 0, "path": 0, "rail": 0}
        self.cal = 1
        self.polarity = 0
        for path in PATHS:
            next_codes[path].update(self._start_codes())

    def _set_fail(self, reason, step, code, path, rail):
        self.state = STATE["fail"]
        self.fail = {"reason": reason, "step": step, "code": code, "path": path, "rail": rail}

    def _start_windows(self):
        self.window = 0
        self.pair = 0
        self.windows = 0
        self.polarity = 0
        for path in PATHS:
            self.paths[path].sums = {name: 0 for name in self.paths[path].sums}

    def _next_window(self):
        self.window = 0
        for path in PATHS:
            sums = self.paths[path].sums
            for name in ("data", "error", "e", "h1", "h2"):
                sums[name] = 0

    def _accumulate(self, count, used):
        if not used:
            return
        for path in PATHS:
            for name in ("data", "error", "e", "h1", "h2"):
                self.paths[path].sums[name] += count[path][name]

    def _trim_finished(self, path, forced):
        entry = self.paths[path]
        return not entry.shortfall and all(entry.search[name].done or forced[name] is not None for name in SLICERS)

    def _trim_update(self, path, codes, forced):
        """End of a trim window for one path; returns a failure (code, path, rail) or None."""
        entry = self.paths[path]
        totals = {"trim_data": entry.sums["data"], "trim_error": entry.sums["error"]}
        if entry.shortfall:
            vote = sign(totals[entry.shortfall_slicer])
            if vote == entry.shortfall_direction:
                low, high = LIMITS["offset"]
                if forced["offset"] is None and low <= codes["offset"] + vote <= high:
                    codes["offset"] += vote
                    entry.rail["offset"] = 0
                else:
                    entry.rail["offset"] += 1
                    if entry.rail["offset"] >= RAIL_VOTES:
                        return CODE["offset"], PATHS.index(path), int(vote > 0)
            else:
                entry.shortfall = False
                entry.rail["offset"] = 0
                entry.search = {name: TrimSearch() for name in SLICERS}
            return None

        railed = None
        for name in SLICERS:
            search = entry.search[name]
            if search.done or forced[name] is not None:
                continue
            total = totals[name]
            vote = sign(total)
            code = codes[name]
            low, high = LIMITS[name]
            if vote == 0:
                search.done = True
            elif search.has_previous and vote != search.previous_direction:
                search.done = True
                if search.previous_size < abs(total):
                    codes[name] = search.previous_code
            elif not low <= code + vote <= high:
                if railed is None:
                    railed = (name, vote)
            else:
                search.has_previous = True
                search.previous_code = code
                search.previous_size = abs(total)
                search.previous_direction = vote
                codes[name] = code + vote
        if railed:
            entry.shortfall = True
            entry.shortfall_slicer, entry.shortfall_direction = railed
        return None

    def _adapt_update(self, path, codes, forced):
        """End of an adapt window for one path; returns a failure (code, path, rail) or None."""
        entry = self.paths[path]
        sums = entry.sums
        s = 1 if self.polarity == 0 else -1
        decisions = {"h1": sign(sums["h1"]), "h2": sign(sums["h2"])}
        if self.pair:
            decisions["offset"] = sign(sums["pair_offset"] + sums["e"])
            decisions["level"] = sign(sums["pair_level"] + s * sums["e"])
            sums["pair_offset"] = 0
            sums["pair_level"] = 0
        else:
            sums["pair_offset"] = sums["e"]
            sums["pair_level"] = s * sums["e"]
        failure = None
        for code in TAPS:
            if code not in decisions:
                continue
            vote = decisions[code]
            low, high = LIMITS[code]
            if forced[code] is not None or vote == 0:
                entry.rail[code] = 0
            elif low <= codes[code] + vote <= high:
                codes[code] += vote
                entry.rail[code] = 0
            else:
                entry.rail[code] += 1
                if entry.rail[code] >= RAIL_VOTES and failure is None:
                    failure = (CODE[code], PATHS.index(path), int(vote > 0))
        return failure


def run_closed_loop(model, cycles, twin=None, writes=None, stop=True):
    """Train the twin around a BitModel as the cosimulation does.

    The core takes on edge n the words that the model made from the codes
    after edge n - 3, and zeros on the first two edges. writes maps a cycle to
    bus writes [(address, value)] that land on that edge. Returns the twin and
    the number of edges run.
    """
    twin = twin or Twin()
    writes = writes or {}
    queue = [(0, 0)] * PIPELINE_WORDS
    for cycle in range(cycles):
        d_words, e_words = model.words(twin.codes(), 4)
        queue.append((words_to_int(d_words), words_to_int(e_words)))
        for address, value in writes.get(cycle, []):
            twin.write(address, value)
        twin.step(*queue.pop(0))
        if stop and twin.state in (STATE["done"], STATE["fail"]):
            return twin, cycle + 1
    return twin, cycles


def words_to_int(words):
    """Four 8-bit words (count, 8) of 0/1, bit 0 the oldest, as one 32-bit integer."""
    value = 0
    for index, row in enumerate(words):
        for position, level in enumerate(row):
            value |= int(level) << (8 * index + position)
    return value


class SharedTwin(Twin):
    """The training logic with one h1, h2, level and offset for both paths, as a lane without per-path loops.

    The tap, level and offset votes of both paths are added before either
    path's loops step, so both paths step alike from the same start and keep
    one set of codes adapted on the interleaved error. Each slicer keeps its
    own trim.
    """

    def _accumulate(self, count, used):
        if not used:
            return
        for name in ("e", "h1", "h2"):
            total = count["e"][name] + count["o"][name]
            for path in PATHS:
                self.paths[path].sums[name] += total
        for path in PATHS:
            for name in ("data", "error"):
                self.paths[path].sums[name] += count[path][name]
