"""Trim and residual searches of one seed, each path stepping through them on its own."""

import numpy as np

from sevrx.offset import OffsetError
from sevrx.offset.deck import SLICERS, TAP_MID
from sevrx.offset.searches import Bracket, TrimSearch, fit_line
from sevrx.sim.constants import PATHS, TAP_TOP, TRIM_CENTRE, TRIM_TOP

RAIL_STEP = 16
# search ends
BRACKET_LSB = 1.5
SEARCH_SAMPLES = 12
# widest step outward
SPREAD_TOP = 8e-3
# offset codes the samples span before their mean step serves as the LSB
SPAN = 4
# tap data at mid code, (h1, h2) apart
STATES = ((1, -1), (-1, 1))


def matches(sample, codes):
    return sample.settled and all(sample.codes[name] == code for name, code in codes.items())


class TrimPhase:
    """The logic's trim of both slicers of a path, taps idle.

    Both trims bisect at once against the cal zero. A trim pinned at a rail
    steps the offset code toward it and both trims start again. The trim then
    picks the nearer of its last two codes with one more decision, taken with
    the summer output lowered by half a trim step: a slicer that still
    decides +1 there sits more than half a step below the cal zero, so the
    upper code is nearer.
    """

    def __init__(self, transfer, lsb):
        self.transfer = transfer
        self.lsb = lsb
        self.offset = {path: 0 for path in PATHS}
        self.searches = {path: {slicer: TrimSearch() for slicer in SLICERS} for path in PATHS}
        self.shift = {}
        self.final = {}
        self.failed = set()
        self.stepped = {}
        self.history = {path: [] for path in PATHS}

    def half_step(self, code):
        code = min(code, TRIM_TOP - 1)
        return 0.5 * (self.transfer[code + 1] - self.transfer[code])

    def codes(self, path):
        if path in self.final:
            data, error = self.final[path]
            return {"trim_data": data, "trim_error": error, "offset": self.offset[path], "h1": 0, "h2": 0}
        searches = self.searches[path]
        if path in self.shift:
            return {"trim_data": searches["data"].code, "trim_error": searches["error"].code,
                    "offset": self.offset[path] + self.shift[path], "h1": 0, "h2": 0}
        return {"trim_data": searches["data"].probe(), "trim_error": searches["error"].probe(),
                "offset": self.offset[path], "h1": 0, "h2": 0}

    def __call__(self, path, sample):
        if path in self.final or not matches(sample, self.codes(path)):
            return self.codes(path)
        searches = self.searches[path]
        self.history[path].append(sample)
        if path in self.shift:
            chosen = []
            for slicer, search in searches.items():
                upper = sample.decisions[slicer] > 0 and search.code < TRIM_TOP
                chosen.append(search.code + int(upper))
            self.final[path] = tuple(chosen)
            return self.codes(path)

        for slicer, search in searches.items():
            if not search.done:
                search.update(sample.decisions[slicer])
        if all(search.done for search in searches.values()):
            rails = {search.rail for search in searches.values()} - {0}
            if not rails:
                half = np.mean([self.half_step(search.code) for search in searches.values()])
                self.shift[path] = max(1, int(round(half / self.lsb)))
            elif (len(rails) > 1 or abs(self.offset[path]) + RAIL_STEP > TAP_TOP
                  or self.stepped.get(path, 0) == -min(rails)):
                # opposed rails, O spent or a step back
                self.failed.add(path)
                self.final[path] = tuple(search.code for search in searches.values())
            else:
                self.stepped[path] = rails.pop()
                self.offset[path] += RAIL_STEP * self.stepped[path]
                self.searches[path] = {slicer: TrimSearch() for slicer in SLICERS}
        return self.codes(path)

    def finished(self, path):
        return path in self.final

    def seeds(self, path):
        """Each slicer's (summer output, decision) pairs taken at its final trim code."""
        found = {slicer: [] for slicer in SLICERS}
        for sample in self.history[path]:
            for index, slicer in enumerate(SLICERS):
                if sample.codes[f"trim_{slicer}"] == self.final[path][index]:
                    found[slicer].append((sample.value, sample.decisions[slicer]))
        return found

    def line(self, path):
        return [(sample.value, sample.codes["offset"]) for sample in self.history[path]]


