"""Trim and residual searches of one seed."""

import numpy as np

from sevrx.offset import OffsetError
from sevrx.offset.deck import PATHS, SLICERS, TAP_MID, TRIM_CENTRE, TRIM_TOP, OFFSET_TOP
from sevrx.offset.searches import Bracket, TrimSearch, fit_reference, offset_code

RAIL_STEP = 16
# searches stop once a bracket is this many offset LSBs wide, or after this many probes
BRACKET_LSB = 1.5
PROBES = 8
# offset codes a helping path stays away from its own switching point
HELPER_CODES = 6
# largest step a search takes outward from a one-sided bracket
SPREAD_TOP = 8e-3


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
        self.samples = {path: [] for path in PATHS}
        self.decisions = {path: [] for path in PATHS}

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
        if path in self.final or not all(sample.codes[name] == code for name, code in self.codes(path).items()):
            return self.codes(path)
        searches = self.searches[path]
        self.samples[path].append((sample.value, sample.codes["offset"], 0, 0))
        self.decisions[path].append((sample.value, sample.codes, sample.decisions))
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
            elif (len(rails) > 1 or abs(self.offset[path]) + RAIL_STEP > OFFSET_TOP
                  or self.stepped.get(path, 0) == -min(rails)):
                # the two trims want opposite ways, the offset code is spent, or it would step back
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
        for value, codes, decisions in self.decisions[path]:
            for index, slicer in enumerate(SLICERS):
                if codes[f"trim_{slicer}"] == self.final[path][index]:
                    found[slicer].append((value, decisions[slicer]))
        return found


