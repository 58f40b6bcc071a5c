import json

import numpy as np
import pytest

from sevrx import model, prbs, stateye
from sevrx.stateye import PathCursors, StatEyeError, Taps, eye_halves, eye_width

CASE = "tests/cases/params_synthetic.json"
UI = 1 / 12e9

# Q of the Gaussian tail, computed once by hand: Phi(-7.0345) = 1e-12, Phi(-6.9372) = 2e-12
Q_1E12 = 7.0345
Q_2E12 = 6.9372


def params(**changes):
    data = json.loads(open(CASE).read())
    data.update(changes)
    return model.Params.from_dict(data)


def quiet(main, isi, crosstalk=()):
    return PathCursors(main, np.array(isi, dtype=float), tuple(np.array(x, dtype=float) for x in crosstalk))


# Known answers

def test_no_noise_gives_the_worst_case():
    cursors = quiet(0.100, [0.020, -0.010, 0.005], [[0.002, -0.001]])
    halves = eye_halves(cursors, 0.0, jitter_rms=0.0)
    assert halves.height == pytest.approx(2 * (0.100 - 0.038), abs=1e-12)
    assert halves.upper == pytest.approx(halves.lower, abs=1e-12)


def test_patterns_rarer_than_the_ratio_are_left_out():
    # 45 cursors of 1 mV: all 45 low is 2^-45 = 2.8e-14, but 44 or more low is 46 * 2^-45 = 1.3e-12
    halves = eye_halves(quiet(0.100, [0.001] * 45), 0.0, jitter_rms=0.0)
    assert halves.upper == pytest.approx(0.100 - 0.043, abs=1e-12)


def test_gaussian_noise_alone():
    halves = eye_halves(quiet(0.100, [0.0]), 0.002, jitter_rms=0.0)
    assert halves.height == pytest.approx(2 * (0.100 - Q_1E12 * 0.002), abs=2e-6)


def test_one_isi_cursor_with_noise():
    # the inner level A - c comes with probability 1/2, so its own tail must reach 2e-12
    halves = eye_halves(quiet(0.100, [0.020]), 0.002, jitter_rms=0.0)
    assert halves.height == pytest.approx(2 * (0.100 - 0.020 - Q_2E12 * 0.002), abs=2e-6)


def test_doubled_noise_costs_twice_the_tail():
    single = eye_halves(quiet(0.100, [0.020]), 0.002, jitter_rms=0.0).height
    double = eye_halves(quiet(0.100, [0.020]), 0.004, jitter_rms=0.0).height
    assert single - double == pytest.approx(2 * Q_2E12 * 0.002, abs=5e-6)


def test_jitter_enters_through_the_slopes():
    # 3 mV/ps of main-cursor slope and 0.5 ps rms add 1.5 mV rms to 2 mV of noise, 2.5 mV in all
    cursors = PathCursors(0.100, np.array([0.0]), (), np.array([3e9, 0.0]))
    halves = eye_halves(cursors, 0.002, jitter_rms=0.5e-12)
    assert halves.height == pytest.approx(2 * (0.100 - Q_1E12 * 0.0025), abs=2e-6)


def test_jitter_without_slopes_raises():
    with pytest.raises(StatEyeError):
        eye_halves(quiet(0.100, [0.020]), 0.002)


@pytest.mark.parametrize("first, height", [(0.030, 0.200), (-0.030, 2 * (0.100 - 0.060))])
def test_dfe_residual_follows_the_cursor_sign(first, height):
    # an h1 of -30 mV per bit cancels a post-cursor of +30 mV and doubles one of -30 mV
    isi = stateye.residual_isi({0: 0.100, 1: first}, Taps(h1_v=-0.030))
    halves = eye_halves(quiet(0.100, list(isi.values())), 0.0, jitter_rms=0.0)
    assert halves.height == pytest.approx(height, abs=1e-12)


def test_unsettled_h1_lands_two_bits_later():
    isi = stateye.residual_isi({0: 0.1, 1: 0.030}, Taps(h1_v=-0.030, settled=0.8))
    assert isi[1] == pytest.approx(0.006)
    assert isi[3] == pytest.approx(-0.006)


