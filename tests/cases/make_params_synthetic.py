"""Writes params_synthetic.json, a made-up characterisation with a first-order channel, for the model tests."""

import json
import sys
from pathlib import Path

import numpy as np

UI = 1 / 12e9
DT = 1e-12
TIME = np.arange(3000) * DT


def first_order(amplitude, delay, tau):
    return np.where(TIME > delay, amplitude * (1 - np.exp(-(TIME - delay) / tau)), 0.0)


def main(path):
    data = {
        "generator": "python3 tests/cases/make_params_synthetic.py tests/cases/params_synthetic.json",
        "corner": "synthetic", "vdd": 0.7, "rfac": 1.0, "cfac": 1.0, "ui_s": UI, "skew_s": 0.05 * UI,
        "step": {"dt_s": DT, "victim_v": np.round(first_order(0.2, 400e-12, 40e-12), 7).tolist(),
                 "a1_v": np.round(first_order(0.01, 410e-12, 40e-12), 7).tolist(),
                 "a2_v": np.round(first_order(-0.006, 420e-12, 40e-12), 7).tolist()},
        "y0_v": 0.0,
        "insertion_s": {"e": 20e-12, "o": 21e-12},
        "aperture_s": {"e": 0.0, "o": 0.0},
        "lsb_v": {"h1": {"e": -1.0e-3, "o": -1.0e-3}, "h2": {"e": -1.0e-3, "o": -1.0e-3},
                  "offset": {"e": -1.0e-3, "o": -1.0e-3}, "level": {"e": 1.5e-3, "o": 1.5e-3},
                  "trim_data": {"e": 2.5e-3, "o": 2.5e-3}, "trim_error": {"e": 2.5e-3, "o": 2.5e-3}},
        "h1_settled": {"e": 0.9, "o": 0.8},
        "noise_v_rms": {"front_end": 0.8e-3, "slicer": 0.6e-3, "total": 1.0e-3},
        "trim_reach_v": {"low": -0.08, "high": 0.08},
        "cpu_s": 0.0,
    }
    Path(path).write_text(json.dumps(data))


if __name__ == "__main__":
    main(sys.argv[1])
