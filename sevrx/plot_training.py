"""Codes of both paths against core cycles from a training trace: python3 -m sevrx.plot_training TRACE.json PNG."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from sevrx.sim.constants import PATHS

CODES = (("h1", "h1"), ("h2", "h2"), ("level", "error level L"), ("offset", "offset O"),
         ("trim_data", "data slicer trim"), ("trim_error", "error slicer trim"))
CORE_CLOCK = 375e6


class TraceError(ValueError):
    pass


def read_trace(source):
    """The run's status line and {path: {code: array}} with the cycles, from a train() result or a bare trace."""
    data = json.loads(Path(source).read_text()) if isinstance(source, (str, Path)) else source
    run = {}
    if isinstance(data, dict):
        run = {name: data[name] for name in ("status", "fail_code", "core_cycles") if name in data}
        if "trace" not in data:
            raise TraceError("the training result holds no trace")
        data = data["trace"]
    if not isinstance(data, list) or not data:
        raise TraceError("the trace must be a non-empty list of entries")

    cycles = []
    codes = {path: {name: [] for name, _ in CODES} for path in PATHS}
    for number, entry in enumerate(data):
        if not isinstance(entry, dict) or "cycle" not in entry:
            raise TraceError(f"trace entry {number} has no cycle")
        cycles.append(_integer(entry["cycle"], f"cycle of entry {number}"))
        for path in PATHS:
            values = entry.get(path)
            if not isinstance(values, dict):
                raise TraceError(f"trace entry {number} has no codes for path {path}")
            for name, _ in CODES:
                if name not in values:
                    raise TraceError(f"trace entry {number} lacks {name} of path {path}")
                codes[path][name].append(_integer(values[name], f"{name} of path {path} in entry {number}"))
    cycles = np.array(cycles)
    if np.any(np.diff(cycles) < 0):
        raise TraceError("trace cycles go backwards")
    return run, cycles, {path: {name: np.array(values) for name, values in table.items()}
                         for path, table in codes.items()}


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) \
            or value != int(value):
        raise TraceError(f"{name} is {value!r}, not an integer")
    return int(value)


def held_to_end(run, cycles, codes):
    """The trace carried on to the run's last core cycle.

    The trace gains an entry only when a code changes, so the codes of a run
    that ends with a check phase stop short of its end.
    """
    if run.get("core_cycles") is None:
        return cycles, codes
    end = _integer(run["core_cycles"], "core_cycles")
    if end <= cycles[-1]:
        return cycles, codes
    return (np.append(cycles, end),
            {path: {name: np.append(values, values[-1]) for name, values in table.items()}
             for path, table in codes.items()})


def draw(run, cycles, codes, output, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles, codes = held_to_end(run, cycles, codes)
    figure, axes = plt.subplots(2, 3, figsize=(8, 5), sharex=True)
    for axis, (name, label) in zip(axes.flat, CODES):
        for path, style in (("e", "-"), ("o", "--")):
            axis.step(cycles, codes[path][name], style, where="post", linewidth=1.2,
                      label="even path" if path == "e" else "odd path")
        axis.set_title(label, fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
        axis.set_xlim(cycles[0], cycles[-1])
    for axis in axes[1]:
        axis.set_xlabel("core cycles (375 MHz)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("code", fontsize=8)
    axes[0, 0].legend(fontsize=7, loc="best")

    if title is None:
        title = "Training of the RTL on the bit model"
        if run:
            status = run.get("status", "?")
            if status != "done" and run.get("fail_code"):
                status += f" ({run['fail_code']})"
            title += f": {status}"
            if "core_cycles" in run:
                title += f" after {run['core_cycles']} core cycles ({run['core_cycles'] / CORE_CLOCK * 1e6:.1f} us)"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.plot_training")
    parser.add_argument("trace", help="result of a training run, or its trace alone, as JSON")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        run, cycles, codes = read_trace(args.trace)
    except (OSError, json.JSONDecodeError, TraceError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    draw(run, cycles, codes, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
