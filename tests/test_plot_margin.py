import json

import numpy as np
import pytest

from sevrx import plot_margin
from sevrx.plot_margin import MarginError, read_margin


def write_scan(folder, load, **changes):
    offsets = np.arange(-62, 63, dtype=float)
    run = {"corner": "ss_hot", "wires": load, "ui_ps": 83.33, "offset_ps": offsets.tolist(),
           "eye_height_mv": {"e": (160 - 0.1 * offsets ** 2).tolist(), "o": (150 - 0.1 * offsets ** 2).tolist()},
           "eye_width_ui": {"e": 0.9, "o": 0.8}, "bits": 135}
    run.update(changes)
    path = folder / f"margin_{load}.json"
    path.write_text(json.dumps(run))
    return path


def test_scan_is_read_per_path(tmp_path):
    label, offsets, heights = read_margin(write_scan(tmp_path, 2))
    assert label == ("ss_hot", 2.0)
    assert offsets[62] == 0.0
    assert heights["e"][62] == pytest.approx(160.0) and heights["o"][62] == pytest.approx(150.0)


def test_png_is_written(tmp_path):
    output = tmp_path / "margin.png"
    assert plot_margin.main([str(write_scan(tmp_path, 1)), str(write_scan(tmp_path, 2)), str(output)]) == 0
    assert output.read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("changes", [
    {"eye_height_mv": {"e": [1.0] * 125}},
    {"eye_height_mv": {"e": [1.0] * 125, "o": [1.0] * 124}},
    {"eye_height_mv": {"e": [1.0] * 125, "o": [float("nan")] * 125}},
    {"offset_ps": list(range(125, 0, -1))},
    {"corner": None},
    {"wires": "twice"},
])
def test_garbled_scan_fails(tmp_path, changes):
    path = write_scan(tmp_path, 1, **changes)
    with pytest.raises(MarginError):
        read_margin(path)
    assert plot_margin.main([str(path), str(tmp_path / "margin.png")]) == 1
    assert not (tmp_path / "margin.png").exists()


def test_missing_file_fails(tmp_path):
    assert plot_margin.main([str(tmp_path / "none.json"), str(tmp_path / "margin.png")]) == 1
