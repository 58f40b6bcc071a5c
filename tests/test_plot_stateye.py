import json
from pathlib import Path

import numpy as np
import pytest

from sevrx import model, plot_stateye, stateye
from sevrx.stateye import PathCursors, StatEyeError

CASE = "tests/cases/params_synthetic.json"
CODES = "tests/cases/stateye_codes.json"

# Gaussian tails from a table: Phi(-4.5) = 3.3977e-6, Phi(-5) = 2.8665e-7, Phi(-5.5) = 1.8990e-8
PHI_45 = 3.3977e-6
PHI_50 = 2.8665e-7
PHI_55 = 1.8990e-8


def quiet(main):
    return PathCursors(main, np.array([0.0]), ())


# Tails at the threshold

def test_tails_of_a_clean_eye():
    ones, zeros = plot_stateye.tails(quiet(0.100), 0.020, 0.0, 0.0)
    assert ones == pytest.approx(PHI_50, rel=0.01)
    assert zeros == pytest.approx(PHI_50, rel=0.01)


def test_positive_offset_favours_ones():
    ones, zeros = plot_stateye.tails(quiet(0.100), 0.020, 0.0, 0.010)
    assert ones == pytest.approx(PHI_55, rel=0.01)
    assert zeros == pytest.approx(PHI_45, rel=0.01)
    ones, zeros = plot_stateye.tails(quiet(0.100), 0.020, 0.0, -0.010)
    assert ones == pytest.approx(PHI_45, rel=0.01)
    assert zeros == pytest.approx(PHI_55, rel=0.01)


def test_doubled_noise_is_not_the_same_ratio():
    ones, _ = plot_stateye.tails(quiet(0.100), 0.040, 0.0, 0.0)
    assert ones == pytest.approx(0.0062097, rel=0.01)  # Phi(-2.5)


def test_tails_are_held_at_the_ends():
    assert plot_stateye.tails(quiet(0.100), 0.001, 0.0, 0.0) == (1e-30, 1e-30)
    assert plot_stateye.tails(quiet(-0.100), 0.001, 0.0, 0.0) == pytest.approx((0.25, 0.25))


# Bathtub width

def v_shaped(left_slope, right_slope):
    """log10 of the ratio falls to -20 at zero with the given slopes per unit of phase."""
    def ratio_at(shift):
        return 10.0 ** (-20 + (left_slope * -shift if shift < 0 else right_slope * shift))
    return ratio_at


@pytest.mark.parametrize("slopes, width", [((40, 20), 0.2 + 0.4), ((20, 40), 0.4 + 0.2), ((16, 16), 1.0)])
def test_bathtub_width_of_known_edges(slopes, width):
    ratio_at = v_shaped(*slopes)
    shifts = np.linspace(-1, 1, 23)
    ratios = np.array([ratio_at(shift) for shift in shifts])
    assert plot_stateye.bathtub_width(ratio_at, shifts, ratios) == pytest.approx(width, abs=1e-3)


def test_closed_tub_has_no_width():
    shifts = np.linspace(-1, 1, 11)
    ratios = np.full(shifts.size, 1e-6)
    assert plot_stateye.bathtub_width(lambda shift: 1e-6, shifts, ratios) == 0.0


def test_tub_open_at_the_scan_end_fails():
    ratio_at = v_shaped(2, 2)
    shifts = np.linspace(-1, 1, 11)
    with pytest.raises(StatEyeError, match="end of the phase scan"):
        plot_stateye.bathtub_width(ratio_at, shifts, np.array([ratio_at(shift) for shift in shifts]))


# The command on the synthetic lane

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    output = tmp_path_factory.mktemp("stateye") / "stateye.png"
    return output, plot_stateye.main([CASE, str(output), "--training", CODES, "--phases", "9"])


def test_png_is_written(run):
    output, status = run
    assert status == 0
    data = output.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 10_000 < len(data) < 150_000


