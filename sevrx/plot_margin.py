"""Margin scan of lane runs: python3 -m sevrx.plot_margin MARGIN_JSON [MARGIN_JSON ...] PNG."""

import json
import sys
from pathlib import Path

import numpy as np

PATHS = (("e", "even path"), ("o", "odd path"))


class MarginError(ValueError):
    pass


def read_margin(path):
    """Offsets (ps) and per path eye heights (mV) of one lane run's margin.json."""
    path = Path(path)
    try:
        run = json.loads(path.read_text())
        offsets = np.asarray(run["offset_ps"], dtype=float)
        heights = {name: np.asarray(run["eye_height_mv"][name], dtype=float) for name, _ in PATHS}
        label = (run["corner"], float(run["wires"]))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MarginError(f"{path}: not a margin scan ({error})") from error
    if not isinstance(label[0], str):
        raise MarginError(f"{path}: no corner name")
    if offsets.ndim != 1 or offsets.size < 3 or not np.all(np.diff(offsets) > 0):
        raise MarginError(f"{path}: offsets must rise strictly")
    for name, values in heights.items():
        if values.shape != offsets.shape or not np.all(np.isfinite(values)):
            raise MarginError(f"{path}: heights of path {name} do not match the offsets")
    return label, offsets, heights


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m sevrx.plot_margin MARGIN_JSON [MARGIN_JSON ...] PNG", file=sys.stderr)
        return 2
    try:
        runs = [read_margin(name) for name in argv[:-1]]
    except MarginError as error:
        print(f"plot_margin: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (path, title) in zip(axes, PATHS):
        for (corner, wires), offsets, heights in runs:
            axis.plot(offsets, heights[path], label=f"{corner}, wire loads {wires:g}x")
        axis.axhline(0, color="grey", linewidth=0.8)
        axis.axvline(0, color="grey", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("offset from the sampling instant (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("inner eye height (mV, differential)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Transistor lane (schematic), lane benches under signoff: eye height at the slicer input "
                    "against sampling offset", fontsize=8)
    figure.tight_layout()
    sources = ", ".join(f"{corner} at wires {wires:g}" for (corner, wires), _, _ in runs)
    stamp = {"Software": "python3 -m sevrx.plot_margin",
             "Description": f"generated from the lane margin scans of {sources}"}
    figure.savefig(argv[-1], dpi=72, metadata=stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