@pytest.mark.parametrize("offset", [0.007, -0.007])
def test_offset_moves_the_halves_apart(offset):
    halves = eye_halves(quiet(0.100, [0.020]), 0.0, jitter_rms=0.0, offset=offset)
    assert halves.upper == pytest.approx(0.080 + offset, abs=1e-12)
    assert halves.lower == pytest.approx(0.080 - offset, abs=1e-12)


def triangle(peak, rise, fall, centre=0.0):
    """Main cursor of a triangular pulse against the phase shift, no ISI."""
    def cursors_at(shift):
        time = shift - centre
        if time < 0:
            return PathCursors(peak * max(0.0, 1 + time / rise), np.array([0.0]), (), np.array([peak / rise]))
        return PathCursors(peak * max(0.0, 1 - time / fall), np.array([0.0]), (), np.array([-peak / fall]))
    return cursors_at


def test_width_of_a_triangle_with_noise():
    width = eye_width(triangle(0.100, 0.4 * UI, 0.4 * UI), UI, 0.002, jitter_rms=0.0)
    assert width == pytest.approx(0.8 * (1 - Q_1E12 * 0.002 / 0.100), abs=1e-4)


def test_width_with_jitter_on_uneven_edges():
    # rise 0.2 UI at 6 mV/ps and fall 0.6 UI at 2 mV/ps, each edge with its own effective noise
    width = eye_width(triangle(0.100, 0.2 * UI, 0.6 * UI, centre=0.1 * UI), UI, 0.002, jitter_rms=0.5e-12)
    rise = 0.100 / (0.2 * UI)
    fall = 0.100 / (0.6 * UI)
    left = 0.2 * (1 - Q_1E12 * np.hypot(0.002, 0.5e-12 * rise) / 0.100)
    right = 0.6 * (1 - Q_1E12 * np.hypot(0.002, 0.5e-12 * fall) / 0.100)
    assert width == pytest.approx(left + right, abs=1e-4)


def test_closed_eye_has_no_width():
    assert eye_width(triangle(0.010, 0.4 * UI, 0.4 * UI), UI, 0.002, jitter_rms=0.0) == 0.0


@pytest.mark.parametrize("heights, expected", [({"e": 0.052, "o": 0.041}, ("o", 0.041)),
                                               ({"e": 0.041, "o": 0.052}, ("e", 0.041))])
def test_worse_path_in_both_orders(heights, expected):
    figures = {path: {"height_v": value} for path, value in heights.items()}
    assert stateye.worse_path(figures, "height_v") == expected


def test_pulse_of_a_ramp():
    # a step rising 1 mV/ps for 100 ps gives a 100 mV plateau at 1 UI and slopes of +-1 mV/ps
    pulse = stateye.PulseResponse(np.minimum(np.arange(400), 100) * 1e-3, 1e-12, 200e-12)
    assert pulse(150e-12) == pytest.approx(0.100)
    assert pulse(250e-12) == pytest.approx(0.050)
    assert pulse.slope(50e-12) == pytest.approx(1e9)
    assert pulse.slope(250e-12) == pytest.approx(-1e9)
    index, values = pulse.cursors(150e-12)
    assert index.tolist() == [0, 1, 2]
    assert values == pytest.approx([0.100, 0.0, 0.0])


# Garbled input

@pytest.mark.parametrize("cursors", [
    quiet(0.100, []),
    quiet(0.100, [0.01, np.nan]),
    quiet(np.inf, [0.01]),
    quiet(0.100, [0.01], [[]]),
    quiet(0.100, [0.01], [[0.001, np.inf]]),
    PathCursors(0.100, np.array([0.01]), (), np.array([])),
])
def test_garbled_cursors_raise(cursors):
    with pytest.raises(StatEyeError):
        eye_halves(cursors, 0.002, jitter_rms=0.0 if cursors.slopes is None else 0.5e-12)


@pytest.mark.parametrize("noise, jitter, ber", [(np.nan, 0.0, 1e-12), (-0.001, 0.0, 1e-12),
                                                (0.002, np.inf, 1e-12), (0.002, 0.0, 0.0), (0.002, 0.0, 0.7)])
