import shutil
import subprocess
from pathlib import Path

import pytest

from sevrx import logic_bench, twin

LATE_LOAD = Path(__file__).resolve().parent / "cases/crossing_late_load.patch"
START = 17


def snapshot(cycle, offset, cal=1, trim_data=63):
    codes = {"h1": 0, "h2": 0, "offset": offset, "level": 0, "trim_data": trim_data, "trim_error": 32}
    return {"e": dict(codes), "o": dict(codes), "cal": cal, "cycle": cycle}


def stepping(cycles, steps=None, start_offset=0):
    """A trace whose even and odd O take the given steps (one by default) at the given cycles."""
    trace = [snapshot(0, start_offset)]
    offset = start_offset
    for index, cycle in enumerate(cycles):
        offset += steps[index] if steps else 1
        trace.append(snapshot(cycle, offset))
    return trace


def window_ends(first, count, spacing=twin.WINDOW):
    return [START + twin.WINDOW * (first + 1) + spacing * k for k in range(count)]


# O changes per window

def test_assist_one_step_a_window_known_answer():
    cycles = window_ends(32, 22)
    steps, faults = logic_bench.assist_run(stepping(cycles), "e", START, 600)
    assert faults == []
    assert len(steps) == 22 and steps[0] == (281, 1) and steps[-1] == (449, 1)


def test_assist_down_steps_are_counted_alike():
    cycles = window_ends(10, 5)
    steps, faults = logic_bench.assist_run(stepping(cycles, [-1] * 5), "o", START, 600)
    assert faults == [] and [step for _, step in steps] == [-1] * 5


def test_two_changes_in_one_window_fail():
    cycles = window_ends(32, 6)
    cycles.insert(3, cycles[2] + 1)
    _, faults = logic_bench.assist_run(stepping(cycles), "e", START, 600)
    assert any(fault.startswith("window 35") for fault in faults)


@pytest.mark.parametrize("spacing", [4, 16])
def test_steps_twice_or_half_as_often_fail(spacing):
    _, faults = logic_bench.assist_run(stepping(window_ends(32, 6, spacing)), "e", START, 600)
    assert faults


def test_step_of_two_codes_fails():
    cycles = window_ends(32, 5)
    _, faults = logic_bench.assist_run(stepping(cycles, [1, 1, 2, 1, 1]), "e", START, 600)
    assert faults == ["window 34: [(297, 'offset', 2)]"]


def test_trim_change_inside_the_assist_fails():
    cycles = window_ends(32, 5)
    trace = stepping(cycles)
    moved = snapshot(cycles[2] + 3, trace[3]["e"]["offset"], trim_data=62)
    trace.insert(4, moved)
    _, faults = logic_bench.assist_run(trace, "e", START, 600)
    assert any(fault.startswith("window 35") for fault in faults)


def test_no_assist_fails():
    assert logic_bench.assist_run([snapshot(0, 0)], "e", START, 600)[1] == ["no offset assist in the trim step"]
    # steps with cal low are not the trim's
    trace = [dict(entry, cal=0) for entry in stepping(window_ends(32, 5))]
    assert logic_bench.assist_run(trace, "e", START, 600)[1] == ["no offset assist in the trim step"]


def test_steps_outside_the_trim_step_are_left_out():
    cycles = window_ends(32, 5)
    steps, faults = logic_bench.assist_run(stepping(cycles), "e", START, cycles[2])
    assert faults == [] and len(steps) == 3


# trace and state record

def test_codes_over_starts_with_the_entry_in_force():
    trace = stepping([20, 30, 40])
    assert [entry["cycle"] for entry in logic_bench.codes_over(trace, 25, 40)] == [20, 30, 40]
    assert [entry["cycle"] for entry in logic_bench.codes_over(trace, 30, 35)] == [30]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.codes_over(stepping([20])[1:], 10, 30)


def test_entered_finds_the_state_after_a_cycle():
    states = [[0, twin.STATE["idle"]], [1, twin.STATE["reset"]], [17, twin.STATE["trim"]],
              [366, twin.STATE["reset"]], [382, twin.STATE["trim"]]]
    assert logic_bench.entered(states, "trim") == 17
    assert logic_bench.entered(states, "reset", after=17) == 366
    with pytest.raises(logic_bench.BenchError):
        logic_bench.entered(states, "adapt")


def test_mid_assist_picks_the_middle_at_the_window_position():
    seen = [{"state": twin.STATE["trim"], "window": cycle % twin.WINDOW, "step_cycles": cycle,
             "assist": 100 <= cycle < 200} for cycle in range(300)]
    chosen = logic_bench.mid_assist(seen, position=4)
    assert seen[chosen]["window"] == 4 and 140 <= chosen <= 160
    with pytest.raises(logic_bench.BenchError):
        logic_bench.mid_assist([dict(entry, assist=False) for entry in seen])


# crossing log

def test_crossing_counts_known_answer():
    text = "crossing_loads = 49\ncrossing_rises = 49\ncrossing_violations = 3\n"
    assert logic_bench.read_crossing(text) == {"violations": 3, "loads": 49, "rises": 49}


