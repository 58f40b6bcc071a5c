"""Logic bench: the RTL trained around the bit model in Verilator, and the reset test in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sevrx import cosim, model, proofs, twin
from sevrx.sim.constants import ROOT

PARAMS = ROOT / "bench/logic/params_tt.json"
RESET_BENCH = ROOT / "bench/logic/reset_tb.sv"
CROSSING_BENCH = ROOT / "bench/logic/crossing_tb.sv"
CORE_HZ = 375e6
TOLERANCE_CODES = 2
TRIM_TOLERANCE = 1

# position in the trim window at which a time-out or a restart is placed
MID_WINDOW = 4
CYCLES_AFTER_FAIL = 200


class BenchError(RuntimeError):
    pass


def address(name):
    return twin.address_of(name)


def control(**fields):
    values = {"auto_start": 1}
    values.update(fields)
    return twin.pack("CONTROL", values)


def codes_near(codes, targets, names, tolerance):
    misses = []
    for path in twin.PATHS:
        for name in names:
            if abs(codes[path][name] - targets[path][name]) > tolerance:
                misses.append(f"{path} {name} {codes[path][name]} against {targets[path][name]}")
    return misses


def outcome(result):
    return result["status"] + (f" {result['fail_code']}" if result["fail_code"] else "")


def describe(codes):
    return "; ".join(f"{path} h1 {codes[path]['h1']} h2 {codes[path]['h2']} O {codes[path]['offset']} "
                     f"L {codes[path]['level']} trims {codes[path]['trim_data']}/{codes[path]['trim_error']}"
                     for path in twin.PATHS)


class Bench:
    def __init__(self, params_json, folder):
        self.params_json = Path(params_json)
        self.params = model.Params.load(self.params_json)
        self.folder = Path(folder)
        self.figures = {}
        self.results = []
        self.watched = None
        self.unforced = None

    def train(self, name, **options):
        return cosim.train(self.params_json, self.folder / name, **options)

    def record(self, name, passed, detail):
        self.results.append((name, passed, detail))
        print(f"case {name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)

    # cases

    def from_reset(self):
        result = self.train("from_reset")
        self.unforced = result
        targets = result["pulse_codes"]
        misses = codes_near(result["codes"], targets, ("h1", "h2", "level", "offset"), TOLERANCE_CODES)
        cycles = result["core_cycles"]
        self.figures["training_cycles"] = cycles
        self.figures["training_us"] = cycles / CORE_HZ * 1e6
        self.figures["training_cpu_s"] = result["cpu_s"]
        passed = result["status"] == "done" and not misses
        detail = f"{outcome(result)} after {cycles} core cycles; {describe(result['codes'])}"
        if misses:
            detail += "; off target: " + ", ".join(misses)
        self.record("from_reset", passed, detail)

    def spreads(self):
        main = abs(self.params.samples("victim", 0.0 + self._instant("e"))[1])
        offset = 0.05 * main
        impairments = {"gain": {"e": 1.05, "o": 0.95}, "path_offset_v": {"e": offset, "o": -offset},
                       "offset_after_cal_v": {"e": 0.0, "o": 0.0},
                       "slicer_offset_v": {"e": {"data": 0.0, "error": 0.0}, "o": {"data": 0.0, "error": 0.0}},
                       "main_cursor_v": None}
        result = self.train("spreads", impairments=impairments, skew_ui=0.05)
        targets = result["pulse_codes"]
        misses = codes_near(result["codes"], targets, ("h1", "h2", "level"), TOLERANCE_CODES)
        own = result["codes"]["e"]["level"] > result["codes"]["o"]["level"]
        passed = result["status"] == "done" and not misses and own
        detail = (f"{outcome(result)}; {describe(result['codes'])}; targets e L "
                  f"{targets['e']['level']} o L {targets['o']['level']}")
        if misses:
            detail += "; off target: " + ", ".join(misses)
        self.record("spreads", passed, detail)

    def _instant(self, path):
        return model.sampling_instants(self.params, model.best_phase(self.params))[path]

    def main_cursor_95mv(self):
        impairments = dict(self._quiet(), main_cursor_v=0.095)
        result = self.train("main_cursor_95mv", impairments=impairments, record_words=True)
        expected = {path: round(0.095 / abs(self.params.lsb["level"][path])) for path in twin.PATHS}
        levels = {path: result["codes"][path]["level"] for path in twin.PATHS}
        near_56 = all(abs(levels[path] - 56) <= 1 for path in twin.PATHS)
        near_lsb = all(abs(levels[path] - expected[path]) <= 1 for path in twin.PATHS)
        self.figures["level_lsb_mv"] = abs(self.params.lsb["level"]["e"]) * 1e3

        # the twin on the same model, and on the words that the RTL took
        bit_model = cosim.make_model(self.params_json, impairments=impairments)
        closed, _ = twin.run_closed_loop(bit_model, result["loop_cycles"])
        twin_codes = closed.codes()
        same = all(twin_codes[path][name] == result["codes"][path][name]
                   for path in twin.PATHS for name in twin.CODES)
        replay = replay_mismatch(result)
        passed = result["status"] == "done" and near_56 and same and replay is None
        detail = (f"{outcome(result)}; L e {levels['e']} o {levels['o']} against 56; twin closed loop "
                  f"{'equal' if same else 'differs: ' + describe(twin_codes)}; twin replay "
                  f"{'equal on every cycle' if replay is None else replay}")
        self.record("main_cursor_95mv", passed, detail)
        self.record("main_cursor_95mv_lsb", result["status"] == "done" and near_lsb,
                    f"L e {levels['e']} o {levels['o']} against round(95 mV / LSB), "
                    f"{expected['e']}/{expected['o']} at an L LSB of {self.figures['level_lsb_mv']:.3f} mV")

    def _quiet(self):
        return {"gain": {"e": 1.0, "o": 1.0}, "path_offset_v": {"e": 0.0, "o": 0.0},
                "offset_after_cal_v": {"e": 0.0, "o": 0.0},
                "slicer_offset_v": {"e": {"data": 0.0, "error": 0.0}, "o": {"data": 0.0, "error": 0.0}},
                "main_cursor_v": None}

    def offset_after_cal(self):
        impairments = dict(self._quiet(), offset_after_cal_v={"e": 0.020, "o": 0.020})
        result = self.train("offset_after_cal", impairments=impairments)
        offsets = {path: result["codes"][path]["offset"] for path in twin.PATHS}
        implied = {path: 0.020 / offsets[path] * 1e3 if offsets[path] else float("nan") for path in twin.PATHS}
        self.figures["offset_lsb_mv"] = abs(self.params.lsb["offset"]["e"]) * 1e3
        passed = result["status"] == "done" and all(abs(offsets[path] - 19) <= 1 for path in twin.PATHS)
        detail = (f"{outcome(result)}; O e {offsets['e']} o {offsets['o']} against 19; "
                  f"implied O LSB {implied['e']:.3f}/{implied['o']:.3f} mV, characterised "
                  f"{self.figures['offset_lsb_mv']:.3f} mV")
        self.record("offset_after_cal", passed, detail)

    def trim_with_offset(self):
        impairments = dict(self._quiet(), path_offset_v={"e": 0.035, "o": 0.035},
                           slicer_offset_v={"e": {"data": 0.050, "error": 0.0}, "o": {"data": 0.050, "error": 0.0}})
        result = self.train("trim_with_offset", impairments=impairments)
        passed = result["status"] == "done"
        helped = all(result["codes"][path]["offset"] > 0 for path in twin.PATHS)
        self.record("trim_with_offset", passed, f"{outcome(result)}, O {'helped' if helped else 'did not move'}; "
                                                f"{describe(result['codes'])}")

    def _past_reach(self):
        # The trim reaches further than 85 mV at tt, so the case above can train on
        # the trims alone. Here the data slicer needs 1.2 times the trim's reach.
        reach = self.params.source.get("trim_reach_v", {}).get("high", 31 * abs(self.params.lsb["trim_data"]["e"]))
        slicer = 1.2 * reach - 0.035
        impairments = dict(self._quiet(), path_offset_v={"e": 0.035, "o": 0.035},
                           slicer_offset_v={"e": {"data": slicer, "error": 0.0}, "o": {"data": slicer, "error": 0.0}})
        return slicer, impairments

    def trim_past_reach(self):
        slicer, impairments = self._past_reach()
        result = self.train("trim_past_reach", impairments=impairments)
        helped = all(result["codes"][path]["offset"] > 0 for path in twin.PATHS)
        passed = result["status"] == "done" and helped
        self.record("trim_past_reach", passed, f"{slicer * 1e3:.0f} mV slicer offset: {outcome(result)}, "
                                               f"O {'helped' if helped else 'did not move'}; {describe(result['codes'])}")

    def offset_beyond_range(self):
        fallback = 31 * abs(self.params.lsb["trim_data"]["e"])
        trim_reach = self.params.source.get("trim_reach_v", {}).get("high", fallback)
        reach = trim_reach + 63 * abs(self.params.lsb["offset"]["e"])
        offset = 1.5 * reach
        impairments = dict(self._quiet(), path_offset_v={"e": offset, "o": offset})
        result = self.train("offset_beyond_range", impairments=impairments)
        passed = result["status"] == "fail" and result["fail_code"] == "rail:offset:e:+"
        self.record("offset_beyond_range", passed,
                    f"{offset * 1e3:.0f} mV path offset: {outcome(result)}, "
                    f"expected rail:offset:e:+")

    def level_beyond_range(self):
        cursor = 1.5 * 127 * abs(self.params.lsb["level"]["e"])
        impairments = dict(self._quiet(), main_cursor_v=cursor)
        result = self.train("level_beyond_range", impairments=impairments)
        passed = result["status"] == "fail" and result["fail_code"].startswith("rail:level:") \
            and result["fail_code"].endswith(":+")
        self.record("level_beyond_range", passed,
                    f"{cursor * 1e3:.0f} mV main cursor: {outcome(result)}, "
                    f"expected rail:level at the upper rail")

    def prbs31_errors(self):
        injected = [40, 47, 61, 90, 133]
        base = control(prbs31=1, loopback=1)
        writes = {0: [(address("CONTROL"), base)], 20: [(address("CONTROL"), base | twin.pack("CONTROL", {"clear_errors": 1}))]}
        for cycle in injected:
            writes[cycle] = [(address("CONTROL"), base | twin.pack("CONTROL", {"inject": 1}))]
        result = self.train("prbs31_errors", writes=writes, max_cycles=200, stop=False)
        counted = result["errors"]
        passed = counted == len(injected)
        self.record("prbs31_errors", passed, f"{len(injected)} errors injected in loopback, {counted} counted")

    def register_force(self):
        writes = {0: [(address("FORCE_E"), twin.pack("FORCE_E", {"h2": 5}))],
                  1: [(address("FORCE_ENABLE_E"), twin.pack("FORCE_ENABLE_E", {"h2": 1}))]}
        result = self.train("register_force", writes=writes)
        codes = result["codes"]
        held = codes["e"]["h2"] == 5
        trained = not codes_near(codes, result["pulse_codes"], ("h1",), TOLERANCE_CODES)
        passed = result["status"] == "done" and held and trained
        self.record("register_force", passed,
                    f"{outcome(result)}; e h2 {codes['e']['h2']} forced to 5; {describe(codes)}")

    # forced codes during the trims

    def _unforced_run(self):
        if self.unforced is None:
            self.unforced = self.train("unforced")
        return self.unforced

    def _forced_in_cal(self, case, name, value):
        writes = {}
        for index, path in enumerate(twin.PATHS):
            suffix = path.upper()
            writes[index] = [(address(f"FORCE_{suffix}"), twin.pack(f"FORCE_{suffix}", {name: value}))]
            writes[index + 2] = [(address(f"FORCE_ENABLE_{suffix}"),
                                  twin.pack(f"FORCE_ENABLE_{suffix}", {name: 1}))]
        result = self.train(case, writes=writes, record_words=True)
        reference = self._unforced_run()["codes"]
        misses = codes_near(result["codes"], reference, twin.SLICERS, TRIM_TOLERANCE)
        pins = forced_pins(result["trace"], name, value)
        replay = replay_mismatch(result, writes)
        passed = not misses and not pins and replay is None
        trims = "; ".join(f"{path} trims {result['codes'][path]['trim_data']}/{result['codes'][path]['trim_error']} "
                          f"against {reference[path]['trim_data']}/{reference[path]['trim_error']}"
                          for path in twin.PATHS)
        detail = (f"{name} forced to {value} on both paths: {outcome(result)}; {trims}; {name} on the pins "
                  f"{'0 while cal, ' + str(value) + ' after' if not pins else 'wrong: ' + ', '.join(pins[:4])}; "
                  f"twin replay {'equal on every cycle' if replay is None else replay}")
        if misses:
            detail += "; trims moved: " + ", ".join(misses)
        self.record(case, passed, detail)

    def forced_h1_trims(self):
        self._forced_in_cal("forced_h1_trims", "h1", 30)

    def forced_h2_trims(self):
        self._forced_in_cal("forced_h2_trims", "h2", -20)

    def forced_level_trims(self):
        self._forced_in_cal("forced_level_trims", "level", 56)

    def step_timeout(self):
        writes = {0: [(address("TIMEOUT_ADAPT"), 100)]}
        result = self.train("step_timeout", writes=writes)
        passed = result["status"] == "fail" and result["fail_code"] == "timeout:adapt"
        self.record("step_timeout", passed,
                    f"adapt limited to 100 cycles: {outcome(result)}, expected timeout:adapt")

    # offset assist

    def _assist_twin(self):
        """The twin trained past the trim's reach, watched on every edge, run once for the assist cases."""
        if self.watched is None:
            _, impairments = self._past_reach()
            self.watched = WatchedTwin()
            bit_model = cosim.make_model(self.params_json, impairments=impairments)
            twin.run_closed_loop(bit_model, cosim.MAX_CYCLES, twin=self.watched)
        return self.watched

    def _twin_run(self, cycles, writes=None, stop=True):
        _, impairments = self._past_reach()
        bit_model = cosim.make_model(self.params_json, impairments=impairments)
        machine, _ = twin.run_closed_loop(bit_model, cycles, writes=writes, stop=stop)
        return machine

    def assist_window(self):
        _, impairments = self._past_reach()
        result = self.train("assist_window", impairments=impairments, record_words=True)
        trim_start = entered(result["states"], "trim")
        adapt_start = entered(result["states"], "adapt", after=trim_start)
        faults = []
        figures = []
        for path in twin.PATHS:
            steps, problems = assist_run(result["trace"], path, trim_start, adapt_start)
            faults += [f"{path} {problem}" for problem in problems]
            if steps:
                windows = (steps[-1][0] - steps[0][0]) // twin.WINDOW + 1
                figures.append(f"{path} O {len(steps)} steps in {windows} windows, "
                               f"cycles {steps[0][0]} to {steps[-1][0]}")

        machine = self._assist_twin()
        same = same_codes(machine.codes(), result["codes"])
        cycles_equal = machine.cycles == result["core_cycles"]
        replay = replay_mismatch(result)
        passed = result["status"] == "done" and not faults and same and cycles_equal and replay is None
        detail = (f"{outcome(result)}; trim from cycle {trim_start} to {adapt_start}; " + "; ".join(figures)
                  + f"; twin codes {'equal' if same else 'differ: ' + describe(machine.codes())}, cycles "
                  f"{result['core_cycles']} against {machine.cycles}; twin replay "
                  f"{'equal on every cycle' if replay is None else replay}")
        if faults:
            detail += "; " + ", ".join(faults)
        self.record("assist_window", passed, detail)

    def assist_timeout(self):
        machine = self._assist_twin()
        before = mid_assist(machine.seen)
        limit = machine.seen[before]["step_cycles"]
        failure = before + 1
        writes = {0: [(address("TIMEOUT_TRIM"), limit)]}
        _, impairments = self._past_reach()
        result = self.train("assist_timeout", impairments=impairments, writes=writes,
                            max_cycles=failure + CYCLES_AFTER_FAIL, stop=False)

        failed_at = entered(result["states"], "fail")
        held = codes_over(result["trace"], failed_at, result["loop_cycles"])
        moved = [f"{path} O {entry[path]['offset']} at cycle {entry['cycle']}"
                 for entry in held for path in twin.PATHS if entry[path]["offset"] != held[0][path]["offset"]]
        steps, _ = assist_run(result["trace"], "e", entered(result["states"], "trim"), failed_at)
        last_step = steps[-1][0] if steps else None
        running = last_step == failure - MID_WINDOW - 1

        other = self._twin_run(result["loop_cycles"], writes=writes, stop=False)
        same = same_codes(other.codes(), result["codes"])
        passed = (result["fail_code"] == "timeout:trim" and failed_at == failure and running and not moved
                  and same)
        detail = (f"TIMEOUT_TRIM {limit}, planned at cycle {failure} in window position {MID_WINDOW}: "
                  f"{outcome(result)} at cycle {failed_at}; last e O step at cycle {last_step}; O e "
                  f"{held[0]['e']['offset']} o {held[0]['o']['offset']} "
                  f"{'held' if not moved else 'moved: ' + ', '.join(moved[:4])} through cycle "
                  f"{result['loop_cycles']}; twin codes {'equal' if same else 'differ: ' + describe(other.codes())}")
        self.record("assist_timeout", passed, detail)

    def assist_restart(self):
        machine = self._assist_twin()
        before = mid_assist(machine.seen)
        restart = before + 1
        # the write lands on the edge after its cycle, and the pulse acts one edge later
        writes = {before - 1: [(address("CONTROL"), control(start=1))]}
        _, impairments = self._past_reach()
        result = self.train("assist_restart", impairments=impairments, writes=writes)

        first_trim = entered(result["states"], "trim")
        restarted = entered(result["states"], "reset", after=first_trim)
        trim_again = entered(result["states"], "trim", after=restarted)
        span = codes_over(result["trace"], restarted, trim_again)
        stray = [f"{path} O {entry[path]['offset']} at cycle {entry['cycle']}"
                 for entry in span for path in twin.PATHS if entry[path]["offset"] != 0]
        offset_before = codes_over(result["trace"], restarted - 1, restarted - 1)[0]
        steps, _ = assist_run(result["trace"], "e", first_trim, restarted - 1)
        last_step = steps[-1][0] if steps else None
        running = last_step == restart - MID_WINDOW - 1

        other = self._twin_run(cosim.MAX_CYCLES, writes=writes)
        same = same_codes(other.codes(), result["codes"])
        cycles_equal = other.cycles == result["core_cycles"]
        passed = (result["status"] == "done" and restarted == restart and running and not stray and same
                  and cycles_equal)
        detail = (f"START planned at cycle {restart} in window position {MID_WINDOW}: restart at cycle {restarted} "
                  f"from O e {offset_before['e']['offset']} o {offset_before['o']['offset']}, last e O step at cycle "
                  f"{last_step}, trim again at cycle "
                  f"{trim_again}, O {'0 throughout' if not stray else 'not 0: ' + ', '.join(stray[:4])}; "
                  f"{outcome(result)}; twin codes {'equal' if same else 'differ: ' + describe(other.codes())}, "
                  f"cycles {result['core_cycles']} against {other.cycles}")
        self.record("assist_restart", passed, detail)

    # gearbox to core crossing

    def crossing(self):
        counts = run_crossing(ROOT / "rtl", self.folder / "crossing")
        passed = counts["violations"] == 0 and counts["loads"] > 0 and counts["rises"] > 0
        self.record("crossing", passed, f"{counts['violations']} word changes within one clk_word cycle of a "
                                        f"clk_core rise, {counts['loads']} loads and {counts['rises']} rises")

    def formal_proofs(self):
        for name, passed, detail in proofs.run(self.folder / "proofs"):
            self.record(f"proof_{name}", passed, detail)

    def reset_test(self):
        run = run_icarus(RESET_BENCH, ROOT / "rtl", self.folder / "reset", timeout=120)
        match = re.search(r"^reset_unknown = (\d+)$", run.stdout, re.MULTILINE)
        if run.returncode != 0 or match is None:
            raise BenchError(f"the reset test printed no count: {run.stdout.strip()} {run.stderr.strip()}")
        self.figures["reset_unknown"] = int(match.group(1))
        print(f"reset test: {match.group(1)} output bits unknown 8 clk_word cycles after release", flush=True)