class SearchPhase:
    """Switching points of both slicers of each path, stepped through the path's offset code.

    taps is the h1 and h2 code of both paths. The bench holds the taps' data,
    so every sample is static. With the taps idle the cal zero is the summer
    output at the path's starting offset code, which the trim has sampled. With
    the taps at mid code it is the mean of the summer output in the two states
    of STATES, each sampled once at that code before the search starts.

    The offset DAC is mismatched too, and one code step at a carry was seen at
    twice the mean, so the cal zero is never carried across codes by the mean
    step. Each probe is placed from the outputs already seen in its state on
    either side, in whichever state lands nearer its target. A search whose
    brackets no unsampled code can narrow stops.
    """

    def __init__(self, taps, limit=SEARCH_SAMPLES):
        self.taps = taps
        self.limit = limit
        self.setup = {}
        self.samples = {path: [] for path in PATHS}
        self.spread = {}
        self.outward = {}
        self.stopped = set()

    def start(self, path, trims, reference, lsb, seeds=None, guesses=None, steps=None):
        """Ready path: trims, (summer output, offset code) with the taps idle, offset LSB, earlier decisions.

        steps holds the offset DAC's output at codes seen before, as steps() returns it,
        and guesses each slicer's switching point as a summer output, the cal zero
        when not given.
        """
        if not lsb > 0:
            raise OffsetError(f"offset LSB {lsb} is not positive")
        self.setup[path] = {"trims": trims, "reference": reference, "lsb": lsb, "steps": steps or {},
                            "seeds": seeds or {slicer: [] for slicer in SLICERS},
                            "guesses": guesses or {slicer: reference[0] for slicer in SLICERS}}
        self.spread[path] = {slicer: lsb for slicer in SLICERS}
        self.outward[path] = {slicer: 0 for slicer in SLICERS}

    def states(self):
        return STATES if self.taps else STATES[:1]

    def fixed(self, path, state):
        data, error = self.setup[path]["trims"]
        return {"trim_data": data, "trim_error": error, "h1": self.taps, "h2": self.taps,
                "h1_state": state[0], "h2_state": state[1]}

    def state_of(self, sample):
        return sample.codes["h1_state"], sample.codes["h2_state"]

    def bracket(self, path, slicer):
        pairs = self.setup[path]["seeds"][slicer] + [(sample.value, sample.decisions[slicer])
                                                      for sample in self.samples[path]]
        return Bracket(pairs)

    def narrow(self, path, bracket):
        return bracket.closed() and bracket.width() <= BRACKET_LSB * self.lsb(path)

    def anchors(self, path, state):
        """(offset code, summer output) pairs seen in one state."""
        seen = [(sample.codes["offset"], sample.value) for sample in self.samples[path]
                if self.state_of(sample) == state]
        if not self.taps:
            zero, base = self.setup[path]["reference"]
            seen.append((base, zero))
        return seen

    def zero(self, path, state):
        """Summer output at the starting offset code in one state, or None before it is sampled there."""
        base = self.setup[path]["reference"][1]
        values = [value for code, value in self.anchors(path, state) if code == base]
        return float(np.mean(values)) if values else None

    def cal_zero(self, path):
        zeros = [self.zero(path, state) for state in self.states()]
        return None if None in zeros else float(np.mean(zeros))

    def finished(self, path):
        if path not in self.setup:
            return False
        if path in self.stopped or len(self.samples[path]) >= self.limit:
            return True
        if self.cal_zero(path) is None:
            return False
        return all(self.narrow(path, self.bracket(path, slicer)) for slicer in SLICERS)

    def steps(self, path):
        """The offset DAC's output at each code seen, less its output at the starting code.

        The DAC adds the same output in every tap state, so the codes seen in
        one state and in the earlier phases place the probes of the others.
        """
        found = dict(self.setup[path]["steps"])
        for sample in self.samples[path]:
            zero = self.zero(path, self.state_of(sample))
            if zero is not None:
                found.setdefault(sample.codes["offset"], sample.value - zero)
        found[self.setup[path]["reference"][1]] = 0.0
        return found

    def lsb(self, path):
        """Mean offset DAC step over the codes seen, once they span SPAN codes, else the starting one.

        The steps next to the starting code include the sign change and
        were seen at half the mean, so a few codes there make a poor LSB.
        """
        steps = self.steps(path)
        if not self.spans(path):
            return self.setup[path]["lsb"]
        codes = sorted(steps)
        return -float(np.polyfit(codes, [steps[code] for code in codes], 1)[0])

    def spans(self, path):
        steps = self.steps(path)
        return max(steps) - min(steps) >= SPAN

    def predict(self, path, state, code):
        """Summer output at code in a state whose cal zero is known, from the codes seen on either side."""
        lsb = self.lsb(path)
        seen = self.steps(path)
        below = [anchor for anchor in seen if anchor < code]
        above = [anchor for anchor in seen if anchor > code]
        if below and above:
            low, high = max(below), min(above)
            step = seen[low] + (seen[high] - seen[low]) * (code - low) / (high - low)
        else:
            nearest = max(below) if below else min(above)
            step = seen[nearest] - lsb * (code - nearest)
        return self.zero(path, state) + step

    def place(self, path, slicer, target):
        """(state, offset code) of the next probe of slicer, or None when no code falls inside its bracket.

        A code already sampled in a state gives its output again, and one
        whose output would land within a fifth of an LSB of a bound learns
        nothing, so both are passed over.
        """
        lsb = self.lsb(path)
        bracket = self.bracket(path, slicer)
        seen = self.steps(path)
        best = None
        for state in self.states():
            sampled = {sample.codes["offset"] for sample in self.samples[path] if self.state_of(sample) == state}
            for code in range(-TAP_TOP, TAP_TOP + 1):
                if code in sampled:
                    continue
                output = self.predict(path, state, code)
                if bracket.closed() and not bracket.below + 0.2 * lsb < output < bracket.above - 0.2 * lsb:
                    continue
                # among codes that land alike, the one nearest a code seen is placed best
                cost = abs(output - target) + 0.05 * lsb * min(abs(code - known) for known in seen)
                if best is None or cost < best[0]:
                    best = (cost, state, code)
        return None if best is None else best[1:]

    def plan(self, path):
        """State and offset code of the path's next sample, or None when no probe can narrow a bracket."""
        setup = self.setup[path]
        base = setup["reference"][1]
        for state in self.states():
            if self.zero(path, state) is None:
                return state, base
        brackets = {slicer: self.bracket(path, slicer) for slicer in SLICERS}
        open_slicers = [slicer for slicer in SLICERS if not self.narrow(path, brackets[slicer])]
        for slicer in sorted(open_slicers, key=lambda name: -brackets[name].width() if brackets[name].closed()
                             else -np.inf):
            bracket = brackets[slicer]
            guess = setup["guesses"][slicer]
            target = bracket.target(guess, self.spread[path][slicer])
            if bracket.below + 0.5 * self.lsb(path) < guess < bracket.above - 0.5 * self.lsb(path):
                target = guess
            placed = self.place(path, slicer, target)
            if placed is None:
                continue
            # one LSB at a time at first, since a trim leaves a slicer within about a step of the cal zero
            if not bracket.closed():
                self.outward[path][slicer] += 1
                if self.outward[path][slicer] > 2:
                    self.spread[path][slicer] = min(2 * self.spread[path][slicer], SPREAD_TOP)
            return placed
        return None

    def __call__(self, path, sample):
        if not self.finished(path) and any(matches(sample, self.fixed(path, state)) for state in self.states()):
            self.samples[path].append(sample)
        planned = None if self.finished(path) else self.plan(path)
        if planned is None:
            self.stopped.add(path)
            return dict(self.fixed(path, self.state_of(sample)), offset=sample.codes["offset"])
        state, code = planned
        return dict(self.fixed(path, state), offset=code)