def test_figures_are_the_model_eye(run, capsys):
    params = model.Params.load(CASE)
    codes = plot_stateye.read_codes(CODES)
    eye, phases, paths = plot_stateye.analyse(params, codes, params.noise_rms, stateye.JITTER_RMS, phases=9)
    bit_model = model.BitModel(params, model.sampling_instants(params, model.best_phase(params)), noise=False)
    expected = stateye.model_eye(bit_model, codes, params.noise_rms, stateye.JITTER_RMS, width=False)
    assert eye["height_v"] == pytest.approx(expected["height_v"], abs=1e-9)

    # the 1e-12 contour at the instant is the eye itself
    row = plot_stateye.CONTOUR_BERS.index(1e-12)
    middle = phases.size // 2
    assert phases[middle] == pytest.approx(0.0, abs=1e-12)
    for path in model.PATHS:
        assert paths[path]["upper"][row, middle] == pytest.approx(expected["paths"][path]["upper_v"], abs=1e-9)
        assert paths[path]["lower"][row, middle] == pytest.approx(expected["paths"][path]["lower_v"], abs=1e-9)

    # the even path has no offset, so its bathtub closes where its eye does
    assert paths["e"]["width_ui"] == pytest.approx(eye["paths"]["e"]["width_ui"], abs=0.002)
    # one offset code on the odd path narrows the tub at the fixed threshold
    assert paths["o"]["width_ui"] < eye["paths"]["o"]["width_ui"]


# Missing and garbled input

def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return str(path)


def garbled_params(tmp_path, change):
    data = json.loads(open(CASE).read())
    change(data)
    return write(tmp_path, "params.json", data)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("step"),
    lambda data: data["step"]["victim_v"].__setitem__(5, float("nan")),
    lambda data: data["lsb_v"].pop("h1"),
    lambda data: data.update(ui_s="fast"),
])
def test_garbled_params_fail(tmp_path, change):
    output = tmp_path / "stateye.png"
    assert plot_stateye.main([garbled_params(tmp_path, change), str(output), "--training", CODES]) == 1
    assert not output.exists()


@pytest.mark.parametrize("codes", [
    '{"status": "done", "codes": {"e": {"h1": 3}}}',
    '{"status": "fail", "fail_code": "rail:offset:e:+", "codes": {}}',
    '{"status": "done", "codes": {"e": {"h1": 99}, "o": {}}}',
    '{"status": "done"',
    '{"status": "done"}',
])
def test_garbled_codes_fail(tmp_path, codes):
    output = tmp_path / "stateye.png"
    assert plot_stateye.main([CASE, str(output), "--training", write(tmp_path, "codes.json", codes)]) == 1
    assert not output.exists()


def test_missing_files_fail(tmp_path):
    output = tmp_path / "stateye.png"
    assert plot_stateye.main([str(tmp_path / "none.json"), str(output), "--training", CODES]) == 1
    assert plot_stateye.main([CASE, str(output), "--training", str(tmp_path / "none.json")]) == 1
    assert not output.exists()


def test_too_short_a_scan_fails(tmp_path):
    assert plot_stateye.main([CASE, str(tmp_path / "stateye.png"), "--training", CODES, "--phases", "5"]) == 1


def test_title_names_the_run_that_heads_the_file(tmp_path, capsys):
    data = json.loads(Path(CASE).read_text())
    data = {"run": "make params on commit 1234abc", **data}
    headed = tmp_path / "params_tt.json"
    headed.write_text(json.dumps(data))
    output = tmp_path / "stateye.png"
    assert plot_stateye.main([str(headed), str(output), "--training", CODES, "--phases", "9"]) == 0
    assert "params_tt.json (make params on commit 1234abc)" in capsys.readouterr().out
    assert plot_stateye.main([str(headed), str(output), "--training", CODES, "--phases", "9",
                              "--run", "given by hand"]) == 0
    assert "(given by hand)" in capsys.readouterr().out
