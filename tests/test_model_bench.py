import json
from pathlib import Path

import pytest

from sevrx import model, model_bench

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
    name = "tt"
    folder = Path(".")


def test_every_bench_characterises_its_own_corner(monkeypatch):
    calls = []
    corner = Corner()

    def characterise(corner, wires=1.0, fast=True):
        calls.append((corner, wires, fast))
        return json.loads(CASE.read_text()), ({"fast": {"ui_s": 1 / 14e9}} if fast else {})

    def train_on(data, folder, suffix):
        return model_bench.Trained(model.Params.from_dict(data), 0.0, {}, {"status": "done", "core_cycles": 1})

    monkeypatch.setattr(model_bench, "characterise_with_checks", characterise)
    monkeypatch.setattr(model_bench, "train_on", train_on)
    first = model_bench.train(corner, 2.0, fast=False)
    second = model_bench.train(corner)
    assert calls == [(corner, 2.0, False), (corner, 1.0, True)]
    assert first.fast is None and second.fast == {"ui_s": 1 / 14e9}


def test_failed_training_raises(monkeypatch):
    monkeypatch.setattr(model_bench, "characterise_with_checks",
                        lambda corner, wires=1.0, fast=True: (json.loads(CASE.read_text()), {}))
    monkeypatch.setattr(model_bench, "train_on", lambda data, folder, suffix: model_bench.Trained(
        model.Params.from_dict(data), 0.0, {}, {"status": "fail", "fail_code": "timeout:adapt", "core_cycles": 9}))
    with pytest.raises(model_bench.TrainingError, match="timeout:adapt"):
        model_bench.train(Corner())
