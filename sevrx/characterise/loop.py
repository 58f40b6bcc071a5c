"""Clocked-loop deck of the characterisation: clock insertion, h1 settling and integration time."""

from dataclasses import dataclass

import numpy as np

from sevrx import waves
from sevrx.characterise.receiver import (LOOP_MAX_TIME_STEP, OUTPUT_STEP, PATH_SOURCES, CharacteriseError, code_levels, deck_header,
                                         receiver_lines)
from sevrx.characterise.responses import edge_delays, integration_times, settled_fraction
from sevrx.sim.constants import CLOCK_EDGE, SKEW, TAP_TOP, UI
from sevrx.sim.deck import clock_lines, clock_points

# stretch rate, skew 5% of its UI
FAST_RATE = 14e9
FAST_UI = 1.0 / FAST_RATE
FAST_SKEW = SKEW / UI * FAST_UI

LOOP_CODE = TAP_TOP
LOOP_WARMUP = 0.35e-9
LOOP_STOP = 1.1e-9
LOOP_CLOCK = 0.1e-9

# The clock goes on at the stretch rate after LOOP_STOP, so one operating
# point serves both rates. Its first rise is where the lane rate's next rise
# would be, and one period of warm-up passes before anything is read. Each
# rate keeps at least three settling instants on each path even with the
# junction capacitance's later clock edges at ss_hot.
FAST_FIRST = LOOP_CLOCK + 2 * UI * np.ceil((LOOP_STOP - LOOP_CLOCK) / (2 * UI))
FAST_WARMUP = FAST_FIRST + 2 * FAST_UI
FAST_STOP = 1.8e-9


@dataclass
class Rate:
    ui: float
    skew: float
    start: float
    warmup: float
    stop: float


RATES = {"lane": Rate(UI, SKEW, 0.0, LOOP_WARMUP, LOOP_STOP),
         "fast": Rate(FAST_UI, FAST_SKEW, FAST_FIRST, FAST_WARMUP, FAST_STOP)}


def fast_clock_points(vdd, delay, invert, first=FAST_FIRST, stop=FAST_STOP, ui=FAST_UI):
    """PWL corners of one clock leg at the stretch rate from first to stop; leg p rises at first."""
    points = []
    index = 0
    while first + delay + index * ui + CLOCK_EDGE < stop:
        time = first + delay + index * ui
        rising = (index % 2 == 0) != invert
        points += [(time, 0.0 if rising else vdd), (time + CLOCK_EDGE, vdd if rising else 0.0)]
        index += 1
    return points


def loop_nodes():
    nodes = ["v(ck_e)", "v(ck_o)", "v(ckp_src)", "v(ckn_src)", "v(qe_h1)", "v(qe_h1b)", "v(qo_h1)", "v(qo_h1b)"]
    for path in "eo":
        nodes += [f"v(xp{path}.{node})" for node in ("sum_p", "sum_n", "ds_b", "dr_b")]
    return nodes