@pytest.mark.parametrize("text", [
    "crossing_loads = 49\ncrossing_rises = 49\n",
    "crossing_rises = 49\ncrossing_violations = 0\n",
    "crossing_loads = 49\ncrossing_violations = 0\n",
    "crossing_loads = 49\ncrossing_rises = 49\ncrossing_violations = many\n",
    "crossing_loads = 49\ncrossing_rises = 49\ncrossing_violations = -1\n",
    "crossing_loads = 49\ncrossing_rises = 49\ncrossing_violations = 0\ncrossing_violations = 0\n",
    "",
])
def test_crossing_log_without_both_counts_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_crossing(text)


def test_crossing_holds_on_the_rtl(tmp_path):
    counts = logic_bench.run_crossing(logic_bench.ROOT / "rtl", tmp_path)
    assert counts == {"violations": 0, "loads": 49, "rises": 49}


def test_crossing_catches_a_late_gearbox_load(tmp_path):
    shutil.copytree(logic_bench.ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["git", "apply", str(LATE_LOAD)], cwd=tmp_path, check=True)
    assert "phase == 2'd0" in (tmp_path / "rtl/gearbox.sv").read_text()
    counts = logic_bench.run_crossing(tmp_path / "rtl", tmp_path / "run")
    # every core edge now follows a load by one cycle
    assert counts["violations"] == counts["rises"] == 49


def test_assist_taken_up_again_after_a_trim_search_passes():
    cycles = window_ends(32, 6) + window_ends(40, 2)
    trace = stepping(cycles)
    trace.insert(7, snapshot(window_ends(38, 1)[0], trace[6]["e"]["offset"]))
    for entry in trace[7:]:
        entry["e"]["trim_error"] = 31
    steps, faults = logic_bench.assist_run(trace, "e", START, 900)
    assert faults == [] and len(steps) == 8


def test_pause_without_a_trim_search_fails():
    cycles = window_ends(32, 6) + window_ends(40, 2)
    _, faults = logic_bench.assist_run(stepping(cycles), "e", START, 900)
    assert faults == [f"O steps at cycles {cycles[5]} and {cycles[6]}"]


def test_step_off_the_end_of_its_window_fails():
    cycles = window_ends(32, 5)
    cycles[2] -= 3
    _, faults = logic_bench.assist_run(stepping(cycles), "e", START, 600)
    assert f"O step at cycle {cycles[2]}, off the end of its window" in faults


# forced codes on the pins

def pin_entry(cycle, cal, value, other=None):
    codes = {"h1": 0, "h2": 0, "offset": 0, "level": 0, "trim_data": 32, "trim_error": 32}
    return {"e": dict(codes, h1=value), "o": dict(codes, h1=value if other is None else other), "cal": cal,
            "cycle": cycle}


def test_forced_pins_known_answer():
    trace = [pin_entry(0, 0, 0), pin_entry(1, 1, 0), pin_entry(257, 0, 30)]
    assert logic_bench.forced_pins(trace, "h1", 30) == []


def test_forced_code_in_cal_is_named():
    trace = [pin_entry(0, 0, 0), pin_entry(1, 1, 0), pin_entry(4, 1, 30), pin_entry(257, 0, 30)]
    assert logic_bench.forced_pins(trace, "h1", 30) == ["e h1 30 at cycle 4 with cal 1",
                                                        "o h1 30 at cycle 4 with cal 1"]


@pytest.mark.parametrize("even, odd", [(-30, 30), (30, -30), (15, 30), (30, 60)])
def test_wrong_value_after_cal_fails_on_either_path(even, odd):
    trace = [pin_entry(1, 1, 0), pin_entry(257, 0, even, other=odd)]
    wrong = logic_bench.forced_pins(trace, "h1", 30)
    assert len(wrong) == 1 and wrong[0].startswith("e " if even != 30 else "o ")


@pytest.mark.parametrize("trace", [[pin_entry(0, 0, 0), pin_entry(5, 0, 30)],
                                   [pin_entry(0, 0, 0), pin_entry(1, 1, 0)],
                                   []])
def test_trace_that_never_enters_or_leaves_cal_fails(trace):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.forced_pins(trace, "h1", 30)


def test_replay_takes_the_bus_writes_on_their_edge():
    writes = {0: [(twin.address_of("FORCE_O"), twin.pack("FORCE_O", {"offset": 5}))],
              1: [(twin.address_of("FORCE_ENABLE_O"), twin.pack("FORCE_ENABLE_O", {"offset": 1}))]}
    machine = twin.Twin()
    trace = []
    for step in range(3):
        for address, value in writes.get(step, []):
            machine.write(address, value)
        machine.step(0, 0)
        codes = machine.codes()
        entry = {path: {name: value for name, value in codes[path].items() if name != "polarity"}
                 for path in twin.PATHS}
        trace.append(dict(entry, cal=codes["cal"], cycle=step + 1))
    assert trace[-1]["o"]["offset"] == 5
    result = {"words": [[0, 0]] * 3, "trace": trace}
    assert logic_bench.replay_mismatch(result, writes) is None
    assert logic_bench.replay_mismatch(result) == "differs after cycle 2"
