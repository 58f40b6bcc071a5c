"""Eye of the slicer inputs from a lane run: python3 -m sevrx.plot_eye RUN_FOLDER PNG."""

import json
import sys
from pathlib import Path

import numpy as np

from sevrx import lane, waves, wrdata


def eye_traces(folder):
    """Per path, the differential summer output folded on 2 UI around that path's sampling edges."""
    folder = Path(folder)
    run = json.loads((folder / "lane.json").read_text())
    names = open(folder / "lane.dat").readline().split()[1:]
    data = wrdata.read_wrdata(folder / "lane.dat", names)
    time = data["time"]
    vdd = float(np.max(data["v(clk_word)"]))
    ui = run["ui"]
    traces = {}
    for path in "eo":
        signal = data[lane.path_node(path, "sum_p")] - data[lane.path_node(path, "sum_n")]
        edges = waves.crossings(time, data[f"v(xlane.ck_{path})"], vdd / 2)
        first = run["t_data"] + run["instant"] + run["start_bits"] * ui
        last = run["t_data"] + run["instant"] + run["count"] * ui
        edges = edges[(edges > first) & (edges < last)]
        offsets = np.linspace(-ui, ui, 201)
        traces[path] = (offsets, np.array([np.interp(edge + offsets, time, signal) for edge in edges]))
    return run, traces


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sevrx.plot_eye RUN_FOLDER PNG", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, traces = eye_traces(argv[0])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (path, title) in zip(axes, (("e", "even path"), ("o", "odd path"))):
        offsets, rows = traces[path]
        for row in rows:
            axis.plot(offsets * 1e12, row * 1e3, color="tab:blue", alpha=0.3, linewidth=0.5)
        axis.axvline(0, color="grey", linewidth=0.8)
        axis.set_title(f"{title}, {len(rows)} samples")
        axis.set_xlabel("time from sampling edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("summer output (mV, differential)")
    compared = f", {run['bits']} bits compared, {run['errors']} errors" if "bits" in run else ""
    figure.suptitle(f"Transistor lane (schematic) at {run['corner']}, lane bench under signoff: slicer inputs\n"
                    f"PRBS7 through channel3, {run['count']} bits sent{compared}", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=72)
    return 0


if __name__ == "__main__":
    sys.exit(main())