def test_garbled_numbers_raise(noise, jitter, ber):
    cursors = PathCursors(0.100, np.array([0.01]), (), np.array([0.0]))
    with pytest.raises(StatEyeError):
        eye_halves(cursors, noise, jitter_rms=jitter, ber=ber)


def test_garbled_pulse_and_paths_raise():
    with pytest.raises(StatEyeError):
        stateye.PulseResponse([], 1e-12, UI)
    with pytest.raises(StatEyeError):
        stateye.PulseResponse([0.0, np.nan], 1e-12, UI)
    with pytest.raises(StatEyeError):
        stateye.worse_path({}, "height_v")
    with pytest.raises(StatEyeError):
        stateye.worse_path({"e": {"height_v": 0.03}, "o": {"height_v": np.nan}}, "height_v")


# Against the bit model

def bit_model(impairments=None):
    found = params()
    instants = model.sampling_instants(found, model.best_phase(found))
    bench = model.BitModel(found, instants, noise=False, impairments=impairments)
    return found, bench, dict(bench.pulse_codes(), cal=0)


def test_noiseless_eye_matches_the_bit_model():
    impairments = model.Impairments(gain={"e": 1.05, "o": 0.95}, path_offset_v={"e": 0.010, "o": -0.005})
    found, bench, codes = bit_model(impairments)
    codes["e"]["offset"] = 3
    count = 127 * 8
    victim = prbs.prbs(7, count, 1)
    values, _ = bench.summer_values(codes, victim, [prbs.prbs(7, count, 37), prbs.prbs(9, count, 101)])
    eye = stateye.model_eye(bench, codes, 0.0, 0.0)
    for parity, path in enumerate(model.PATHS):
        level, bits = values[model.POST_CURSORS + parity::2], victim[model.POST_CURSORS + parity::2]
        upper, lower = level[bits == 1].min(), -level[bits == 0].max()
        # the PRBS7 eye is at worst as closed as every pattern; the grid rounds each cursor by up to 10 uV
        assert upper - 1e-3 <= eye["paths"][path]["upper_v"] <= upper + 0.1e-3
        assert lower - 1e-3 <= eye["paths"][path]["lower_v"] <= lower + 0.1e-3
    # 10 mV less 3 codes of 1 mV on the even path, -5 mV on the odd path
    assert eye["paths"]["e"]["upper_v"] - eye["paths"]["e"]["lower_v"] == pytest.approx(0.014, abs=1e-6)
    assert eye["paths"]["o"]["lower_v"] - eye["paths"]["o"]["upper_v"] == pytest.approx(0.010, abs=1e-6)


def test_model_eye_names_the_worse_path():
    found, bench, codes = bit_model()
    eye = stateye.model_eye(bench, codes, found.noise_rms)
    heights = {path: eye["paths"][path]["height_v"] for path in model.PATHS}
    assert eye["height_path"] == min(heights, key=heights.get)
    assert eye["height_v"] == min(heights.values())
    assert 0.2 < eye["width_ui"] < 1.0


# Per-path against shared codes

def test_spread_draws_are_the_box_corners_then_fixed_seeds():
    draws = stateye.spread_draws(seeds=(1, 2))
    assert len(draws) == 10
    corners = {tuple(np.sign([draw[name] for name in ("gain", "offset", "skew")])) for draw in draws[:8]}
    assert len(corners) == 8
    assert all(abs(draw["gain"]) == pytest.approx(0.10) and abs(draw["skew"]) == pytest.approx(0.05)
               for draw in draws[:8])
    for draw in draws[8:]:
        assert abs(draw["gain"]) <= 0.10 and abs(draw["offset"]) <= 0.10 and abs(draw["skew"]) <= 0.05
    assert stateye.spread_draws(seeds=(1, 2)) == draws
    assert draws[8] != draws[9]


