"""The threshold deck on behavioural cells whose switching points are known."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "threshold.sp"
CELLS = ROOT / "tests" / "cases" / "threshold_cells.sp"
INCLUDE = ".include ../spice/rx_path.sp"

# slicer of the centred case, all in mV
CENTRED = dict(gain_t=1.02, offset=0.2, offset_l=-0.5, band=0.8, trim_step=3.3, lsb_dac=1.7)


def point(cell, code, sign, trim):
    """Middle of the band of the behavioural slicer in mV."""
    threshold = sign * code * cell["lsb_dac"]
    return (cell["gain_t"] * threshold + cell["offset"] + cell["offset_l"] * abs(threshold) / 108.8
            + cell["trim_step"] * (trim - 32))


def run_deck(folder, cell):
    deck = DECK.read_text()
    assert INCLUDE in deck
    deck = deck.replace(INCLUDE, f".include {ROOT / 'spice' / 'rx_path.sp'}")
    title, body = deck.split("\n", 1)
    values = " ".join(f"{name}={value}" if name == "gain_t" else f"{name}={value}m"
                      for name, value in cell.items())
    header = [".param vdd=0.7 rfac=1.0 cfac=1.0", f".param {values}", f".include {CELLS}"]
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("\n".join([title] + header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert "error_threshold_err_mv" in figures, result.stdout
    return figures, result.stdout


def check_points(figures, cell, trims):
    """Every switching point against the slicer's own, within half a ramp step
    without a band and within a step with one, because the last turn of a band
    can fall two samples short of its top."""
    lower, chosen = trims
    within = 0.35 if cell["band"] else 0.2
    runs = {"trim_lower": (0, 1, lower), "trim_upper": (0, 1, lower + 1), "pos64": (64, 1, chosen),
            "neg64": (64, -1, chosen), "pos40": (40, 1, chosen), "neg40": (40, -1, chosen)}
    worst = 0
    for tag, (code, sign, trim) in runs.items():
        known = point(cell, code, sign, trim)
        assert figures[f"threshold_{tag}_mv"] == pytest.approx(known, abs=within), tag
        assert figures[f"band_{tag}_mv"] == pytest.approx(cell["band"], abs=within), tag
        if code:
            error = known - sign * code * cell["lsb_dac"]
            assert figures[f"error_{tag}_mv"] == pytest.approx(error, abs=within), tag
            assert figures[f"thr_dac_{tag}_mv"] == pytest.approx(sign * code * cell["lsb_dac"], abs=0.01)
            worst = max(worst, abs(error))
    assert figures["error_threshold_err_mv"] == pytest.approx(worst, abs=within)
    return worst


def test_centred_slicer(tmp_path):
    figures, _ = run_deck(tmp_path / "centred", CENTRED)
    assert figures["level_lsb_mv"] == pytest.approx(1.7, rel=1e-6)
    assert figures["error_trim_walk"] == 0
    assert figures["error_trim_lower"] == 32 and figures["error_trim"] == 32
    worst = check_points(figures, CENTRED, (32, 32))
    # the worst point is -64
    assert figures["error_neg64_mv"] == pytest.approx(-worst, abs=0.35)
    assert figures["threshold_gain_64_pct"] == pytest.approx(2.0, abs=0.3)
    assert figures["slicer_offset_64_mv"] == pytest.approx(-0.3, abs=0.35)
    assert 0.3 < figures["threshold_step_mv"] <= 0.34


def test_trim_walks_down_and_keeps_the_nearer_code(tmp_path):
    # codes 32 and 31 switch above the cal zero (4.85 and 1.55 mV) and 30
    # below it (-1.75 mV), so the walk takes two steps down and the trim ends
    # on 31, the nearer of the last two
    cell = dict(CENTRED, gain_t=1.03, offset=4.85, offset_l=0.5, band=0)
    figures, _ = run_deck(tmp_path / "walk", cell)
    assert figures["error_trim_walk"] == 2
    assert figures["error_trim_lower"] == 30 and figures["error_trim"] == 31
    assert figures["error_trim_residual_mv"] == pytest.approx(1.55, abs=0.2)
    worst = check_points(figures, cell, (30, 31))
    # the worst point is +64 this time
    assert figures["error_pos64_mv"] == pytest.approx(worst, abs=0.2)


def test_trim_walks_up_and_a_ramp_turning_at_once_runs_again(tmp_path):
    # code 32 switches 1.2 mV below the cal zero and 33 above it. The level 0
    # ramp starts 0.1 mV under the band, so it turns on its first step and
    # runs again from 3 mV lower.
    cell = dict(CENTRED, offset=-1.2)
    figures, output = run_deck(tmp_path / "walk_up", cell)
    assert figures["error_trim_walk"] == 1
    assert figures["error_trim_lower"] == 32 and figures["error_trim"] == 32
    check_points(figures, cell, (32, 32))
    assert len(re.findall(r"^ramp_level\s+=", output, re.M)) == 9 * 7


def test_far_point_is_found_from_lower_starts(tmp_path):
    # +64 lies 5.7 mV below its prediction and opens on a one once, and -64
    # lies 7 mV below its mirror of +64 and is found from the bottom of the
    # window
    cell = dict(CENTRED, gain_t=0.98, offset_l=-3.5)
    figures, output = run_deck(tmp_path / "far", cell)
    check_points(figures, cell, (32, 32))
    assert figures["ramps_pos64"] == 2
    assert figures["ramps_neg64"] == 3


def test_point_outside_the_window_fails(tmp_path):
    cell = dict(CENTRED, offset_l=-12.0)
    figures, output = run_deck(tmp_path / "outside", cell)
    assert "threshold: a switching point lies outside its ramp" in output
    assert figures["threshold_pos64_mv"] == 999
    assert figures["threshold_neg64_mv"] == 999
    assert figures["error_threshold_err_mv"] == 999


def test_ramp_ending_inside_or_below_its_band_runs_to_a_higher_top(tmp_path):
    # +64 lies 11.4 mV above L x LSB and its ramp tops out 9.5 mV above it, so
    # that ramp ends on zeros and runs again with its top a window higher
    cell = dict(CENTRED, offset_l=9.0)
    figures, output = run_deck(tmp_path / "high", cell)
    assert "did not bracket" not in output
    worst = check_points(figures, cell, (32, 32))
    assert figures["error_pos64_mv"] == pytest.approx(worst, abs=0.35)
    assert figures["ramps_pos64"] == 2


def test_point_beyond_the_extended_tops_fails(tmp_path):
    # +64 lies 32 mV above L x LSB, past the top of the third ramp
    cell = dict(CENTRED, offset_l=30.0)
    figures, output = run_deck(tmp_path / "beyond", cell)
    assert "threshold: the pos64 ramp did not bracket its switching point" in output
    assert figures["ramps_pos64"] == 3
    assert figures["threshold_pos64_mv"] == 999
    assert figures["error_threshold_err_mv"] == 999


def test_both_thr_dacs_load_vcm_ref():
    # the even path's own DAC comes from rx_path, the odd one sits on the bench
    path = (ROOT / "spice" / "rx_path.sp").read_text()
    assert re.search(r"^xthr lc0 lc1 lc2 lc3 lc4 lc5 lc6 pol vcm_ref th_p th_n vdd vss thr_dac$", path, re.M)
    bench = [line.split() for line in DECK.read_text().splitlines() if re.match(r"^x\S+ .* thr_dac$", line)]
    assert len(bench) == 1
    odd = bench[0]
    assert odd[1:9] == [f"lc{bit}" for bit in range(7)] + ["pol"]
    assert odd[9] == "vcm_ref"
    assert len(set(odd[10:12]) & {"th_p", "th_n"}) == 0
