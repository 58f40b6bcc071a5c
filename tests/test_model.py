import json

import numpy as np
import pytest

from sevrx import model, prbs

CASE = "tests/cases/params_synthetic.json"
UI = 1 / 12e9


def params():
    return model.Params.load(CASE)


def codes(**changes):
    path = {"h1": 0, "h2": 0, "offset": 0, "level": 0, "polarity": 0, "trim_data": 32, "trim_error": 32}
    path.update(changes)
    return {"cal": 0, "e": dict(path), "o": dict(path)}


def test_pulse_cursors_of_a_first_order_step():
    found = params()
    instant = 400e-12 + UI
    cursors = found.samples("victim", instant)
    # p(t) at t = delay + UI + j UI from 0.2 (1 - exp(-t'/tau)) steps
    tau = 40e-12
    expected_main = 0.2 * (1 - np.exp(-UI / tau))
    expected_first = 0.2 * (np.exp(-UI / tau) - np.exp(-2 * UI / tau))
    assert cursors[model.PRE_CURSORS] == pytest.approx(expected_main, rel=1e-3)
    assert cursors[model.PRE_CURSORS + 1] == pytest.approx(expected_first, rel=1e-3)
    assert cursors[0] == pytest.approx(0.0, abs=1e-9)


def test_summer_values_are_the_sum_of_shifted_pulses():
    found = params()
    instants = {"e": 400e-12 + UI, "o": 400e-12 + UI + 3e-12}
    bench = model.BitModel(found, instants, noise=False)
    victim = prbs.prbs(7, 60, 1)
    aggressors = [prbs.prbs(7, 60, 37), prbs.prbs(9, 60, 101)]
    values, decisions = bench.summer_values(codes(), victim, aggressors)
    for k in (0, 1, 17, 30, 59):
        path = "eo"[k % 2]
        expected = 0.0
        for slot, (name, bits) in enumerate((("victim", victim), ("a1", aggressors[0]), ("a2", aggressors[1]))):
            taps = found.samples(name, instants[path])
            for index, value in enumerate(taps):
                j = index - model.PRE_CURSORS
                if 0 <= k - j < bits.size:
                    expected += value * (2.0 * bits[k - j] - 1.0)
        assert values[k] == pytest.approx(expected, abs=1e-9)
    assert np.array_equal(decisions, victim)


def test_pulse_codes_cancel_the_first_two_post_cursors():
    found = params()
    instants = model.sampling_instants(found, model.best_phase(found))
    bench = model.BitModel(found, instants, noise=False)
    target = bench.pulse_codes()
    for path in "eo":
        cursor = bench.cursors(path)
        h1 = -cursor[1] / (found.lsb["h1"][path] * found.h1_settled[path])
        assert target[path]["h1"] == round(h1)
        assert target[path]["h1"] > 0
        assert target[path]["level"] == round(cursor[0] / found.lsb["level"][path])
    victim = prbs.prbs(7, 127, 1)
    silent = np.zeros(127, dtype=np.uint8)
    plain, _ = bench.summer_values(codes(), victim, [silent, silent])
    tuned = codes()
    for path in "eo":
        tuned[path].update(h1=target[path]["h1"], h2=target[path]["h2"])
    equalised, _ = bench.summer_values(tuned, victim, [silent, silent])
    # the eye opens once h1 and h2 are cancelled
    sign = 2.0 * victim - 1.0
    assert np.min(equalised[10:] * sign[10:]) > np.min(plain[10:] * sign[10:]) + 0.01


def test_positive_offset_code_lowers_the_output_and_acts_after_the_latency():
    found = params()
    bench = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, noise=False)
    calm = codes(offset=0)
    calm["cal"] = 1
    d, _ = bench.words(calm, 4)
    # at zero input the data slicer at its centre sees y = 0 and decides 0
    assert not d.any()
    low = codes(offset=-10)
    low["cal"] = 1
    d, _ = bench.words(low, 8)
    flat = d.reshape(-1)
    assert not flat[:model.LATENCY_BITS].any()
    assert flat[model.LATENCY_BITS:].all()


def test_error_slicer_uses_the_polarity_and_level():
    found = params()
    bench = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, noise=False,
                           impairments=model.Impairments(path_offset_v={"e": 0.02, "o": -0.02}))
    setting = codes(level=10, polarity=0)
    setting["cal"] = 1
    setting["o"]["polarity"] = 1
    _, e = bench.words(setting, 2)
    flat = e.reshape(-1)
    # even: +20 mV against +15 mV decides 1; odd: -20 mV against -15 mV decides 0
    assert flat[0::2].all()
    assert not flat[1::2].any()