def run_phases(lane, phases):
    """Run (phase, start) pairs in order, each path moving on as soon as its own part is done.

    start(path) readies a phase for a path when the one before has finished it.
    """
    stage = {path: 0 for path in PATHS}
    last = len(phases) - 1

    def planner(path, sample):
        codes = phases[stage[path]][0](path, sample)
        # hand over at once
        while stage[path] < last and phases[stage[path]][0].finished(path):
            stage[path] += 1
            phase, start = phases[stage[path]]
            start(path)
            codes = phase(path, sample)
        return codes

    while not all(stage[path] == last and phases[last][0].finished(path) for path in PATHS):
        lane.cycle(planner)


def residuals(phase, path, zero, lsb, result, name):
    """Each slicer's switching point less the cal zero; a bracket wider than BRACKET_LSB counts its farther bound."""
    opened = 0
    for slicer in SLICERS:
        bracket = phase.bracket(path, slicer)
        key = f"{slicer}_{path}"
        if bracket.closed() and bracket.width() <= BRACKET_LSB * lsb:
            result[name][key] = bracket.point() - zero
        else:
            bounds = [bound - zero for bound in (bracket.below, bracket.above) if np.isfinite(bound)]
            if not bounds:
                raise OffsetError(f"no sample bounds {key} with the taps {name}")
            result[name][key] = max(bounds, key=abs)
            opened += 1
    return opened


