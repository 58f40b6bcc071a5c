"""Plot of the channel3 model response from an ngspice run of bench/channel.sp."""

import argparse
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sevrx import channel
from sevrx.sim.constants import ROOT



def run_bench(folder):
    """Run bench/channel.sp on a fresh channel3 netlist in `folder`.

    ngspice takes no .meas in batch mode when it writes a raw file, so the
    deck is run twice, once for the figures and once for the curves.
    """
    folder = Path(folder)
    (folder / "build").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "channel3.sp").write_text(channel.netlist())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = ROOT / "bench" / "channel.sp"
    figures = channel.measures(channel.run_ngspice(deck, folder))
    channel.run_ngspice(deck, folder, raw=folder / "channel.raw")
    plot = channel.read_raw(folder / "channel.raw")[0]
    return plot, figures


def draw(plot, figures, output):
    freq = plot["frequency"].real
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(plot["v(th_d)"])), label="SDD21 through")
    axes.plot(freq / 1e9, -channel.target_loss_db(freq), "k:", linewidth=1, label="loss target")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(plot["v(a1_d)"])), label="FEXT from a1")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(plot["v(a2_d)"])), "--", label="FEXT from a2")
    axes.axvline(6, color="grey", linewidth=0.8)
    axes.set_xlim(0, 12)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB, 100 ohm reference)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("channel3 channel model, ngspice .ac run of bench/channel.sp", fontsize=10)
    figure.text(0.5, 0.005,
                f"At 6 GHz: loss {figures['loss_6g_db']:.2f} dB, "
                f"FEXT a1 {figures['fext_a1_6g_db']:.2f} dB and a2 {figures['fext_a2_6g_db']:.2f} dB, "
                f"{figures['fext_below_through_a1_db']:.2f} dB below the through path",
                ha="center", va="bottom", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.plot_channel")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "channel_loss.png"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        plot, figures = run_bench(folder)
    draw(plot, figures, args.output)
    for name in ("loss_6g_db", "fext_a1_6g_db", "fext_a2_6g_db",
                 "fext_below_through_a1_db", "fext_below_through_a2_db"):
        print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    main()
