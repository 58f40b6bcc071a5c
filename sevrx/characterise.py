"""Block characterisation of the lane at one corner, written as the bit model's parameter file."""

import argparse
import json
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sevrx import charcache, slicer_noise, tx, waves
from sevrx.lane import CLOCK_EDGE, ROOT, SKEW, UI, Corner, LaneError, clock_points, read_run, run_deck

GENERATOR = "python3 -m sevrx.characterise"

# stretch rate of the model; the skew stays 5% of its UI
FAST_RATE = 14e9
FAST_UI = 1.0 / FAST_RATE
FAST_SKEW = SKEW / UI * FAST_UI

# Slicer trim width; the centre code leaves the switching point where the cell puts it.
TRIM_BITS = 6
TRIM_CENTRE = 2 ** (TRIM_BITS - 1)
TRIM_TOP = 2 ** TRIM_BITS - 1

TAP_TOP = 63
LEVEL_TOP = 127

# A step is the transmitter's drive going from rest to a one: 0.5 V open
# circuit, which is +250 mV differential into a matched load.
TX_EDGE = 20e-12
TX_LEVEL = 0.5
OUTPUT_STEP = 1e-12

# Step windows. The aggressors' far-end crosstalk is gone about 1 ns after the
# edge, while the victim keeps creeping up on the channel's skin-effect tail,
# so the victim comes last and gets the longest window. The model reads 24
# cursors past the main one, about 2.8 ns after the edge, so every step is
# written out to STEP_LENGTH and held at its last simulated value beyond its
# window. The file says how much of each was simulated.
STEP_WINDOWS = (("a1", 1.2e-9), ("a2", 1.2e-9), ("victim", 2.4e-9))
STEP_LENGTH = 3.2e-9
# Nothing reaches the receiver until 600 ps after a launch, the delay of the
# channel's lossless line. Each step is therefore launched STEP_QUIET ahead of
# the end of the window before it, reads its level just before its earliest
# arrival and is zero ahead of it.
STEP_QUIET = 0.5e-9
ARRIVAL_CHECK = 50e-12
# quiet time after the probes, for the last code change to settle
STEP_LEAD = 0.3e-9
# Code pins switch over 40 ps, because sharper edges stall the 4 ps time
# step. Against 2 ps and 10 ps edges at ff_cold, no pulse cursor moved by
# more than 0.4 mV, and 200 ps phases settle the taps to 0.1%.
STEP_MAX_TIME_STEP = 4e-12
CODE_EDGE = 40e-12
PHASE_LENGTH = 200e-12
PHASE_TAIL = 40e-12
NOISE_POINTS = 10
NOISE_START = 10e6
NOISE_STOP = 200e9
# Largest move over the last 20% of a step's window, against the victim step.
# A step followed by another leaks its move into the next one. The victim's
# own move is what the held tail leaves out; 2% is about 0.4 mV a cursor.
SETTLED_SHARE = 0.01
LAST_STEP_SHARE = 0.02

# codes of the LSB probes
PROBE_CODES = (-63, -21, 21, 63)
LEVEL_SETTINGS = ((32, 0), (96, 0), (96, 1))

LOOP_MAX_TIME_STEP = 2e-12

PATH_SOURCES = ["spice/rx_path.sp", "spice/h1_wires.sp"]
CHANNEL_SOURCES = ["build/channel3.sp", "bench/tx_model.sp"]


class CharacteriseError(LaneError):
    pass


# code pins of one path, in rx_path's port order

def code_pins():
    pins = [f"h1c{bit}" for bit in range(6)] + ["h1s"]
    pins += [f"h2c{bit}" for bit in range(6)] + ["h2s"]
    pins += [f"oc{bit}" for bit in range(6)] + ["os"]
    pins += [f"lc{bit}" for bit in range(7)] + ["pol"]
    pins += [f"td{bit}" for bit in range(TRIM_BITS)] + [f"te{bit}" for bit in range(TRIM_BITS)]
    return pins


def code_levels(h1=0, h2=0, offset=0, level=0, polarity=0, trim_data=TRIM_CENTRE, trim_error=TRIM_CENTRE):
    """Logic level (0 or 1) of every code pin of one path."""
    for name, code in (("h1", h1), ("h2", h2), ("offset", offset)):
        if abs(code) > TAP_TOP:
            raise CharacteriseError(f"{name} code {code} is out of range")
    if not 0 <= level <= LEVEL_TOP or polarity not in (0, 1):
        raise CharacteriseError(f"level {level} or polarity {polarity} is out of range")
    for name, code in (("trim_data", trim_data), ("trim_error", trim_error)):
        if not 0 <= code <= TRIM_TOP:
            raise CharacteriseError(f"{name} code {code} is out of range")

    def tap(code):
        return [(abs(code) >> bit) & 1 for bit in range(6)] + [int(code < 0)]

    def binary(code, width):
        return [(code >> bit) & 1 for bit in range(width)]

    levels = tap(h1) + tap(h2) + tap(offset) + binary(level, 7) + [polarity]
    levels += binary(trim_data, TRIM_BITS) + binary(trim_error, TRIM_BITS)
    return dict(zip(code_pins(), levels))


def path_line(name, path, ck, feedback, own, outputs):
    ports = ["eq_p", "eq_n", ck, feedback + "_h1", feedback + "_h1b", own + "_h1", own + "_h1b"]
    ports += outputs + [f"{pin}_{path}" for pin in code_pins()] + ["vb_sum", "vb_tap", "vcm_ref", "supply", "0"]
    return f"{name} " + " ".join(ports) + " rx_path"