def measure_seed(lane, transfer, lsb_guess=1.2e-3):
    """Trim, then residuals with the taps idle and at mid code, on one seed's lane.

    transfer holds the nominal slicer's switching point at each trim code (V).
    """
    try:
        trim = TrimPhase(transfer, lsb_guess)
        idle = SearchPhase(0)
        mid = SearchPhase(TAP_MID)
        zeros = {}

        def start_idle(path):
            base = trim.offset[path]
            rows = trim.line(path)
            zero = float(np.mean([value for value, code in rows if code == base]))
            steps = {code: float(np.mean([value for value, seen in rows if seen == code])) - zero
                     for code in {code for _, code in rows}}
            # the trim's one step off its code says little of the LSB, so the search starts from the guess
            idle.start(path, trim.final[path], (zero, base), lsb_guess, trim.seeds(path), steps=steps)

        def start_mid(path):
            base = trim.offset[path]
            lsb = fit_line(trim.line(path) + [(sample.value, sample.codes["offset"])
                                               for sample in idle.samples[path]], base)[1]
            if not lsb > 0:
                raise OffsetError(f"a positive offset code moved path {path} up by {-lsb * 1e3:.3f} mV a code")
            if idle.spans(path):
                lsb = idle.lsb(path)
            zero = idle.cal_zero(path)
            zeros[path] = zero
            # The taps shift the cal zero by a few mV but a slicer's own switching point far less,
            # so each search starts where the slicer switched with the taps idle.
            guesses = {}
            for slicer in SLICERS:
                bracket = idle.bracket(path, slicer)
                guesses[slicer] = bracket.point() if bracket.closed() else zero
            mid.start(path, trim.final[path], (zero, base), lsb, guesses=guesses, steps=idle.steps(path))

        run_phases(lane, [(trim, None), (idle, start_idle), (mid, start_mid)])

        result = {"devices": lane.devices, "trims": dict(trim.final), "offsets": dict(trim.offset),
                  "trim_failures": len(trim.failed), "idle": {}, "mid": {}, "before": {}, "lsb": {},
                  "zero_shift": {}, "open": 0}
        for path in PATHS:
            zero, lsb = zeros[path], mid.lsb(path)
            base = trim.offset[path]
            result["lsb"][path] = lsb
            # judged on the LSB over every code seen, which the idle search alone spans too few of
            result["open"] += residuals(idle, path, zero, lsb, result, "idle")
            zero_mid = mid.cal_zero(path)
            if zero_mid is None:
                raise OffsetError(f"path {path} has no cal zero with the taps at mid code")
            result["zero_shift"][path] = zero_mid - zero
            result["open"] += residuals(mid, path, zero_mid, lsb, result, "mid")
            for index, slicer in enumerate(SLICERS):
                key = f"{slicer}_{path}"
                code = trim.final[path][index]
                result["before"][key] = (result["idle"][key] - lsb * base
                                         - (transfer[code] - transfer[TRIM_CENTRE]))
        result["cycles"] = lane.cycles
        result["late"] = lane.late
        result["corrected"] = lane.corrected
        return result
    finally:
        lane.close()
