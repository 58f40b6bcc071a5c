"""Writes params_handmade_tt.json, a made-up characterisation near the lane's tt figures, for the logic bench."""

import json
import sys
from pathlib import Path

import numpy as np

UI = 1 / 12e9
DT = 1e-12
TIME = np.arange(3000) * DT
PEAK = 450e-12


def pulse(main, width, tail, tail_tau, dip):
    """One-UI pulse: a Gaussian main lobe, a decaying tail after it and a dip two UI late."""
    lobe = main * np.exp(-0.5 * ((TIME - PEAK) / width) ** 2)
    after = np.where(TIME > PEAK, tail * (1 - np.exp(-(TIME - PEAK) / 10e-12)) * np.exp(-(TIME - PEAK) / tail_tau), 0.0)
    notch = dip * np.exp(-0.5 * ((TIME - PEAK - 2 * UI) / (0.4 * UI)) ** 2)
    return lobe + after + notch


def step_from(shape):
    """s(t) = sum over n of p(t - n UI), so that s(t) - s(t - UI) = p(t)."""
    shift = int(round(UI / DT))
    step = np.zeros_like(shape)
    for n in range(TIME.size // shift + 1):
        step[n * shift:] += shape[:TIME.size - n * shift]
    return step


def main(path):
    victim = step_from(pulse(0.090, 0.42 * UI, 0.030, 120e-12, -0.013))
    a1 = step_from(pulse(0.004, 0.5 * UI, 0.002, 100e-12, 0.0))
    a2 = step_from(pulse(-0.003, 0.5 * UI, -0.001, 100e-12, 0.0))
    data = {
        "generator": "python3 tests/cases/make_params_handmade_tt.py tests/cases/params_handmade_tt.json",
        "corner": "handmade_tt", "vdd": 0.7, "rfac": 1.0, "cfac": 1.0, "ui_s": UI, "skew_s": 0.05 * UI,
        "step": {"dt_s": DT, "victim_v": np.round(victim, 7).tolist(), "a1_v": np.round(a1, 7).tolist(),
                 "a2_v": np.round(a2, 7).tolist()},
        "y0_v": 0.0,
        "insertion_s": {"e": 19.5e-12, "o": 19.9e-12},
        "aperture_s": {"e": 0.0, "o": 0.0},
        "lsb_v": {"h1": {"e": -1.45e-3, "o": -1.45e-3}, "h2": {"e": -1.45e-3, "o": -1.45e-3},
                  "offset": {"e": -1.05e-3, "o": -1.05e-3}, "level": {"e": 1.69e-3, "o": 1.69e-3},
                  "trim_data": {"e": 2.6e-3, "o": 2.6e-3}, "trim_error": {"e": 2.6e-3, "o": 2.6e-3}},
        "h1_settled": {"e": 0.92, "o": 0.90},
        "noise_v_rms": {"front_end": 1.0e-3, "slicer": 1.2e-3, "total": 1.56e-3},
        "trim_reach_v": {"low": -0.083, "high": 0.083},
        "cpu_s": 0.0,
    }
    Path(path).write_text(json.dumps(data))


if __name__ == "__main__":
    main(sys.argv[1])