class SearchPhase:
    """Switching points of both slicers of each path, stepped through the offset code.

    taps gives each path's h1 and h2 code. With the taps at mid code, h1
    follows the other path's data latch and h2 this path's own, so only a
    sample in which they disagree lands near the switching point. The next
    sample disagrees, if at all, in the state (-d, +d) with d the decision
    just taken, so each probe is aimed at the summer output last seen in that
    state. A sample in which they agree is forced, and it still bounds the
    switching point and feeds the fit of the cal zero. A path whose search is
    done keeps helping the other one until both are done.
    """

    def __init__(self, trims, taps, references, lsb, probes, seeds=None, guesses=None):
        self.trims = trims
        self.taps = taps
        self.references = references
        self.lsb = lsb
        self.limit = probes
        self.brackets = {path: {slicer: Bracket() for slicer in SLICERS} for path in PATHS}
        self.guide = {path: {slicer: Bracket() for slicer in SLICERS} for path in PATHS}
        for path, rows in (seeds or {}).items():
            for slicer, pairs in rows.items():
                for value, decision in pairs:
                    self.brackets[path][slicer].add(value, decision)
                    self.guide[path][slicer].add(value, decision)
        self.guesses = guesses or (lambda path, slicer: 0.0)
        self.samples = {path: [] for path in PATHS}
        self.offset = {path: references[path][1] for path in PATHS}
        self.spread = {path: {slicer: 1e-3 for slicer in SLICERS} for path in PATHS}
        self.count = {path: 0 for path in PATHS}
        self.steered = {path: False for path in PATHS}
        self.zeros = {path: {} for path in PATHS}

    def fixed(self, path):
        data, error = self.trims[path]
        return {"trim_data": data, "trim_error": error, "h1": self.taps[path], "h2": self.taps[path]}

    def narrow(self, bracket):
        return bracket.closed() and bracket.width() <= BRACKET_LSB * self.lsb

    def resolved(self, path):
        return all(self.narrow(bracket) for bracket in self.brackets[path].values())

    def zero(self, path, state):
        """Summer output at the path's offset code in a tap state, from the states seen so far."""
        seen = self.zeros[path]
        if state in seen:
            return seen[state]
        first, second = state
        # the four states sit at z + a h1 + b h2, so three of them give the fourth
        corners = [(first, -second), (-first, second), (-first, -second)]
        if state != (0, 0) and all(corner in seen for corner in corners):
            return seen[corners[0]] + seen[corners[1]] - seen[corners[2]]
        mixed = [value for key, value in seen.items() if key[0] != key[1]]
        if mixed:
            return float(np.mean(mixed))
        return self.references[path][0]

    def centre(self, path):
        """The cal zero as the states seen so far place it: the mean of two opposite states."""
        seen = self.zeros[path]
        for pair in (((1, 1), (-1, -1)), ((1, -1), (-1, 1)), ((0, 0), (0, 0))):
            if all(state in seen for state in pair):
                return float(np.mean([seen[state] for state in pair]))
        return self.references[path][0]

    def __call__(self, path, sample):
        fixed = self.fixed(path)
        taps = self.taps[path]
        base = self.references[path][1]
        if all(sample.codes[name] == code for name, code in fixed.items()) and not sample.taps_moved:
            self.count[path] += 1
            state = (sample.h1_state, sample.h2_state) if taps else (0, 0)
            self.samples[path].append((sample.value, sample.codes["offset"]) + state)
            steer = not taps or state[0] != state[1]
            self.steered[path] = steer
            self.zeros[path][state] = sample.value + self.lsb * (sample.codes["offset"] - base)
            for slicer, bracket in self.brackets[path].items():
                bracket.add(sample.value, sample.decisions[slicer])
                if steer:
                    self.guide[path][slicer].add(sample.value, sample.decisions[slicer])
        data = sample.decisions["data"]
        state = (-data, data) if taps else (0, 0)
        reference = self.zero(path, state)
        if not self.finished(path):
            open_slicers = [slicer for slicer in SLICERS if not self.narrow(self.brackets[path][slicer])]
            widths = {slicer: (self.guide[path][slicer].width() if self.guide[path][slicer].closed() else np.inf)
                      for slicer in open_slicers or SLICERS}
            slicer = max(widths, key=widths.get)
            bracket = self.guide[path][slicer]
            target = bracket.target(self.centre(path) + self.guesses(path, slicer), self.spread[path][slicer])
            if not bracket.closed() and self.steered[path]:
                self.spread[path][slicer] = min(2 * self.spread[path][slicer], SPREAD_TOP)
            code = offset_code(reference + self.lsb * base, self.lsb, target)
            if bracket.closed():
                # a code whose output repeats a bound learns nothing, so step inside the bracket
                output = reference - self.lsb * (code - base)
                if output >= bracket.above - 0.2 * self.lsb:
                    code += 1
                elif output <= bracket.below + 0.2 * self.lsb:
                    code -= 1
            self.offset[path] = int(np.clip(code, -OFFSET_TOP, OFFSET_TOP))
        elif taps and self.brackets[path]["data"].closed():
            # Done, so help the other path. Its next sample has h1 and h2 apart exactly when this
            # path's next decision repeats its last one or is forced, so aim clear of the data
            # slicer on the side of the last decision.
            bracket = self.brackets[path]["data"]
            target = bracket.above + HELPER_CODES * self.lsb if data > 0 else bracket.below - HELPER_CODES * self.lsb
            self.offset[path] = offset_code(reference + self.lsb * base, self.lsb, target)
        return dict(fixed, offset=self.offset[path])

    def separable(self, path):
        """With the taps on, each tap state has been seen both ways, so the cal zero can be fitted."""
        if not self.taps[path]:
            return True
        states = np.array([row[2:] for row in self.samples[path]])
        return len(states) >= 3 and all(len(set(states[:, index])) == 2 for index in (0, 1))

    def finished(self, path):
        return (self.resolved(path) and self.separable(path)) or self.count[path] >= self.limit