class WatchedTwin(twin.Twin):
    """The twin with its sequencer and the even path's assist kept after every edge, index 0 before the first."""

    def __init__(self):
        super().__init__()
        self.seen = [self._snapshot()]

    def _snapshot(self):
        return {"state": self.state, "window": self.window, "step_cycles": self.step_cycles,
                "assist": self.paths["e"].shortfall}

    def step(self, data, error):
        super().step(data, error)
        self.seen.append(self._snapshot())


def mid_assist(seen, position=MID_WINDOW):
    """A cycle in the middle of the even path's assist after which the trim window stands at position."""
    cycles = [cycle for cycle, entry in enumerate(seen)
              if entry["state"] == twin.STATE["trim"] and entry["assist"] and entry["window"] == position]
    if not cycles:
        raise BenchError("the twin shows no offset assist on the even path")
    return cycles[len(cycles) // 2]


def entered(states, name, after=-1):
    """First cycle later than after at which the sequencer is in state name."""
    for cycle, state in states:
        if cycle > after and state == twin.STATE[name]:
            return cycle
    raise BenchError(f"the state record shows no {name} after cycle {after}")


def codes_over(trace, first, last):
    """Trace entries in force on any cycle from first to last."""
    start = [entry for entry in trace if entry["cycle"] <= first]
    if not start:
        raise BenchError(f"the trace has no codes at cycle {first}")
    return start[-1:] + [entry for entry in trace if first < entry["cycle"] <= last]


def assist_run(trace, path, start, end, window=twin.WINDOW):
    """O steps of one path's assist in a trim step entered at cycle start and left at end.

    Windows are counted from start, and window k ends on cycle start + 8 (k + 1).
    O steps once a window while a trim is pinned at its rail. When the slicer's
    votes balance, both trims search again, and O may take up its steps once
    more. Returns the O changes as (cycle, step) and the faults found: no
    assist, a window with an O change that is not its only change or not of
    one code, an O change off the end of its window, and O changes more than
    a window apart with no trim search between them.
    """
    changes = []
    previous = None
    for entry in trace:
        if previous is not None and start < entry["cycle"] <= end and entry["cal"]:
            for name in twin.CODES:
                step = entry[path][name] - previous[path][name]
                if step:
                    changes.append((entry["cycle"], name, step))
        previous = entry
    steps = [(cycle, step) for cycle, name, step in changes if name == "offset"]
    if len(steps) < 2:
        return steps, ["no offset assist in the trim step"]

    faults = []
    for index in sorted({(cycle - start - 1) // window for cycle, _ in steps}):
        inside = [change for change in changes if (change[0] - start - 1) // window == index]
        if len(inside) != 1 or abs(inside[0][2]) != 1:
            faults.append(f"window {index}: {inside}")
    for cycle, _ in steps:
        if (cycle - start) % window:
            faults.append(f"O step at cycle {cycle}, off the end of its window")
    for (cycle, _), (next_cycle, _) in zip(steps, steps[1:]):
        searched = any(cycle < other < next_cycle and name.startswith("trim") for other, name, _ in changes)
        if next_cycle - cycle != window and not searched:
            faults.append(f"O steps at cycles {cycle} and {next_cycle}")
    return steps, faults


def forced_pins(trace, name, value):
    """Trace entries from the first cal on in which code name is not 0 while cal is high, or not value after.

    Raises BenchError when the trace never enters cal or never leaves it.
    """
    if not any(entry["cal"] for entry in trace):
        raise BenchError("the trace never enters cal")
    first = next(index for index, entry in enumerate(trace) if entry["cal"])
    if all(entry["cal"] for entry in trace[first:]):
        raise BenchError("the trace never leaves cal")
    wrong = []
    for entry in trace[first:]:
        expected = 0 if entry["cal"] else value
        for path in twin.PATHS:
            if entry[path][name] != expected:
                wrong.append(f"{path} {name} {entry[path][name]} at cycle {entry['cycle']} with cal {entry['cal']}")
    return wrong


def same_codes(mine, theirs):
    return all(mine[path][name] == theirs[path][name] for path in twin.PATHS for name in twin.CODES)


def read_crossing(text):
    """Counts printed by the crossing test; raises BenchError unless each is there once as a number."""
    counts = {}
    for name in ("violations", "loads", "rises"):
        found = re.findall(rf"^crossing_{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"the crossing test printed no single count of {name}")
        counts[name] = int(found[0])
    return counts


def run_icarus(bench, rtl, folder, timeout=None):
    """Compile a testbench in Icarus with the RTL in folder rtl, run it in folder and return the run."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(rtl) / Path(source).name for source in cosim.SOURCES if source.startswith("rtl/")] + [bench]
    compiled = folder / f"{Path(bench).stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=timeout)


def run_crossing(rtl, folder):
    """Run the crossing test in Icarus on the RTL in folder rtl."""
    run = run_icarus(CROSSING_BENCH, rtl, folder)
    (Path(folder) / "crossing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the crossing test failed to run: {run.stderr.strip()}")
    return read_crossing(run.stdout)


def replay_mismatch(result, writes=None):
    """Feed the words that the RTL took, and its bus writes, to a fresh twin and compare codes on every cycle."""
    words = result["words"]
    trace = result["trace"]
    if not words or not trace:
        return "no words recorded"
    machine = twin.Twin()
    index = 0
    for step, (data, error) in enumerate(words):
        for address_number, value in (writes or {}).get(step, []):
            machine.write(address_number, value)
        machine.step(data, error)
        while index + 1 < len(trace) and trace[index + 1]["cycle"] <= step + 1:
            index += 1
        expected = {key: value for key, value in trace[index].items() if key != "cycle"}
        codes = machine.codes()
        mine = {path: {name: value for name, value in codes[path].items() if name != "polarity"}
                for path in twin.PATHS}
        mine["cal"] = codes["cal"]
        if mine != expected:
            return f"differs after cycle {step}"
    return None


CASES = ["from_reset", "spreads", "main_cursor_95mv", "offset_after_cal", "trim_with_offset", "trim_past_reach",
         "offset_beyond_range", "level_beyond_range", "prbs31_errors", "register_force", "forced_h1_trims",
         "forced_h2_trims", "forced_level_trims", "step_timeout",
         "assist_window", "assist_timeout", "assist_restart", "crossing", "formal_proofs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: RTL training around the bit model, reset test")
    parser.add_argument("--params", default=str(PARAMS), help="characterisation file of the tt corner")
    parser.add_argument("--only", nargs="*", choices=CASES, help="run some cases only")
    args = parser.parse_args(argv)
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    try:
        bench = Bench(args.params, folder)
        binary = cosim.BUILD / cosim.TOP
        if not binary.is_file():
            raise BenchError(f"{binary} is missing; run make rtl")
        bench.reset_test()
        for name in args.only or CASES:
            getattr(bench, name)()
    except (cosim.CosimError, BenchError, proofs.ProofError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = [name for name, passed, _ in bench.results if not passed]
    if failures:
        print("failed cases: " + ", ".join(failures))
    print(f"failures = {len(failures)}")
    print(f"cases = {len(bench.results)}")
    print(f"reset_unknown = {bench.figures['reset_unknown']}")
    for name in ("training_cycles", "training_us", "training_cpu_s", "level_lsb_mv", "offset_lsb_mv"):
        if name in bench.figures:
            print(f"{name} = {bench.figures[name]:.4g}")
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