def receiver_lines(corner, cal="0"):
    """Front end, bias and both paths, as rx_lane connects them, without clocks or demux."""
    lines = ["Vdd supply 0 {vdd}", "Iref supply iref 100u", f"Vcal cal 0 {cal}",
             "xpad rxv_p rxv_n 0 rx_pad",
             "xterm rxv_p rxv_n in_p in_n cal supply 0 rx_term",
             "xctle in_p in_n eq_p eq_n vb_ctle supply 0 ctle",
             "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias",
             path_line("xpe", "e", "ck_e", "qo", "qe", ["d_e", "e_e"]),
             path_line("xpo", "o", "ck_o", "qe", "qo", ["d_o", "e_o"])]

    # wires and local nets as in rx_lane
    lines.append("xwires qe_h1 qe_h1b qo_h1 qo_h1b 0 h1_wires")
    for node, value in (("in_p", "0.15f"), ("in_n", "0.15f"), ("eq_p", "0.5f"), ("eq_n", "0.5f"),
                        ("ck_e", "0.5f"), ("ck_o", "0.5f"), ("d_e", "0.15f"), ("e_e", "0.15f"), ("d_o", "0.15f"),
                        ("e_o", "0.15f"), ("vb_ctle", "0.15f"), ("vb_sum", "0.15f"), ("vb_tap", "0.15f"),
                        ("vcm_ref", "0.15f")):
        lines.append(f"cl_{node} {node} 0 {{{value}*cfac}}")
    return lines


def deck_header(corner, title, sources, wires=1.0):
    lines = [f"* sevrx characterisation, {title}, {corner.name}", f".include {corner.header}",
             f".param wires={wires:g}", f".include {corner.netlist}"]
    return lines + [f".include {ROOT / path}" for path in sources]


# front end: code probes and the step responses

def probe_phases():
    """Tap and level codes of the probe phases, as (tag, codes of one path).

    The operating point sees every code at zero. The second phase holds the
    offset code at -63 while the clocks pulse once, so every slicer decides
    a one and every latch then holds it with the clocks low. The h1 and h2
    steering bits stay high through the probes. The threshold DAC settles
    more slowly than the taps, so each level setting is held through the
    probes of one tap and read at the end of the last of them.
    """
    phases = [("base", {}), ("decide", {"offset": -TAP_TOP})]
    for name, (level, polarity) in zip(("h1", "h2", "offset"), LEVEL_SETTINGS):
        phases += [(f"{name}_{code}", {name: code, "level": level, "polarity": polarity}) for code in PROBE_CODES]
    return phases


def level_readings():
    """Phase at whose end each level setting is read."""
    return {setting: f"{name}_{PROBE_CODES[-1]}" for name, setting in zip(("h1", "h2", "offset"), LEVEL_SETTINGS)}


def phase_sources(corner, phases, length, edge=CODE_EDGE):
    """Code pins stepping through the phases, each length long; all codes at zero after the last."""
    rows = [code_levels(**codes) for _, codes in phases] + [code_levels()]
    lines = []
    for path in "eo":
        for pin in code_pins():
            levels = [corner.vdd * row[pin] for row in rows]
            points = [(0.0, levels[0])]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    boundary = index * length
                    points += [(boundary, levels[index - 1]), (boundary + edge, levels[index])]
            if len(points) == 1:
                lines.append(f"V{pin}_{path} {pin}_{path} 0 {levels[0]:.4f}")
            else:
                lines.append(f"V{pin}_{path} {pin}_{path} 0 PWL(\n{tx.pwl_text(points, 1.0)} )")
    return lines


def step_times(first):
    """Launch of each step, the first arriving after first, and end of the run."""
    starts = {}
    time = first - STEP_QUIET
    for name, window in STEP_WINDOWS:
        starts[name] = time
        time += window - STEP_QUIET
    return starts, time + STEP_QUIET


def step_points(start):
    return [(0.0, 0.0), (start, 0.0), (start + TX_EDGE, TX_LEVEL)]


FRONT_NODES = ([f"v(xp{path}.{node})" for path in "eo" for node in ("sum_p", "sum_n", "th_p", "th_n", "db")]
               + ["v(qe_h1)", "v(qe_h1b)", "v(qo_h1)", "v(qo_h1b)", "v(d_e)", "v(d_o)"])