def test_spread_lane_splits_each_difference_with_the_even_path_up():
    found = params()
    instants = {"e": 700e-12, "o": 705e-12}
    moved, impairments = stateye.spread_lane(found, instants, {"gain": 0.10, "offset": 0.10, "skew": 0.04})
    main = float(stateye.Responses(found).victim(700e-12))
    assert impairments.gain == pytest.approx({"e": 1.05, "o": 0.95})
    assert impairments.offset_after_cal_v["e"] == pytest.approx(0.05 * main)
    assert impairments.offset_after_cal_v["o"] == pytest.approx(-0.05 * main)
    assert impairments.path_offset_v == {"e": 0.0, "o": 0.0}
    assert moved["e"] == pytest.approx(700e-12 + 0.02 * UI)
    assert moved["o"] == pytest.approx(705e-12 - 0.02 * UI)


@pytest.mark.parametrize("upper, lower, expected", [((0.050, 0.060), (0.070, 0.040), 0.080),
                                                    ((0.070, 0.040), (0.050, 0.060), 0.080)])
def test_centred_height_takes_the_smaller_half_of_the_worse_path(upper, lower, expected):
    eye = {"paths": {"e": {"upper_v": upper[0], "lower_v": upper[1]}, "o": {"upper_v": lower[0], "lower_v": lower[1]}}}
    assert stateye.centred_height(eye) == pytest.approx(expected)


def test_shared_set_cannot_cancel_opposite_offsets():
    # 20% of the main cursor between the paths: +-10% each, about 8 mV at the synthetic lane's 80 mV
    found = params()
    draws = [{"gain": 0.0, "offset": 0.20, "skew": 0.0}]
    result = stateye.per_path_against_shared(found, found.noise_rms, draws=draws)
    row = result["rows"][0]
    assert result["per_path_failures"] == result["shared_failures"] == 0
    assert row["per_path_codes"]["e"]["offset"] > 0 > row["per_path_codes"]["o"]["offset"]
    shared = row["shared_codes"]
    assert {name: shared["e"][name] for name in ("h1", "h2", "level", "offset")} == \
        {name: shared["o"][name] for name in ("h1", "h2", "level", "offset")}
    main = float(stateye.Responses(found).victim(model.best_phase(found)))
    assert result["per_path_v"] - result["shared_v"] > 0.1 * main


def test_worst_draw_in_both_orders():
    found = params()
    mild = {"gain": 0.0, "offset": 0.0, "skew": 0.0}
    harsh = {"gain": 0.0, "offset": 0.20, "skew": 0.0}
    for draws in ([mild, harsh], [harsh, mild]):
        result = stateye.per_path_against_shared(found, found.noise_rms, draws=draws)
        assert result["shared_case"] == harsh
        assert len(result["rows"]) == 2


def test_no_draws_fail():
    found = params()
    with pytest.raises(StatEyeError):
        stateye.per_path_against_shared(found, found.noise_rms, draws=[])


def test_edge_of_unsorted_levels():
    levels = np.array([0.09, 0.05, 0.07])
    probability = np.array([0.5, 0.25, 0.25])
    assert stateye.inner_edge(levels, probability, 0.0, 0.2) == pytest.approx(0.05)
    assert stateye.inner_edge(levels, probability, 0.0, 0.3) == pytest.approx(0.07)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert stateye.main([str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    data = json.loads(open(CASE).read())
    data["step"]["victim_v"][500] = None
    garbled.write_text(json.dumps(data))
    assert stateye.main([str(garbled)]) == 1
    assert "=" not in capsys.readouterr().out


def test_nominal_data_switching_point_enters_the_offset(tmp_path):
    data = json.loads(open("tests/cases/params_synthetic.json").read())
    plain = model.Params.from_dict(data)
    data["slicer_point_v"] = {path: {"data": -0.004, "error": 0.002} for path in "eo"}
    moved = model.Params.from_dict(data)
    codes = {"h1": 0, "h2": 0, "offset": 0, "trim_data": 33}
    before = stateye.path_setup(plain, "e", 480e-12, codes)
    after = stateye.path_setup(moved, "e", 480e-12, codes)
    # a slicer that switches 4 mV low sees the summer 4 mV higher
    assert after.offset_v - before.offset_v == pytest.approx(0.004, abs=1e-12)
