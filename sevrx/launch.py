"""Launch times of the demux words against clk_word, and the logic's input delays taken from them.

The demux launches d and e on the falling edge of clk_word and the logic
captures them on the next rising edge, so the flow's SDC gives d and e an
input delay after the rising edge at the logic's clk_word pin. The lane
measures that delay on every transition of its word outputs. The input delays
in bench/flow/launch.json take the earliest launch at ff_cold and the latest
at the slow corners, widened by GUARD_PS and rounded outward to STEP_PS.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from sevrx import waves
from sevrx.sim import deck
from sevrx.sim.constants import ROOT

LAUNCH_JSON = ROOT / "bench/flow/launch.json"
PERIOD_S = 8 / 12e9
GUARD_PS = 10.0
STEP_PS = 5.0
EARLY_CORNERS = ("ff_cold",)
LATE_CORNERS = ("ss_hot", "ss_cold")
OUTPUTS = tuple(f"d{index}" for index in range(8)) + tuple(f"e{index}" for index in range(8))


class LaunchError(ValueError):
    pass


def launch_window(time, clock, outputs, vdd, t_from, period=PERIOD_S):
    """Earliest and latest delay (s) from a rising clock edge to the next transition of any output.

    Only transitions after the first rising edge past t_from count. Each is
    timed from the last rising edge ahead of it, and one more than a period
    later means a missing edge.
    """
    if vdd <= 0 or not math.isfinite(vdd):
        raise LaunchError("the supply must be a positive number")
    try:
        edges = waves.crossings(time, clock, vdd / 2)
    except ValueError as error:
        raise LaunchError(f"clock: {error}") from error
    edges = edges[edges > t_from]
    if edges.size < 2:
        raise LaunchError("fewer than two rising clock edges after the start")
    delays = []
    for name, values in outputs.items():
        try:
            changes = np.concatenate([waves.crossings(time, values, vdd / 2, rising)
                                      for rising in (True, False)])
        except ValueError as error:
            raise LaunchError(f"{name}: {error}") from error
        changes = changes[(changes > edges[0]) & (changes < edges[-1])]
        before = edges[np.searchsorted(edges, changes) - 1]
        delays.extend(changes - before)
    if not delays:
        raise LaunchError("no output changed between the first and last clock edges")
    delays = np.asarray(delays)
    if np.any(delays > 1.05 * period):
        raise LaunchError("a transition comes more than a clock period after the last edge ahead of it")
    return float(delays.min()), float(delays.max())


def input_delays(measured, guard_ps=GUARD_PS, step_ps=STEP_PS):
    """SDC input delays (ps) from {corner: (min_s, max_s)}: earliest at the fast corner, latest at the slow ones."""
    missing = [corner for corner in EARLY_CORNERS + LATE_CORNERS if corner not in measured]
    if missing:
        raise LaunchError(f"no launch measured at {', '.join(missing)}")
    early = min(measured[corner][0] for corner in EARLY_CORNERS) * 1e12
    late = max(measured[corner][1] for corner in LATE_CORNERS) * 1e12
    if not 0 < early <= late:
        raise LaunchError(f"launch window {early:.1f} to {late:.1f} ps is empty or negative")
    low = math.floor((early - guard_ps) / step_ps) * step_ps
    high = math.ceil((late + guard_ps) / step_ps) * step_ps
    return low, high


def load(path=LAUNCH_JSON):
    try:
        data = json.loads(Path(path).read_text())
        low, high = float(data["input_delay_min_ps"]), float(data["input_delay_max_ps"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LaunchError(f"{path}: {error}") from error
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low <= high < PERIOD_S * 1e12):
        raise LaunchError(f"{path}: input delays {low} and {high} ps are not inside one clock period")
    return low, high


def outside(window, delays):
    """How far (ps) a measured window (s) reaches past the SDC's input delays (ps); 0 when inside."""
    low, high = delays
    return max(0.0, window[1] * 1e12 - high, low - window[0] * 1e12)


def read_figures(path):
    try:
        found = deck.read_figures(path, ["launch_min_ps", "launch_max_ps"])
    except deck.SimError as error:
        raise LaunchError(f"{path}: {error}") from None
    return found["launch_min_ps"] * 1e-12, found["launch_max_ps"] * 1e-12


def collect(run, out):
    """Write launch.json from the lane logs of a signoff run folder (build/signoff/sevrx)."""
    measured = {}
    for corner in EARLY_CORNERS + LATE_CORNERS:
        log = Path(run) / "spec/lane" / corner / "command.log"
        measured[corner] = read_figures(log)
    low, high = input_delays(measured)
    data = {"generator": "python3 -m sevrx.launch from the lane logs of a signoff run",
            "input_delay_min_ps": low, "input_delay_max_ps": high, "guard_ps": GUARD_PS,
            "measured_ps": {corner: [round(a * 1e12, 2), round(b * 1e12, 2)] for corner, (a, b) in measured.items()}}
    Path(out).write_text(json.dumps(data, indent=2) + "\n")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="input delays of d and e from the lane's launch times")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/sevrx")
    parser.add_argument("out", nargs="?", default=str(LAUNCH_JSON))
    args = parser.parse_args(argv)
    try:
        data = collect(args.run, args.out)
    except LaunchError as error:
        print(f"launch: {error}", file=sys.stderr)
        return 1
    print(f"input delays {data['input_delay_min_ps']:g} to {data['input_delay_max_ps']:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
