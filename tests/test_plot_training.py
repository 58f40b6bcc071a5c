import json

import pytest

from sevrx import plot_training
from sevrx.plot_training import TraceError, read_trace

CASE = "tests/cases/training_trace.json"
GARBLED = "tests/cases/training_trace_garbled.json"


def test_trace_is_read_per_path():
    run, cycles, codes = read_trace(CASE)
    assert run["status"] == "done" and run["core_cycles"] == 2400
    assert cycles[0] == 0 and cycles[-1] == 2400
    assert codes["e"]["h1"][-1] == 24 and codes["o"]["h1"][-1] == 21
    assert codes["o"]["offset"][-1] == -1
    assert codes["e"]["trim_data"][2] == 37 and codes["o"]["trim_error"][2] == 35


def test_png_is_written(tmp_path):
    output = tmp_path / "trace.png"
    assert plot_training.main([CASE, str(output)]) == 0
    data = output.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 5_000 < len(data) < 80_000


def test_bare_trace_is_accepted():
    trace = json.loads(open(CASE).read())["trace"]
    run, cycles, _ = read_trace(trace)
    assert run == {} and cycles.size == len(trace)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(TraceError, match="trim_error of path o"):
        read_trace(GARBLED)
    assert plot_training.main([GARBLED, str(tmp_path / "trace.png")]) == 1
    assert not (tmp_path / "trace.png").exists()


def garbled(change):
    data = json.loads(open(CASE).read())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("trace"),
    lambda data: data.update(trace=[]),
    lambda data: data["trace"][3].pop("o"),
    lambda data: data["trace"][3].pop("cycle"),
    lambda data: data["trace"][3]["e"].update(h2=1.5),
    lambda data: data["trace"][3]["e"].update(level="12"),
    lambda data: data["trace"][3]["o"].update(offset=float("nan")),
    lambda data: data["trace"][4].update(cycle=50),
])
def test_garbled_trace_raises(change):
    with pytest.raises(TraceError):
        read_trace(garbled(change))


def test_missing_file_fails(tmp_path):
    assert plot_training.main([str(tmp_path / "none.json"), str(tmp_path / "trace.png")]) == 1


def test_codes_are_held_to_the_last_core_cycle():
    data = json.loads(open(CASE).read())
    data["trace"] = data["trace"][:-1]
    last = data["trace"][-1]
    run, cycles, codes = read_trace(data)
    assert cycles[-1] == last["cycle"] < 2400
    cycles, codes = plot_training.held_to_end(run, cycles, codes)
    assert cycles[-1] == 2400 and cycles[-2] == last["cycle"]
    assert codes["e"]["h1"][-1] == codes["e"]["h1"][-2] == last["e"]["h1"]
    assert codes["o"]["offset"][-1] == last["o"]["offset"]


def test_trace_reaching_the_end_is_left_alone():
    run, cycles, codes = read_trace(CASE)
    held, _ = plot_training.held_to_end(run, cycles, codes)
    assert held.size == cycles.size
    bare, _ = plot_training.held_to_end({}, cycles[:3], {})
    assert bare.size == 3


def test_garbled_core_cycles_raise():
    run, cycles, codes = read_trace(CASE)
    with pytest.raises(TraceError, match="core_cycles"):
        plot_training.held_to_end(dict(run, core_cycles="2400"), cycles, codes)