def loop_deck(corner, data_file, wires=1.0, fast=True):
    """Lane less the channel and the demux tree, with cal asserted and h1 at +63 even and -63 odd.

    With cal asserted the summers see no input, so each path decides on the
    other's h1 alone. The even path then decides the opposite of the odd
    path's last bit, and the odd path the same as the even path's, so both
    decisions toggle at every sample and each summer sees a full h1 step
    from the other path ahead of each of its own samples.
    """
    vdd = corner.vdd
    lines = deck_header(corner, "clocked loop", PATH_SOURCES, wires)
    lines += receiver_lines(corner, cal=f"{vdd:.4f}")
    for path, code in (("e", LOOP_CODE), ("o", -LOOP_CODE)):
        for pin, level in code_levels(h1=code).items():
            lines.append(f"V{pin}_{path} {pin}_{path} 0 {vdd * level:.4f}")

    # bench clock, lane rate then stretch rate
    legs = {}
    for leg, delay, fast_delay, invert in (("p", 0.0, 0.0, False), ("n", SKEW, FAST_SKEW, True)):
        legs[leg] = clock_points(LOOP_CLOCK, LOOP_STOP, vdd, None, delay, invert)
        if fast:
            legs[leg] += fast_clock_points(vdd, fast_delay, invert)
    lines += clock_lines(legs) + ["xclk cki_p cki_n ck_e ck_o supply 0 clkbuf"]

    # The retiming flops and the first divider are all of the demux that ck_e
    # and ck_o drive, so the rest of the tree is left out. They leave reset
    # after the operating point, as in the lane.
    lines.append(f"Vrst rst 0 PWL(0 {vdd:.4f} 0.2n {vdd:.4f} 0.22n 0)")
    for flop, data_in, clock in (("even_data_early", "d_e", "ck_e"), ("even_error_early", "e_e", "ck_e"),
                                 ("even_data", "even_data_early", "ck_o"), ("odd_data", "d_o", "ck_o"),
                                 ("even_error", "even_error_early", "ck_o"), ("odd_error", "e_o", "ck_o")):
        lines.append(f"x{flop} {data_in} {clock} rst {flop} {flop}_b supply 0 dff")
        lines += [f"c{node} {node} 0 {{0.15f*cfac}}" for node in (flop, f"{flop}_b")]
    lines.append("xdivide_3g ck_e rst clk_3g clk_3g_b supply 0 div2")
    lines += [f"c{node} {node} 0 {{0.15f*cfac}}" for node in ("clk_3g", "clk_3g_b", "rst")]

    # transient
    lines.append(".option rshunt=1e9")
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {FAST_STOP if fast else LOOP_STOP:.4e} 0 {LOOP_MAX_TIME_STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(loop_nodes()), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def between(data, start, stop):
    """Every waveform of a run cut to start <= t <= stop."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    return {name: values[inside] for name, values in data.items()}


def loop_timing(loop, rate, vdd, aperture, drop):
    """Clock insertion, h1 settling and the shorter integration time of the loop run at one rate."""
    data = between(loop, rate.start, rate.stop)
    time = data["time"]
    ui = rate.ui

    # clock insertion
    source_rises = {"e": waves.crossings(time, data["v(ckp_src)"], vdd / 2),
                    "o": waves.crossings(time, data["v(ckn_src)"], vdd / 2)}
    insertion = {}
    clock_rises = {}
    for path in "eo":
        rises = waves.crossings(time, data[f"v(ck_{path})"], vdd / 2)
        clock_rises[path] = rises[(rises > rate.warmup) & (rises < rate.stop - 30e-12)]
        if clock_rises[path].size < 3:
            raise CharacteriseError(f"ck_{path} rose {clock_rises[path].size} times after the warm-up")
        insertion[path] = float(np.mean(edge_delays(source_rises[path], clock_rises[path])))

    # slicer integration
    integration = shortest({path: float(np.mean(integration_times(time, data[f"v(ck_{path})"],
                                                                    data[f"v(xp{path}.ds_b)"],
                                                                    data[f"v(xp{path}.dr_b)"], vdd, drop, ui)))
                            for path in "eo"})

    # h1 settling at the other path's instants
    settled = {}
    for path in "eo":
        other = "o" if path == "e" else "e"
        instants = clock_rises[path] + aperture
        instants = instants[(instants - 2 * ui > rate.warmup - ui) & (instants < rate.stop - 2 * ui)]
        steer = data[f"v(q{other}_h1)"] - data[f"v(q{other}_h1b)"]
        now = decisions(time, steer, instants, vdd)
        before = decisions(time, steer, instants - 2 * ui, vdd)
        launches = waves.crossings(time, data[f"v(ck_{other})"], vdd / 2)
        summer_output = data[f"v(xp{path}.sum_p)"] - data[f"v(xp{path}.sum_n)"]
        settled[path] = settled_fraction(time, summer_output, launches, instants, now, before, ui)
    return {"insertion": insertion, "integration": integration, "settled": settled}


def shortest(times):
    """The shortest of the paths' integration times, which gives the most noise."""
    values = list(times.values())
    if not values or not all(np.isfinite(value) and value > 0 for value in values):
        raise CharacteriseError("integration times must be positive and finite")
    return float(min(values))


def decisions(time, difference, instants, vdd):
    """Latch decisions (+1 or -1) from a differential latch output at the instants."""
    values = np.interp(instants, time, difference)
    if np.any(np.abs(values) < 0.8 * vdd):
        raise CharacteriseError("a latch output sits between its levels at a sampling instant")
    return np.where(values > 0, 1, -1)


