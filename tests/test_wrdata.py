from pathlib import Path

import numpy as np
import pytest

from sevrx.wrdata import WrdataError, read_wrdata

CASES = Path(__file__).parent / "cases"
TIME = [0.0, 1e-12, 2e-12, 3e-12, 4e-12]
OUT_P = [0.52, 0.53, 0.55, 0.54, 0.52]
SUPPLY = [0.0, -2.5e-3, -5e-3, -7.5e-3, -1e-2]


@pytest.mark.parametrize("case", ["wrdata_single.txt", "wrdata_pairs.txt"])
def test_reads_both_layouts(case):
    data = read_wrdata(CASES / case, ["v(out_p)", "i(vvdd)"])
    assert set(data) == {"time", "v(out_p)", "i(vvdd)"}
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(out_p)"], OUT_P)
    assert np.array_equal(data["i(vvdd)"], SUPPLY)


def test_without_header(tmp_path):
    lines = (CASES / "wrdata_single.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "plain.txt"
    path.write_text("".join(lines[1:]))
    data = read_wrdata(path, ["V(OUT_P)", "i(vvdd)"])
    assert np.array_equal(data["V(OUT_P)"], OUT_P)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out_p)"])


@pytest.mark.parametrize("text", ["", "\n\n", " time  v(out_p)  i(vvdd)\n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WrdataError):
        read_wrdata(path, ["v(out_p)", "i(vvdd)"])


def test_wrong_vector_count_raises():
    with pytest.raises(WrdataError, match="columns"):
        read_wrdata(CASES / "wrdata_single.txt", ["v(out_p)", "i(vvdd)", "v(out_n)"])


def test_wrong_names_raise():
    with pytest.raises(WrdataError, match="header"):
        read_wrdata(CASES / "wrdata_single.txt", ["i(vvdd)", "v(out_p)"])


@pytest.mark.parametrize(
    "old, new",
    [
        ("5.50000000e-01 -5.00000000e-03", "5.50000000e-01"),
        ("-5.00000000e-03", "-5.0000000x-03"),
        ("-5.00000000e-03", "nan"),
    ],
)
def test_garbled_row_raises(tmp_path, old, new):
    path = tmp_path / "garbled.txt"
    path.write_text((CASES / "wrdata_single.txt").read_text().replace(old, new))
    with pytest.raises(WrdataError):
        read_wrdata(path, ["v(out_p)", "i(vvdd)"])


def test_pairs_with_different_scales_raise(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text((CASES / "wrdata_pairs.txt").read_text().replace(
        "3.00000000e-12 -7.50000000e-03", "3.50000000e-12 -7.50000000e-03"))
    with pytest.raises(WrdataError, match="scale"):
        read_wrdata(path, ["v(out_p)", "i(vvdd)"])


def test_reads_ngspice_output_layout(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency       vdb(out)\n 1.00000000e+09 -3.01000000e+00 \n")
    data = read_wrdata(path, ["vdb(out)"], scale="frequency")
    assert data["vdb(out)"][0] == pytest.approx(-3.01)
