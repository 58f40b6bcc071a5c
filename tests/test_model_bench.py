import json
from pathlib import Path

import pytest

from sevrx import charcache, characterise, model, model_bench

CASE = Path(__file__).resolve().parent / "cases/params_synthetic.json"


def trained_at(rate, cycles):
    data = json.loads(CASE.read_text())
    data["ui_s"] = 1 / rate
    return model_bench.Trained(model.Params.from_dict(data), 0.0, {}, {"core_cycles": cycles})


@pytest.mark.parametrize("rate, cycles, microseconds", [(12e9, 2082, 5.552), (14e9, 2594, 5.929)])
def test_training_time_runs_on_the_core_clock_of_the_rate(rate, cycles, microseconds):
    # the core clock is the bit rate over 32: 375 MHz at 12 Gb/s, 437.5 MHz at 14 Gb/s
    assert trained_at(rate, cycles).training_us == pytest.approx(microseconds, abs=1e-3)


class Corner:
    def __init__(self, folder):
        self.name = "tt"
        self.vdd = 0.7
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
        self.netlist.write_text(".subckt summer a b\nR1 a b {100*rfac}\n.ends\n")


def test_second_bench_reads_the_characterisation_of_the_first(tmp_path, monkeypatch):
    calls = []

    def fake(corner, conditions=None, wires=1.0):
        calls.append(corner.name)
        return json.loads(CASE.read_text()), {"fast": {}}

    monkeypatch.setattr(characterise, "characterise_with_checks", fake)
    corner = Corner(tmp_path)
    conditions = characterise.Conditions(25.0, 1.0, 1.0)
    cache = tmp_path / "cache"
    first, cached = charcache.characterisation(corner, conditions, folder=cache)
    assert not cached
    second, cached = charcache.characterisation(corner, conditions, folder=cache)
    assert cached and second == first and calls == ["tt"]

    # a changed netlist is characterised again, and so is a cached file that the model cannot read
    corner.netlist.write_text(".subckt summer a b\nR1 a b {101*rfac}\n.ends\n")
    charcache.characterisation(corner, conditions, folder=cache)
    assert len(calls) == 2
    for entry in cache.glob("*.json"):
        garbled = json.loads(entry.read_text())
        del garbled["data"]["params"]["step"]
        garbled["sha256"] = charcache._content_digest(garbled["data"])
        entry.write_text(json.dumps(garbled))
    corner.netlist.write_text(".subckt summer a b\nR1 a b {100*rfac}\n.ends\n")
    again, cached = charcache.characterisation(corner, conditions, folder=cache)
    assert not cached and again == first and len(calls) == 3