def run_phases(lane, phases):
    """Run the phases in order, each path moving on as soon as its own part is done."""
    stage = {path: 0 for path in PATHS}

    def planner(path, sample):
        while stage[path] < len(phases) - 1 and phases[stage[path]].finished(path):
            stage[path] += 1
        codes = phases[stage[path]](path, sample)
        # a phase that has just finished hands over at once, so its next codes are already the next phase's
        while stage[path] < len(phases) - 1 and phases[stage[path]].finished(path):
            stage[path] += 1
            codes = phases[stage[path]](path, sample)
        return codes

    while not all(phases[-1].finished(path) and stage[path] == len(phases) - 1 for path in PATHS):
        lane.cycle(planner)


def measure_seed(lane, transfer, lsb_guess=1.2e-3):
    """Trim, then residuals with the taps idle and at mid code, on one seed's lane.

    transfer holds the nominal slicer's switching point at each trim code (V).
    """
    try:
        result = {"devices": lane.devices}
        trim = TrimPhase(transfer, lsb_guess)
        run_phases(lane, [trim])
        result["trims"] = dict(trim.final)
        result["offsets"] = dict(trim.offset)
        result["trim_failures"] = len(trim.failed)

        # the cal zero and offset LSB as the trim saw them steer the searches
        references, seeds, lsbs = {}, {}, []
        for path in PATHS:
            value = float(np.mean([row[0] for row in trim.samples[path] if row[1] == trim.offset[path]]))
            references[path] = (value, trim.offset[path])
            seeds[path] = trim.seeds(path)
            try:
                lsbs.append(fit_reference(trim.samples[path], trim.offset[path])[1])
            except OffsetError:
                pass
        lsb = float(np.mean(lsbs)) if lsbs and min(lsbs) > 0 else lsb_guess

        # Both paths search with the taps idle, starting from the trim's own decisions at the
        # final codes, then each turns its taps to mid code and searches again from there.
        idle = SearchPhase(trim.final, {"e": 0, "o": 0}, references, lsb, 2 * PROBES + 2, seeds)

        def guesses(path, slicer):
            bracket = idle.brackets[path][slicer]
            return bracket.point() - references[path][0] if bracket.closed() else 0.0

        mid = SearchPhase(trim.final, {"e": TAP_MID, "o": TAP_MID}, references, lsb, 2 * PROBES + 2,
                          guesses=guesses)
        run_phases(lane, [trim, idle, mid])

        result["idle"], result["mid"], result["before"], result["lsb"], result["open"] = {}, {}, {}, {}, 0
        for path in PATHS:
            rows = trim.samples[path] + idle.samples[path]
            zero, path_lsb = fit_reference(rows, trim.offset[path])
            if not path_lsb > 0:
                raise OffsetError(f"a positive offset code moved path {path} up by {-path_lsb * 1e3:.3f} mV a code")
            try:
                zero_mid, _ = fit_reference(mid.samples[path], trim.offset[path], path_lsb)
            except OffsetError:
                if path not in trim.failed:
                    raise
                zero_mid = zero
            result["lsb"][path] = path_lsb
            for index, slicer in enumerate(SLICERS):
                key = f"{slicer}_{path}"
                for name, phase, reference in (("idle", idle, zero), ("mid", mid, zero_mid)):
                    bracket = phase.brackets[path][slicer]
                    if bracket.closed() and bracket.width() <= BRACKET_LSB * path_lsb:
                        result[name][key] = bracket.point() - reference
                    else:
                        # not narrowed in time: the bound farther from the cal zero, counted as open
                        bounds = [bound - reference for bound in (bracket.below, bracket.above) if np.isfinite(bound)]
                        result[name][key] = max(bounds, key=abs)
                        result["open"] += 1
                code = trim.final[path][index]
                result["before"][key] = (result["idle"][key] - path_lsb * trim.offset[path]
                                         - (transfer[code] - transfer[TRIM_CENTRE]))
        result["cycles"] = lane.cycles
        result["late"] = lane.late
        return result
    finally:
        lane.close()