def test_trim_raises_the_switching_point():
    found = params()
    impaired = model.Impairments(slicer_offset_v={"e": {"data": 0.01, "error": 0.0},
                                                  "o": {"data": 0.01, "error": 0.0}})
    # +10 mV at the data slicers against 2.5 mV a trim code
    for trim, expected in ((35, 1), (37, 0)):
        bench = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, noise=False, impairments=impaired)
        setting = codes(trim_data=trim)
        setting["cal"] = 1
        d, _ = bench.words(setting, 2)
        assert np.all(d == expected)


def with_points(tmp_path, data_point, error_point):
    data = json.loads(open(CASE).read())
    data["slicer_point_v"] = {path: {"data": data_point, "error": error_point} for path in "eo"}
    written = tmp_path / "points.json"
    written.write_text(json.dumps(data))
    return model.Params.load(written)


def cal_words(found, level_v, **changes):
    impaired = model.Impairments(path_offset_v={"e": level_v, "o": level_v})
    bench = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, noise=False, impairments=impaired)
    setting = codes(**changes)
    setting["cal"] = 1
    return bench.words(setting, 2)


def test_nominal_switching_points_move_both_slicers(tmp_path):
    found = with_points(tmp_path, -0.004, 0.006)
    # data slicer at -4 mV, error slicer at +6 mV, trims at the centre
    for level_v, data_bit, error_bit in ((-0.003, 1, 0), (-0.005, 0, 0), (0.005, 1, 0), (0.007, 1, 1)):
        d, e = cal_words(found, level_v)
        assert np.all(d == data_bit) and np.all(e == error_bit)
    # without the points both slicers switch at zero
    d, e = cal_words(params(), -0.003)
    assert not d.any() and not e.any()
    d, e = cal_words(params(), 0.005)
    assert d.all() and e.all()


def test_trim_cancels_a_nominal_switching_point(tmp_path):
    found = with_points(tmp_path, -0.004, -0.004)
    # two codes of 2.5 mV put the data slicer at +1 mV, one leaves the error slicer at -1.5 mV
    d, e = cal_words(found, 0.0, trim_data=34, trim_error=33)
    assert not d.any() and e.all()


def test_garbled_or_missing_switching_points(tmp_path):
    assert params().slicer_point == {"e": {"data": 0.0, "error": 0.0}, "o": {"data": 0.0, "error": 0.0}}
    data = json.loads(open(CASE).read())
    broken = tmp_path / "broken.json"
    for garbled in ({"e": {"data": 0.001}, "o": {"data": 0.001}},
                    {"e": {"data": "low", "error": 0.0}, "o": {"data": 0.0, "error": 0.0}},
                    {"e": {"data": 0.0, "error": 0.0}},
                    [0.0, 0.0]):
        data["slicer_point_v"] = garbled
        broken.write_text(json.dumps(data))
        with pytest.raises(model.ModelError):
            model.Params.load(broken)


def test_the_pattern_continues_across_calls():
    stream = model.Stream(7, 1)
    joined = np.concatenate([stream.take(5), stream.take(200), stream.take(3)])
    assert np.array_equal(joined, prbs.prbs(7, 208, 1))
    stream = model.Stream(31, 1)
    joined = np.concatenate([stream.take(40), stream.take(7)])
    assert np.array_equal(joined, prbs.prbs(31, 47, 1))


def test_words_follow_the_sent_pattern_with_an_open_eye():
    found = params()
    instants = model.sampling_instants(found, model.best_phase(found))
    bench = model.BitModel(found, instants, seed=3)
    target = bench.pulse_codes()
    setting = codes()
    for path in "eo":
        setting[path].update(h1=target[path]["h1"], h2=target[path]["h2"])
    d, _ = bench.words(setting, 40)
    assert np.array_equal(d.reshape(-1), prbs.prbs(7, 320, 1))


def test_same_seed_same_words_and_codes_out_of_range_fail():
    found = params()
    first = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, seed=5).words(codes(), 6)
    second = model.BitModel(found, {"e": 480e-12, "o": 480e-12}, seed=5).words(codes(), 6)
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    with pytest.raises(model.ModelError):
        model.BitModel(found, {"e": 480e-12, "o": 480e-12}).words(codes(h1=64), 1)
    with pytest.raises(model.ModelError):
        model.BitModel(found, {"e": 480e-12, "o": 480e-12}).words(codes(trim_data=64), 1)


def test_garbled_or_missing_characterisation_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Params.load(tmp_path / "missing.json")
    data = json.loads(open(CASE).read())
    del data["lsb_v"]["offset"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.load(broken)
    data = json.loads(open(CASE).read())
    data["step"]["victim_v"][10] = float("nan")
    broken.write_text(json.dumps(data).replace("NaN", "NaN"))
    with pytest.raises(model.ModelError):
        model.Params.load(broken)
    broken.write_text("{ not json")
    with pytest.raises(model.ModelError):
        model.Params.load(broken)
