"""Statistical eye and bathtub of the bit model: python3 -m sevrx.plot_stateye PARAMS PNG."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from sevrx import model, stateye
from sevrx.model import PATHS

CONTOUR_BERS = (1e-3, 1e-6, 1e-9, 1e-12, 1e-15)
LOG_FLOOR = -30.0
LOG_CEILING = float(np.log10(0.25))
PHASE_SPAN_UI = 0.75
PHASES = 49
PATH_NAMES = {"e": "even path", "o": "odd path"}
CODE_RANGES = {"h1": (-63, 63), "h2": (-63, 63), "offset": (-63, 63), "trim_data": (0, 63)}


def setups(bit_model, codes):
    """Each path's PathSetup on the codes, with the gain that stateye.model_eye gives it."""
    responses = stateye.Responses(bit_model.params)
    found = {}
    for path in PATHS:
        instant = bit_model.instants[path]
        gain = bit_model.cursors(path)[0] / float(responses.victim(instant))
        found[path] = stateye.path_setup(bit_model.params, path, instant, codes[path], gain, bit_model.impairments)
    return responses, found


def contours(cursors_at, shifts, noise_rms, jitter_rms, offset, bers=CONTOUR_BERS):
    """Upper and lower inner edges (V from the threshold) at each ratio and phase, closed eyes included."""
    upper = np.zeros((len(bers), len(shifts)))
    lower = np.zeros_like(upper)
    for column, shift in enumerate(shifts):
        cursors = cursors_at(shift)
        for row, ber in enumerate(bers):
            halves = stateye.eye_halves(cursors, noise_rms, jitter_rms, offset, ber)
            upper[row, column], lower[row, column] = halves.upper, halves.lower
    return upper, lower


def tails(cursors, noise_rms, jitter_rms, offset):
    """P(one read as zero) and P(zero read as one) at the data slicer's threshold.

    Each is the ratio at which that half of the eye closes onto the threshold,
    found on the half's own edge, and held at 1e-30 or 0.25 beyond them.
    """
    found = []
    for half in ("upper", "lower"):
        def edge(log_ber):
            return getattr(stateye.eye_halves(cursors, noise_rms, jitter_rms, offset, 10.0 ** log_ber), half)

        if edge(LOG_FLOOR) >= 0:
            found.append(10.0 ** LOG_FLOOR)
        elif edge(LOG_CEILING) <= 0:
            found.append(10.0 ** LOG_CEILING)
        else:
            found.append(10.0 ** optimize.brentq(edge, LOG_FLOOR, LOG_CEILING, xtol=1e-3))
    return tuple(found)


def error_ratio(cursors, noise_rms, jitter_rms, offset):
    """Bit error ratio at the threshold, ones and zeros equally likely."""
    return 0.5 * sum(tails(cursors, noise_rms, jitter_rms, offset))


def bathtub_width(ratio_at, shifts, ratios, target=stateye.BER):
    """Width of the phase range around the lowest ratio where ratio_at(shift) stays below target.

    ratios holds ratio_at over the scan, and each edge is then solved between
    its two scan points on the logarithm of the ratio. A tub still below
    target at the end of the scan is an error rather than a width.
    """
    logs = np.log10(ratios)
    level = np.log10(target)
    best = int(np.argmin(logs))
    if logs[best] >= level:
        return 0.0
    left, right = best, best
    while left > 0 and logs[left - 1] < level:
        left -= 1
    while right < logs.size - 1 and logs[right + 1] < level:
        right += 1
    if left == 0 or right == logs.size - 1:
        raise stateye.StatEyeError("the bathtub is still below its target at the end of the phase scan")

    def excess(shift):
        return np.log10(ratio_at(shift)) - level

    tolerance = 1e-3 * (shifts[1] - shifts[0])
    start = optimize.brentq(excess, shifts[left - 1], shifts[left], xtol=tolerance)
    end = optimize.brentq(excess, shifts[right], shifts[right + 1], xtol=tolerance)
    return float(end - start)


def read_codes(path):
    data = json.loads(Path(path).read_text())
    if data.get("status", "done") != "done":
        raise stateye.StatEyeError(f"{path}: training ended in {data.get('fail_code') or data['status']}")
    codes = data["codes"]
    for name in PATHS:
        entry = codes.get(name)
        if not isinstance(entry, dict):
            raise stateye.StatEyeError(f"{path}: no codes for path {name}")
        for code, (low, high) in CODE_RANGES.items():
            value = entry.get(code, model.TRIM_CENTRE) if code.startswith("trim") else entry.get(code)
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise stateye.StatEyeError(f"{path}: {code} code of path {name} is {value!r}, not in {low}..{high}")
    return codes


def trained_codes(params_path, folder):
    """Codes that the RTL finds on the bit model, trained as the model bench trains them."""
    from sevrx import model_bench

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trained = model_bench.train_on(json.loads(Path(params_path).read_text()), folder, "")
    if trained.result["status"] != "done":
        raise stateye.StatEyeError(f"training ended in failure {trained.result.get('fail_code', '?')}")
    return trained.codes