def front_deck(corner, data_file, wires=1.0):
    phases = probe_phases()
    starts, t_stop = step_times(len(phases) * PHASE_LENGTH + STEP_LEAD)
    lines = deck_header(corner, "front end steps and DAC steps", PATH_SOURCES + CHANNEL_SOURCES, wires)
    lines += receiver_lines(corner)
    lines += phase_sources(corner, phases, PHASE_LENGTH)

    # one clock pulse in the second phase, then the slicers stay in reset
    vdd = corner.vdd
    rise = PHASE_LENGTH + 20e-12
    pulse = "PWL(0 0 {0:.4f}p 0 {1:.4f}p {4:.4f} {2:.4f}p {4:.4f} {3:.4f}p 0)".format(
        rise * 1e12, (rise + 15e-12) * 1e12, (rise + 45e-12) * 1e12, (rise + 60e-12) * 1e12, vdd)
    lines += [f"Vcke ck_e 0 {pulse}", f"Vcko ck_o 0 {pulse}"]

    # transmitters at zero differential through the operating point
    for name, drive in (("v", "victim"), ("a1", "a1"), ("a2", "a2")):
        points = step_points(starts[drive])
        ac = " AC 1" if name == "v" else ""
        lines.append(f"Vtx{name}_p src{name}_p 0{ac} PWL(\n{tx.pwl_text(points, 0.5)} )")
        lines.append(f"Vtx{name}_n src{name}_n 0 PWL(\n{tx.pwl_text(points, -0.5)} )")
        lines.append(f"Xtx{name} src{name}_p src{name}_n tx{name}_p tx{name}_n 0 tx_model")
    lines.append("Xch txv_p txv_n txa1_p txa1_n txa2_p txa2_n rxv_p rxv_n rxa1_p rxa1_n rxa2_p rxa2_n 0 channel3")
    for name in ("a1", "a2"):
        for leg in ("p", "n"):
            lines.append(f"Rt{name}{leg} rx{name}_{leg} vterm 50")
            lines.append(f"Ct{name}{leg} rx{name}_{leg} 0 150f")
    lines.append("Vterm vterm 0 0.5")
    # KLU breaks .noise, so the noise run needs the Sparse solver
    lines += [".option rshunt=1e9", ".option sparse"]

    # steps, then the noise of everything ahead of the slicers at the
    # operating point, where every code is zero and the clocks are low
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {t_stop:.4e} 0 {STEP_MAX_TIME_STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(FRONT_NODES),
              f"noise v(xpe.sum_p, xpe.sum_n) vtxv_p dec {NOISE_POINTS} {NOISE_START:.0e} {NOISE_STOP:.0e}",
              "print onoise_total", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", phases, starts, t_stop


def read_figures(log, names):
    """Values printed as name = number in an ngspice log; a missing or unreadable one raises."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CharacteriseError(f"{Path(log).name} prints {name} {len(found)} times, not once")
        figures[name] = finite_number(found[0], f"{Path(log).name}: {name}")
    return figures


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where} = {text} is not a number") from None
    if not np.isfinite(value):
        raise CharacteriseError(f"{where} is not finite")
    return value


def operating_point(corner, text, stem):
    """.nodeset lines from the operating point of a deck, for other runs of the same circuit.

    The latches send ngspice's operating point to gmin stepping, which costs
    as much as a few hundred time steps. From a nodeset it converges in a few
    iterations, at the same solution.
    """
    if text.count(".control") != 1:
        raise CharacteriseError(f"the {stem} deck needs one control section")
    head = text[:text.index(".control")]
    control = [".control", "set num_threads=1", "op", f"print all > {stem}.txt", "quit", ".endc", ".end"]
    run_deck(corner, head + "\n".join(control) + "\n", stem)
    return nodeset_lines((corner.folder / f"{stem}.txt").read_text(errors="replace"), stem)


def nodeset_lines(printed, stem="deck"):
    """.nodeset of every node voltage in `print all` output; branch currents and device nodes are left out."""
    lines = []
    for line in printed.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or "#" in fields[0]:
            continue
        finite_number(fields[2], f"{stem}: {fields[0]}")
        lines.append(f".nodeset v({fields[0]})={fields[2]}")
    if not lines:
        raise CharacteriseError(f"{stem} printed no node voltage at its operating point")
    return lines


def with_nodeset(text, lines):
    """The deck with the nodeset lines ahead of its control section."""
    at = text.index(".control")
    return text[:at] + "\n".join(lines) + "\n" + text[at:]


def check_solver(log):
    """The solver line of every analysis must name Sparse, because KLU breaks .noise."""
    lines = [line for line in Path(log).read_text(errors="replace").splitlines() if "Direct Linear Solver" in line]
    if not lines or any("SPARSE" not in line.upper() for line in lines):
        raise CharacteriseError(f"{Path(log).name} does not show the Sparse solver for every analysis")


# measurements

def phase_means(time, values, count, length, tail):
    """Mean of values over the last tail of each of count phases of the given length, the first at t = 0."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise CharacteriseError("phase means need equal one-dimensional time and value arrays")
    if not 0 < tail < length:
        raise CharacteriseError("the averaging tail must lie inside the phase")
    means = []
    for index in range(count):
        end = (index + 1) * length
        inside = (time >= end - tail) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise CharacteriseError(f"phase {index} holds fewer than two samples in its tail")
        means.append(float(np.mean(values[inside])))
    return np.array(means)


def fit_lsb(codes, values):
    """Least-squares change of value per code, signed as measured."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or np.unique(codes).size < 2:
        raise CharacteriseError("an LSB fit needs values at two codes at least")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise CharacteriseError("an LSB fit needs finite codes and values")
    slope, _ = np.polyfit(codes, values, 1)
    return float(slope)


def step_response(time, values, start, window, spacing=OUTPUT_STEP, before=20e-12, quiet=0.0):
    """values on a uniform grid from start for window, less their mean over before ahead of start + quiet.

    The response is zero for the first quiet seconds, in which the step cannot have arrived yet.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise CharacteriseError("a step response needs equal one-dimensional time and value arrays")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise CharacteriseError("a step response needs finite values on an increasing time axis")
    if not 0 <= quiet < window:
        raise CharacteriseError("the quiet time must lie inside the step window")
    if start + quiet - before < time[0] or start + window > time[-1] * (1 + 1e-9):
        raise CharacteriseError("the step window lies outside the waveform")
    ahead = (time >= start + quiet - before) & (time < start + quiet)
    if np.count_nonzero(ahead) < 2:
        raise CharacteriseError("too few samples ahead of the step")
    grid = start + spacing * np.arange(int(round(window / spacing)))
    response = np.interp(grid, time, values) - float(np.mean(values[ahead]))
    response[grid < start + quiet] = 0.0
    return response


def pulse_response(step, spacing=OUTPUT_STEP, ui=UI):
    """p(t) = s(t) - s(t - UI) on the step's grid, for a step response s sampled from t = 0 and zero before."""
    step = np.asarray(step, dtype=float)
    if step.ndim != 1 or step.size < 2 or not np.all(np.isfinite(step)):
        raise CharacteriseError("a pulse response needs a finite step response of two samples at least")
    if not spacing > 0 or not ui > 0:
        raise CharacteriseError("a pulse response needs a positive spacing and UI")
    time = spacing * np.arange(step.size)
    delayed = np.interp(time - ui, time, step, left=0.0)
    return step - delayed


def held(response, length, spacing=OUTPUT_STEP):
    """response extended to length, holding its last value."""
    count = int(round(length / spacing))
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or response.size > count:
        raise CharacteriseError(f"a response of {response.size} samples cannot be held to {count}")
    return np.concatenate((response, np.full(count - response.size, response[-1])))


def tail_drift(response, scale, share=0.2):
    """Largest move over the last share of a response, against scale."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 10 or not np.all(np.isfinite(response)):
        raise CharacteriseError("a tail check needs a finite response of ten samples at least")
    if not np.isfinite(scale) or scale <= 0:
        raise CharacteriseError("a tail check needs a positive scale")
    tail = response[int(len(response) * (1 - share)):]
    return float(np.ptp(tail)) / scale


def settled_fraction(time, values, launches, instants, now, before, ui=UI):
    """Share of the h1 step that the summer has reached at each sampling instant, averaged.

    Each step starts at the latest launch (the other path's clock edge) ahead
    of its instant, from the level y(launch), and has settled by the next
    launch of that path 2 UI later, so the share is
    (y(instant) - y(launch)) / (y(launch + 2 UI) - y(launch)). now and before
    are the other path's decisions (+1 or -1) at the instant and 2 UI earlier;
    only instants at which that decision changed are used.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    launches = np.sort(np.asarray(launches, dtype=float))
    now = np.asarray(now)
    before = np.asarray(before)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise CharacteriseError("settling needs a finite waveform")
    if instants.ndim != 1 or instants.shape != now.shape or instants.shape != before.shape:
        raise CharacteriseError("settling needs one decision pair for each instant")
    if not np.all(np.isin(now, (-1, 1))) or not np.all(np.isin(before, (-1, 1))):
        raise CharacteriseError("settling needs decisions of +1 and -1")
    changed = now != before
    if not np.any(changed & (now == 1)) or not np.any(changed & (now == -1)):
        raise CharacteriseError("settling needs rising and falling steps of the other path's decision")
    index = np.searchsorted(launches, instants[changed]) - 1
    if np.any(index < 0):
        raise CharacteriseError("a sampling instant comes ahead of every launch")
    start = launches[index]
    if np.any(instants[changed] - start > 2 * ui) or np.any(start + 2 * ui > time[-1]):
        raise CharacteriseError("a step has no launch within 2 UI ahead of its instant or no settled end")
    level = np.interp(start, time, values)
    settled = np.interp(start + 2 * ui, time, values)
    reached = np.interp(instants[changed], time, values)
    if np.any(np.abs(settled - level) < 1e-6):
        raise CharacteriseError("a step of the summer output is too small to time")
    return float(np.mean((reached - level) / (settled - level)))


def edge_delays(source_edges, edges):
    """Delay of each edge after the latest source edge ahead of it."""
    source_edges = np.sort(np.asarray(source_edges, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if source_edges.size == 0 or edges.size == 0:
        raise CharacteriseError("edge delays need source edges and edges")
    index = np.searchsorted(source_edges, edges) - 1
    if np.any(index < 0):
        raise CharacteriseError("an edge comes ahead of every source edge")
    return edges - source_edges[index]


def integration_times(time, clock, first, second, vdd, drop, ui=UI):
    """From each clock rise to the slicer outputs' mean falling by drop times vdd."""
    rises = waves.crossings(time, clock, vdd / 2)
    mean = (np.asarray(first, dtype=float) + np.asarray(second, dtype=float)) / 2
    falls = waves.crossings(time, mean, (1 - drop) * vdd, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < ui:
            result.append(later[0] - rise)
    if not result:
        raise CharacteriseError("the slicer outputs never left their precharge after a clock edge")
    return np.array(result)


# clocked loop: clock insertion, h1 settling and the slicers' integration time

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


def loop_deck(corner, data_file, wires=1.0):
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

    # bench clock through 50 ohm, odd leg late by the skew, at the lane rate and then the stretch rate
    for leg, delay, fast_delay, invert in (("p", 0.0, 0.0, False), ("n", SKEW, FAST_SKEW, True)):
        points = clock_points(LOOP_CLOCK, LOOP_STOP, vdd, None, delay, invert)
        points += fast_clock_points(vdd, fast_delay, invert)
        lines.append(f"Vck{leg} ck{leg}_src 0 PWL(\n{tx.pwl_text(points, 1.0)} )")
    lines += ["Rckp ckp_src cki_p 50", "Rckn ckn_src cki_n 50", "xclk cki_p cki_n ck_e ck_o supply 0 clkbuf"]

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
    lines.append(".option rshunt=1e9")
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {FAST_STOP:.4e} 0 {LOOP_MAX_TIME_STEP:.0e}",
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

    integration = shortest({path: float(np.mean(integration_times(time, data[f"v(ck_{path})"],
                                                                    data[f"v(xp{path}.ds_b)"],
                                                                    data[f"v(xp{path}.dr_b)"], vdd, drop, ui)))
                            for path in "eo"})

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


# slicers alone: trim switching points by bisection, aperture, input-pair gm

SLICER_SOURCE_R = 128
SLICER_LEVEL = 64
SEARCH_SPANS = {"data": (-0.2, 0.2), "error": (-0.1, 0.35)}
SEARCH_STEPS = 8
APERTURE_AMPLITUDE = 0.01
# step times searched for the aperture, from the first clock rise at the source
APERTURE_SPAN = (0.0, 100e-12)
APERTURE_EDGE = 5e-12
SLICER_CLOCK = 50e-12
SLICER_STOP = 0.2e-9
# The nominal slicers sit at the centre code and level 0, where the trim
# starts. A narrow span puts 8 steps within 0.25 mV.
NOMINAL_SPAN = (-0.03, 0.03)


def trim_slicers():
    """(name, kind, trim code) of the slicers on the bisection bench."""
    return [(f"{kind}_{code}", kind, code) for kind in ("data", "error") for code in (0, TRIM_CENTRE, TRIM_TOP)]


def nominal_slicers():
    """(name, kind, trim code) of the data and error slicer as the trim finds them, level 0."""
    return [(f"{kind}_nominal", kind, TRIM_CENTRE) for kind in ("data", "error")]


def search_spans():
    spans = {name: SEARCH_SPANS[kind] for name, kind, _ in trim_slicers()}
    spans.update({name: NOMINAL_SPAN for name, _, _ in nominal_slicers()})
    spans["aperture"] = APERTURE_SPAN
    return spans


def slicer_deck(corner, common_mode, levels, step_time, data_file):
    """Six trim slicers at fixed inputs and one slicer seeing a step at step_time, all on ck_e.

    levels maps each trim slicer's name to its differential input. Each input
    comes from the bench through the summer's load resistance. The data
    slicers' thresholds are vcm_ref, and each error slicer has its own
    threshold DAC at level 64, pol low. One DAC shared by the three error
    slicers lowered their switching points by 3 mV and their trim LSB by 2%.
    A third clock buffer drives the two nominal slicers alone, as a path's
    ck_e does in the lane, and their error slicer's DAC is at level 0.
    """
    vdd = corner.vdd
    lines = deck_header(corner, "slicer trim and aperture", [])
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias",
              f"Vcm cm 0 {common_mode:.6f}"]
    level = " ".join("supply" if (SLICER_LEVEL >> bit) & 1 else "0" for bit in range(7))
    level_zero = " ".join(["0"] * 7)

    # two clock buffers from one bench clock, each ck_e driving its own slicers
    for leg, delay, invert in (("p", 0.0, False), ("n", SKEW, True)):
        points = clock_points(SLICER_CLOCK, SLICER_STOP, vdd, None, delay, invert)
        lines.append(f"Vck{leg} ck{leg}_src 0 PWL(\n{tx.pwl_text(points, 1.0)} )")
    for buffer in ("a", "b", "c"):
        lines += [f"Rck{buffer}p ckp_src cki{buffer}_p 50", f"Rck{buffer}n ckn_src cki{buffer}_n 50",
                  f"xclk{buffer} cki{buffer}_p cki{buffer}_n ck_{buffer} cko_{buffer} supply 0 clkbuf",
                  f"cck_{buffer} ck_{buffer} 0 {{0.5f*cfac}}"]

    slicers = [(name, kind, code, f"{levels[name] / 2:.6f}") for name, kind, code in trim_slicers()]
    start = step_time - APERTURE_EDGE / 2
    step = (f"PWL(0 {-APERTURE_AMPLITUDE / 2:.6f} {start * 1e12:.4f}p {-APERTURE_AMPLITUDE / 2:.6f} "
            f"{(start + APERTURE_EDGE) * 1e12:.4f}p {APERTURE_AMPLITUDE / 2:.6f})")
    slicers.append(("aperture", "data", TRIM_CENTRE, step))
    clocks = {name: "ck_a" if index < 4 else "ck_b" for index, (name, *_) in enumerate(slicers)}
    for name, kind, code in nominal_slicers():
        slicers.append((name, kind, code, f"{levels[name] / 2:.6f}"))
        clocks[name] = "ck_c"
    for name, kind, code, drive in slicers:
        clock = clocks[name]
        threshold = "vcm_ref vcm_ref"
        if kind == "error":
            threshold = f"th_{name}_p th_{name}_n"
            dac = level_zero if clock == "ck_c" else level
            lines.append(f"xthr_{name} {dac} 0 vcm_ref {threshold} supply 0 thr_dac")
            lines += [f"c_th_{name}_{leg} th_{name}_{leg} 0 {{0.15f*cfac}}" for leg in "pn"]
        lines += [f"Vin_{name}_p src_{name}_p cm {drive}", f"Vin_{name}_n cm src_{name}_n {drive}",
                  f"Rin_{name}_p src_{name}_p in_{name}_p {{{SLICER_SOURCE_R}*rfac}}",
                  f"Rin_{name}_n src_{name}_n in_{name}_n {{{SLICER_SOURCE_R}*rfac}}",
                  f"Cin_{name}_p in_{name}_p 0 {{5f*cfac}}", f"Cin_{name}_n in_{name}_n 0 {{5f*cfac}}"]
        trim = " ".join("supply" if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS))
        lines.append(f"xs_{name} in_{name}_p in_{name}_n {threshold} {trim} {clock} s_{name} r_{name} "
                     "supply 0 slicer")
        lines.append(f"xl_{name} s_{name} r_{name} qh_{name} qhb_{name} q_{name} qb_{name} supply 0 sr_latch")
        for node in (f"s_{name}", f"r_{name}", f"qb_{name}"):
            lines.append(f"c_{node} {node} 0 {{0.15f*cfac}}")
        for node in (f"qh_{name}", f"qhb_{name}", f"q_{name}"):
            lines.append(f"c_{node} {node} 0 {{2f*cfac}}")
    lines += [f"c_{node} {node} 0 {{0.15f*cfac}}" for node in ("vcm_ref", "cm")]
    lines.append(".option rshunt=1e9")
    nodes = ["v(ck_a)", "v(ck_b)"] + [f"v(q_{name})" for name, *_ in slicers]
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {SLICER_STOP:.4e} 0 {LOOP_MAX_TIME_STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(nodes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def slicer_search(corner, common_mode):
    """Switching point of each trim and nominal slicer and the aperture, each by bisection over SEARCH_STEPS runs."""
    spans = search_spans()
    low = {name: span[0] for name, span in spans.items()}
    high = {name: span[1] for name, span in spans.items()}
    edges = []
    nodeset = None
    for _ in range(SEARCH_STEPS):
        middle = {name: (low[name] + high[name]) / 2 for name in low}
        text, nodes = slicer_deck(corner, common_mode, middle, SLICER_CLOCK + middle["aperture"], "slicer.dat")
        nodeset = nodeset or operating_point(corner, text, "slicer_op")
        run_deck(corner, with_nodeset(text, nodeset), "slicer")
        data = read_run(corner.folder / "slicer.dat", nodes, SLICER_STOP)
        time = data["time"]
        rises = waves.crossings(time, data["v(ck_b)"], corner.vdd / 2)
        if rises.size != 1:
            raise CharacteriseError(f"the slicer bench clock rose {rises.size} times, not once")
        edges.append(float(rises[0]))

        # A one means the input, or the step for the aperture slicer, came
        # ahead of the switching point. Near the end of the search a slicer
        # can still be resolving when the run ends; its input then lies
        # within its metastable window, so either way keeps the switching
        # point inside the bracket and the latch is read against vdd / 2.
        for name in low:
            decided = bool(data[f"v(q_{name})"][-1] > corner.vdd / 2)
            if decided == (name != "aperture"):
                high[name] = middle[name]
            else:
                low[name] = middle[name]

    points = {}
    for name in low:
        span = spans[name]
        if low[name] == span[0] or high[name] == span[1]:
            raise CharacteriseError(f"slicer {name} switches outside its search span {span}")
        points[name] = (low[name] + high[name]) / 2
    if np.ptp(edges) > 0.2e-12:
        raise CharacteriseError("the slicer bench clock moved between runs")
    aperture = SLICER_CLOCK + points.pop("aperture") - edges[0]
    return points, aperture


def slicer_decks(corner, common_mode):
    """The first bisection deck and the gm deck, which between them fix every run of the slicer part."""
    spans = search_spans()
    middle = {name: (low + high) / 2 for name, (low, high) in spans.items()}
    first, _ = slicer_deck(corner, common_mode, middle, SLICER_CLOCK + middle["aperture"], "slicer.dat")
    netlist = corner.netlist.read_text()
    input_device, others = integrating_devices(netlist)
    gm = gm_deck(corner, common_mode, [input_device] + others, latch_pmos(netlist))
    return first, gm, input_device, others


def measure_slicers(corner, common_mode):
    """Trim and nominal switching points, aperture and input-pair figures of the slicers alone."""
    _, gm, input_device, others = slicer_decks(corner, common_mode)
    points, aperture = slicer_search(corner, common_mode)
    log = run_deck(corner, gm, "gm")
    devices = [input_device] + others
    found = read_figures(log, [f"gm_{device}_{name}" for device in devices for name in ("start", "end")]
                         + ["pmos_vth"])
    return {"points": points, "aperture": aperture, "gm": found, "input_device": input_device, "others": others}


def slicer_part(corner, common_mode):
    """The slicer part from the cache when a bench of this run has simulated the same decks.

    The slicer decks do not see the summers' wire loads, so the lane and
    lane_wires2x benches of one corner write them byte for byte alike and
    share one result. Returns (result, whether it was cached).
    """
    first, gm, _, _ = slicer_decks(corner, common_mode)
    key = charcache.text_key([first, gm], corner.folder)

    def check(data):
        for name in ("points", "gm"):
            if not all(np.isfinite(value) for value in data[name].values()):
                raise ValueError(f"the cached slicer {name} are not finite")
        float(data["aperture"])

    return charcache.fetch(key, lambda: measure_slicers(corner, common_mode), check=check)


def integrating_devices(netlist):
    """The in_p device, and every device off the input pair that integrates onto x_p or x_n.

    Those are the NMOS devices with a drain on x_p or x_n and the source on
    tail: besides the input pair, the threshold pair and any trim pair.
    """
    found = re.search(r"^\.subckt slicer (.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError("the netlist holds no slicer subcircuit")
    devices = {}
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith(("N", "M")) or "nmos" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if source == "tail" and drain in ("x_p", "x_n"):
            devices[fields[0].lower()] = gate
    inputs = [name for name, gate in devices.items() if gate == "in_p"]
    if len(inputs) != 1 or [gate for gate in devices.values()].count("in_n") != 1:
        raise CharacteriseError("the slicer netlist shows no single input pair on x_p and x_n")
    return inputs[0], sorted(name for name, gate in devices.items() if gate not in ("in_p", "in_n"))


def latch_pmos(netlist):
    """The PMOS of the slicer's cross-coupled pair that pulls s_b up, from its netlist."""
    found = re.search(r"^\.subckt slicer (.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError("the netlist holds no slicer subcircuit")
    names = []
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and "pmos" in fields[5].lower():
            if [field.lower() for field in fields[1:3]] == ["s_b", "r_b"]:
                names.append(fields[0].lower())
    if len(names) != 1:
        raise CharacteriseError(f"the slicer netlist shows {len(names)} cross-coupled PMOS on s_b, not one")
    return names[0]


def gm_deck(corner, common_mode, devices, pmos=None):
    """Two data slicers with the clock high and both outputs held at the supply.

    In the first the internal nodes x_p and x_n are held at the supply too,
    as at the clock edge; in the second they have fallen as far as the held
    outputs let them, as at the end of integration.
    """
    lines = deck_header(corner, "slicer input pair during integration", [])
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias",
              f"Vin in 0 {common_mode:.6f}", "Vck ck 0 {vdd}", "Vs s_b 0 {vdd}", "Vr r_b 0 {vdd}",
              "Vxp xstart.x_p 0 {vdd}", "Vxn xstart.x_n 0 {vdd}"]
    trim = " ".join("supply" if (TRIM_CENTRE >> bit) & 1 else "0" for bit in range(TRIM_BITS))
    for name in ("xstart", "xend"):
        lines.append(f"{name} in in vcm_ref vcm_ref {trim} ck s_b r_b supply 0 slicer")
    lines += [".control", "set num_threads=1", "op"]
    if pmos:
        lines += [f"let pmos_vth = @n.xstart.{pmos}[vth]", 'echo "pmos_vth = $&pmos_vth"']
    for name in ("start", "end"):
        for device in devices:
            lines += [f"let gm_{device}_{name} = @n.x{name}.{device}[gm]",
                      f'echo "gm_{device}_{name} = $&gm_{device}_{name}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_gm(found, device):
    """gm averaged over the integration, taken as falling linearly from its start to its end value."""
    start, end = found[f"gm_{device}_start"], found[f"gm_{device}_end"]
    if not (start > 0 and end > 0):
        raise CharacteriseError(f"slicer device {device} shows no gm during integration")
    return (start + end) / 2


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclass
class Conditions:
    temperature_c: float
    rfac: float
    cfac: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_TEMP", "SIGNOFF_RFAC", "SIGNOFF_CFAC"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise CharacteriseError(f"the characterisation runs under signoff and needs {', '.join(missing)}")
        try:
            return cls(*(float(os.environ[name]) for name in names))
        except ValueError:
            raise CharacteriseError("SIGNOFF_TEMP, SIGNOFF_RFAC and SIGNOFF_CFAC must be numbers") from None


def shortest(times):
    """The shortest of the paths' integration times, which gives the most noise."""
    values = list(times.values())
    if not values or not all(np.isfinite(value) and value > 0 for value in values):
        raise CharacteriseError("integration times must be positive and finite")
    return float(min(values))


def common_reach(reaches):
    """Trim reach that every slicer kind covers: the smaller move each way from the centre code."""
    if not reaches:
        raise CharacteriseError("no trim reach given")
    for name, (low, high) in reaches.items():
        if not (np.isfinite(low) and np.isfinite(high)) or not low < 0 < high:
            raise CharacteriseError(f"the {name} trim does not move the switching point both ways")
    return {"low": float(max(low for low, _ in reaches.values())),
            "high": float(min(high for _, high in reaches.values()))}


def decisions(time, difference, instants, vdd):
    """Latch decisions (+1 or -1) from a differential latch output at the instants."""
    values = np.interp(instants, time, difference)
    if np.any(np.abs(values) < 0.8 * vdd):
        raise CharacteriseError("a latch output sits between its levels at a sampling instant")
    return np.where(values > 0, 1, -1)


def characterise(corner, conditions=None, wires=1.0):
    """The parameter file of the bit model at one corner, as a dict in SI units."""
    return characterise_with_checks(corner, conditions, wires)[0]


def characterise_with_checks(corner, conditions=None, wires=1.0):
    """The parameter file and the bench's own check figures.

    Three benches run in turn: the front end with both paths for the DAC
    probes, the steps and the noise; the clocked loop for the clock insertion,
    the h1 settling and the slicers' integration time; and the slicers alone
    for their trims, nominal switching points, aperture and gm. The even and
    odd slicers are the same cell with the same loads, so the trim LSBs, the
    nominal switching points and the aperture measured on the bench's slicers
    are given for both paths. The loop runs at the lane
    rate and then at 14 Gb/s, and the checks carry the parameter file of the
    stretch rate under "fast".
    """
    conditions = conditions or Conditions.from_environment()
    cpu_start = cpu_seconds()
    vdd = corner.vdd

    # front end: probes, steps and noise
    text, phases, starts, t_stop = front_deck(corner, "front.dat", wires)
    log = run_deck(corner, with_nodeset(text, operating_point(corner, text, "front_op")), "front")
    check_solver(log)
    front_noise = read_figures(log, ["onoise_total"])["onoise_total"]
    data = read_run(corner.folder / "front.dat", FRONT_NODES, t_stop)
    time = data["time"]

    def means(expression):
        return dict(zip([tag for tag, _ in phases],
                        phase_means(time, expression, len(phases), PHASE_LENGTH, PHASE_TAIL)))

    summer = {path: data[f"v(xp{path}.sum_p)"] - data[f"v(xp{path}.sum_n)"] for path in "eo"}
    lsb = {"h1": {}, "h2": {}, "offset": {}, "level": {}}
    common_mode = {}
    level_ratio = {}
    for path in "eo":
        other = "o" if path == "e" else "e"
        output = means(summer[path])
        threshold = means(data[f"v(xp{path}.th_p)"] - data[f"v(xp{path}.th_n)"])
        steering = {"h1": means(data[f"v(q{other}_h1)"] - data[f"v(q{other}_h1b)"]),
                    "h2": means(data[f"v(d_{path})"] - data[f"v(xp{path}.db)"])}
        for name in ("h1", "h2"):
            for code in PROBE_CODES:
                if steering[name][f"{name}_{code}"] < 0.8 * vdd:
                    raise CharacteriseError(f"the {name} steering of path {path} is not high during its probe")
        for name in ("h1", "h2", "offset"):
            lsb[name][path] = fit_lsb(PROBE_CODES, [output[f"{name}_{code}"] for code in PROBE_CODES])
        reading = {setting: threshold[tag] for setting, tag in level_readings().items()}
        low, high, negative = (reading[setting] for setting in LEVEL_SETTINGS)
        lsb["level"][path] = fit_lsb([code for code, _ in LEVEL_SETTINGS[:2]], [low, high])
        level_ratio[path] = negative / high
        if not negative * high < 0:
            raise CharacteriseError(f"path {path} threshold does not change sign with pol")
        common_mode[path] = (data[f"v(xp{path}.sum_p)"][0] + data[f"v(xp{path}.sum_n)"][0]) / 2
    y0 = float(means(summer["e"])["base"])

    # A step that still moves at its end would leak into the next one, so each
    # tail is held against the victim's settled step.
    steps = {name: step_response(time, summer["e"], starts[name], window, quiet=STEP_QUIET)
             for name, window in STEP_WINDOWS}
    scale = abs(float(steps["victim"][-1]))
    drift = {}
    for name, window in STEP_WINDOWS:
        drift[name] = tail_drift(steps[name], scale)
        first = int(round(STEP_QUIET / OUTPUT_STEP))
        early = steps[name][first:first + int(round(ARRIVAL_CHECK / OUTPUT_STEP))]
        if np.max(np.abs(early)) > 0.01 * scale:
            raise CharacteriseError(f"the {name} step arrives within {ARRIVAL_CHECK * 1e12:.0f} ps of its quiet time")
        other = step_response(time, summer["o"], starts[name], window, quiet=STEP_QUIET)
        if np.max(np.abs(other - steps[name])) > 0.01 * scale:
            raise CharacteriseError(f"the {name} step differs between the two summers")
        if drift[name] > (LAST_STEP_SHARE if name == STEP_WINDOWS[-1][0] else SETTLED_SHARE):
            raise CharacteriseError(f"the {name} step still moves by {drift[name]:.2%} of the victim step at its end")

    cpu_front = cpu_seconds() - cpu_start

    # clocked loop at both rates
    run_deck(corner, loop_deck(corner, "loop.dat", wires), "loop")
    loop = read_run(corner.folder / "loop.dat", loop_nodes(), FAST_STOP)
    cpu_loop = cpu_seconds() - cpu_start - cpu_front

    # slicers alone
    cm = float(np.mean(list(common_mode.values())))
    alone, slicer_cached = slicer_part(corner, cm)
    points, aperture, found = alone["points"], alone["aperture"], alone["gm"]
    input_device, others = alone["input_device"], alone["others"]
    devices = [input_device] + others
    trim_lsb = {}
    reach = {}
    for kind in ("data", "error"):
        codes = [0, TRIM_CENTRE, TRIM_TOP]
        values = [points[f"{kind}_{code}"] for code in codes]
        trim_lsb[kind] = fit_lsb(codes, values)
        reach[kind] = (min(values[0], values[2]) - values[1], max(values[0], values[2]) - values[1])

    # integration ends once the outputs have fallen by a PMOS threshold and the cross-coupled pair turns on
    drop = abs(found["pmos_vth"]) / vdd
    if not 0.05 < drop < 0.8:
        raise CharacteriseError(f"a PMOS threshold of {found['pmos_vth']:.3f} V is not plausible")
    gm = {"gm_input": mean_gm(found, input_device), "gm_others": sum(mean_gm(found, device) for device in others)}
    timing = {name: loop_timing(loop, rate, vdd, aperture, drop) for name, rate in RATES.items()}

    def noise(integration):
        slicer_rms = slicer_noise.input_noise_rms(gm["gm_input"], integration, conditions.temperature_c,
                                                  gm["gm_others"])
        return {"front_end": front_noise, "slicer": slicer_rms, "total": float(np.hypot(front_noise, slicer_rms))}

    lane = timing["lane"]
    result = {
        "generator": f"{GENERATOR} (corner {corner.name})",
        "corner": corner.name, "vdd": vdd, "rfac": conditions.rfac, "cfac": conditions.cfac,
        "ui_s": UI, "skew_s": SKEW,
        "step": {"dt_s": OUTPUT_STEP, **{f"{name}_v": held(steps[name], STEP_LENGTH).tolist()
                                         for name, _ in STEP_WINDOWS}},
        "step_simulated_s": dict(STEP_WINDOWS),
        "y0_v": y0,
        "insertion_s": lane["insertion"],
        "aperture_s": {"e": aperture, "o": aperture},
        "lsb_v": {"h1": lsb["h1"], "h2": lsb["h2"], "offset": lsb["offset"], "level": lsb["level"],
                  "trim_data": {"e": trim_lsb["data"], "o": trim_lsb["data"]},
                  "trim_error": {"e": trim_lsb["error"], "o": trim_lsb["error"]}},
        "h1_settled": lane["settled"],
        "noise_v_rms": noise(lane["integration"]),
        "trim_reach_v": common_reach(reach),
        "slicer_point_v": {path: {"data": points["data_nominal"], "error": points["error_nominal"]}
                           for path in "eo"},
    }
    extra = {"summer_cm_v": cm, "level_pol_ratio": max(level_ratio.values(), key=lambda ratio: abs(ratio + 1)), "gm_input_s": gm["gm_input"],
             "gm_others_s": gm["gm_others"], "integration_s": lane["integration"], "pmos_vth_v": found["pmos_vth"],
             "step_drift": max(drift.values()), "trim_points": points,
             "cpu_front_s": cpu_front, "cpu_loop_s": cpu_loop,
             "cpu_slicer_s": cpu_seconds() - cpu_start - cpu_front - cpu_loop, "slicer_cached": int(slicer_cached),
             "threshold_gain": (points[f"error_{TRIM_CENTRE}"] - points[f"data_{TRIM_CENTRE}"])
             / (SLICER_LEVEL * lsb["level"]["e"])}

    # The step responses and DAC steps do not depend on the rate, and the
    # slicer bench's clock rises once a run, so only the loop's figures change.
    fast = timing["fast"]
    extra["fast"] = dict(result, generator=f"{GENERATOR} (corner {corner.name}, {FAST_RATE / 1e9:g} Gb/s)",
                         ui_s=FAST_UI, skew_s=FAST_SKEW, insertion_s=fast["insertion"],
                         h1_settled=fast["settled"], noise_v_rms=noise(fast["integration"]))
    extra["fast_integration_s"] = fast["integration"]
    result["cpu_s"] = extra["fast"]["cpu_s"] = cpu_seconds() - cpu_start
    return result, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="parameter file to write (JSON), relative to $SIGNOFF_DIR")
    parser.add_argument("--fast", type=Path, help=f"parameter file at {FAST_RATE / 1e9:g} Gb/s to write as well")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        params, checks = characterise_with_checks(corner)
        (corner.folder / args.output).write_text(json.dumps(params, indent=1) + "\n")
        if args.fast:
            (corner.folder / args.fast).write_text(json.dumps(checks["fast"], indent=1) + "\n")
    except (LaneError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures(params, checks).items():
        print(f"{name} = {value:.6g}")
    return 0


def figures(params, checks):
    """The printed figures, in the units their names give."""
    result = {}
    for path in "eo":
        result[f"insertion_{path}_ps"] = params["insertion_s"][path] * 1e12
        result[f"aperture_{path}_ps"] = params["aperture_s"][path] * 1e12
        result[f"h1_settled_{path}"] = params["h1_settled"][path]
        for name, value in params["lsb_v"].items():
            result[f"lsb_{name}_{path}_mv"] = value[path] * 1e3
    victim = np.asarray(params["step"]["victim_v"])
    pulse = pulse_response(victim, params["step"]["dt_s"], params["ui_s"])
    result["victim_step_final_mv"] = victim[-1] * 1e3
    result["pulse_peak_mv"] = float(np.max(pulse)) * 1e3
    result["pulse_peak_ps"] = float(np.argmax(pulse)) * params["step"]["dt_s"] * 1e12
    for name in ("a1", "a2"):
        response = np.asarray(params["step"][f"{name}_v"])
        result[f"{name}_step_peak_mv"] = response[np.argmax(np.abs(response))] * 1e3
    result["y0_mv"] = params["y0_v"] * 1e3
    for name, value in params["noise_v_rms"].items():
        result[f"noise_{name}_mv_rms"] = value * 1e3
    result["trim_reach_low_mv"] = params["trim_reach_v"]["low"] * 1e3
    result["trim_reach_high_mv"] = params["trim_reach_v"]["high"] * 1e3
    result["summer_cm_v"] = checks["summer_cm_v"]
    result["level_pol_ratio"] = checks["level_pol_ratio"]
    result["slicer_gm_input_us"] = checks["gm_input_s"] * 1e6
    result["slicer_gm_others_us"] = checks["gm_others_s"] * 1e6
    result["slicer_integration_ps"] = checks["integration_s"] * 1e12
    result["slicer_pmos_vth_v"] = checks["pmos_vth_v"]
    result["step_tail_drift_pct"] = checks["step_drift"] * 100
    result["error_threshold_gain"] = checks["threshold_gain"]
    for kind in ("data", "error"):
        result[f"slicer_point_{kind}_mv"] = params["slicer_point_v"]["e"][kind] * 1e3
    fast = checks["fast"]
    for path in "eo":
        result[f"insertion_{path}_14g_ps"] = fast["insertion_s"][path] * 1e12
        result[f"h1_settled_{path}_14g"] = fast["h1_settled"][path]
    result["slicer_integration_14g_ps"] = checks["fast_integration_s"] * 1e12
    result["noise_slicer_14g_mv_rms"] = fast["noise_v_rms"]["slicer"] * 1e3
    for stage in ("front", "loop", "slicer"):
        result[f"cpu_{stage}_s"] = checks[f"cpu_{stage}_s"]
    result["cpu_s"] = params["cpu_s"]
    return result


if __name__ == "__main__":
    sys.exit(main())