def analyse(params, codes, noise_rms, jitter_rms, phases=PHASES):
    instants = model.sampling_instants(params, model.best_phase(params))
    bit_model = model.BitModel(params, instants, noise=False)
    eye = stateye.model_eye(bit_model, codes, noise_rms, jitter_rms)
    responses, found = setups(bit_model, codes)
    shifts = np.linspace(-PHASE_SPAN_UI, PHASE_SPAN_UI, phases) * params.ui
    paths = {}
    for path, setup in found.items():
        def cursors_at(shift, setup=setup):
            return responses.cursors(setup, shift)

        def ratio_at(shift, setup=setup, cursors_at=cursors_at):
            return error_ratio(cursors_at(shift), noise_rms, jitter_rms, setup.offset_v)

        upper, lower = contours(cursors_at, shifts, noise_rms, jitter_rms, setup.offset_v)
        ratios = np.array([ratio_at(shift) for shift in shifts])
        paths[path] = {"upper": upper, "lower": lower, "ratios": ratios,
                       "width_ui": bathtub_width(ratio_at, shifts, ratios) / params.ui}
    return eye, shifts / params.ui, paths


def draw(output, params, eye, phases, paths, noise_rms, jitter_rms, source, codes_from):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = plt.cm.Blues(np.linspace(0.85, 0.15, len(CONTOUR_BERS)))
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6))
    top = 1.3e3 * max(np.max(paths[path]["upper"]) for path in PATHS)

    # contours of both paths, each ratio filled over the one before it
    for axis, path in zip(axes[:2], PATHS):
        entry = paths[path]
        for row, ber in enumerate(CONTOUR_BERS):
            upper, lower = entry["upper"][row] * 1e3, -entry["lower"][row] * 1e3
            open_eye = upper > lower
            axis.fill_between(phases, lower, upper, where=open_eye, color=colours[row], linewidth=0,
                              label=f"{ber:.0e}")
            if ber == stateye.BER:
                axis.plot(phases, np.where(open_eye, upper, np.nan), color="black", linewidth=1.2)
                axis.plot(phases, np.where(open_eye, lower, np.nan), color="black", linewidth=1.2)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.axvline(0, color="grey", linewidth=0.6)
        axis.set_xlim(phases[0], phases[-1])
        axis.set_ylim(-top, top)
        axis.set_title(f"{PATH_NAMES[path]}, open below each error ratio", fontsize=9)
        axis.set_xlabel("phase from the sampling instant (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("summer output less threshold (mV)")
    axes[0].legend(fontsize=6, loc="upper left", title="ratio, 1e-12 outlined", title_fontsize=6)

    # bathtub
    axis = axes[2]
    for path in PATHS:
        entry = paths[path]
        axis.semilogy(phases, entry["ratios"],
                      label=f"{PATH_NAMES[path]}, {entry['width_ui']:.3f} UI at 1e-12")
    axis.axhline(stateye.BER, color="black", linewidth=1.0, linestyle="--")
    axis.text(phases[0], stateye.BER * 3, " 1e-12", fontsize=7)
    axis.set_ylim(10.0 ** LOG_FLOOR / 10, 1)
    axis.set_title("bathtub at the data slicer's threshold", fontsize=9)
    axis.text(phases[-1], 10.0 ** LOG_FLOOR / 3, "held within 1e-30 and 0.25", fontsize=6, ha="right")
    axis.set_xlabel("phase from the sampling instant (UI)")
    axis.set_ylabel("bit error ratio")
    axis.legend(fontsize=6, loc="center right")
    axis.grid(alpha=0.3)

    figure.suptitle(
        f"Statistical eye of the bit model at {params.corner}, {1e-9 / params.ui:.3g} Gb/s, both aggressors and "
        f"the skew: noise {noise_rms * 1e3:.2f} mV rms, random jitter {jitter_rms * 1e12:.2f} ps rms\n"
        f"Model from the schematic characterisation {source},\non the codes {codes_from}; "
        f"worse path {eye['height_v'] * 1e3:.1f} mV and {eye['width_ui']:.3f} UI at 1e-12",
        fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.86))
    stamp = {"Software": "python3 -m sevrx.plot_stateye", "Description": f"bit model, {source}"}
    figure.savefig(output, dpi=80, metadata=stamp)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.plot_stateye",
                                     description="Statistical eye and bathtub of one characterisation.")
    parser.add_argument("params", help="characterisation JSON")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--training", help="training result whose codes are used; by default the RTL trains the "
                        "model as the model bench does")
    parser.add_argument("--folder", default="build/stateye", help="run folder of the RTL training")
    parser.add_argument("--run", help="the run that made the characterisation, for the title; by default "
                        "the run that heads the file")
    parser.add_argument("--phases", type=int, default=PHASES)
    args = parser.parse_args(argv)
    jitter = stateye.JITTER_RMS

    try:
        if args.phases < 9:
            raise stateye.StatEyeError("the phase scan needs at least 9 points")
        params = model.Params.load(args.params)
        if args.training:
            codes = read_codes(args.training)
            codes_from = f"of {Path(args.training).name}"
        else:
            codes = trained_codes(args.params, args.folder)
            codes_from = "that the RTL trained on it"
        eye, phases, paths = analyse(params, codes, params.noise_rms, jitter, args.phases)
    except (OSError, KeyError, TypeError, ValueError, RuntimeError) as error:
        print(f"plot_stateye: {error}", file=sys.stderr)
        return 1

    run = args.run or params.source.get("run")
    source = Path(args.params).name + (f" ({run})" if run else "")
    draw(args.output, params, eye, phases, paths, params.noise_rms, jitter, source, codes_from)

    figures = {"eye_height_mv": eye["height_v"] * 1e3, "eye_width_ui": eye["width_ui"],
               "noise_mv_rms": params.noise_rms * 1e3, "jitter_ps_rms": jitter * 1e12}
    for path in PATHS:
        entry = paths[path]
        figures[f"bathtub_width_{path}_ui"] = entry["width_ui"]
        figures[f"eye_width_{path}_ui"] = eye["paths"][path]["width_ui"]
    print(f"statistical eye at {params.corner} from {source}, codes {codes_from}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
