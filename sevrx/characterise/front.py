"""Front-end deck of the characterisation: DAC probes, step responses and noise."""

import numpy as np

from sevrx import tx
from sevrx.characterise.receiver import (OUTPUT_STEP, PATH_SOURCES, CharacteriseError, check_solver, code_levels,
                                         deck_header, receiver_lines)
from sevrx.characterise import responses
from sevrx.sim import link
from sevrx.sim.codes import CODE_PINS
from sevrx.sim.constants import TAP_TOP
from sevrx.sim.deck import operating_point, read_figures, read_run, run_deck, with_nodeset

# transmitter step, +250 mV into 100 ohm
TX_EDGE = 20e-12
TX_LEVEL = 0.5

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
# settling after the probes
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

# probes and steps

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
        for pin in CODE_PINS:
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
    lines = deck_header(corner, "front end steps and DAC steps", PATH_SOURCES + link.SOURCES, wires)
    lines += receiver_lines(corner)
    lines += phase_sources(corner, phases, PHASE_LENGTH)

    # one clock pulse, second phase
    vdd = corner.vdd
    rise = PHASE_LENGTH + 20e-12
    pulse = "PWL(0 0 {0:.4f}p 0 {1:.4f}p {4:.4f} {2:.4f}p {4:.4f} {3:.4f}p 0)".format(
        rise * 1e12, (rise + 15e-12) * 1e12, (rise + 45e-12) * 1e12, (rise + 60e-12) * 1e12, vdd)
    lines += [f"Vcke ck_e 0 {pulse}", f"Vcko ck_o 0 {pulse}"]

    # transmitters at rest through the op
    drives = {"v": step_points(starts["victim"]), "a1": step_points(starts["a1"]), "a2": step_points(starts["a2"])}
    lines += link.link_lines(drives, ac_victim=True)
    # KLU breaks .noise, so the noise run needs the Sparse solver
    lines += [".option rshunt=1e9", ".option sparse"]

    # steps, then noise at the operating point
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {t_stop:.4e} 0 {STEP_MAX_TIME_STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(FRONT_NODES),
              f"noise v(xpe.sum_p, xpe.sum_n) vtxv_p dec {NOISE_POINTS} {NOISE_START:.0e} {NOISE_STOP:.0e}",
              "print onoise_total", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", phases, starts, t_stop




def measure_front(corner, wires=1.0):
    """DAC LSBs, summer common mode, y0, the three step responses and the front end's noise."""
    vdd = corner.vdd

    # run
    text, phases, starts, t_stop = front_deck(corner, "front.dat", wires)
    log = run_deck(corner, with_nodeset(text, operating_point(corner, text, "front_op")), "front")
    check_solver(log)
    front_noise = read_figures(log, ["onoise_total"])["onoise_total"]
    data = read_run(corner.folder / "front.dat", FRONT_NODES, t_stop)
    time = data["time"]

    def means(expression):
        return dict(zip([tag for tag, _ in phases],
                        responses.phase_means(time, expression, len(phases), PHASE_LENGTH, PHASE_TAIL)))

    # DAC steps and common mode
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
            lsb[name][path] = responses.fit_lsb(PROBE_CODES, [output[f"{name}_{code}"] for code in PROBE_CODES])
        reading = {setting: threshold[tag] for setting, tag in level_readings().items()}
        low, high, negative = (reading[setting] for setting in LEVEL_SETTINGS)
        lsb["level"][path] = responses.fit_lsb([code for code, _ in LEVEL_SETTINGS[:2]], [low, high])
        level_ratio[path] = negative / high
        if not negative * high < 0:
            raise CharacteriseError(f"path {path} threshold does not change sign with pol")
        common_mode[path] = (data[f"v(xp{path}.sum_p)"][0] + data[f"v(xp{path}.sum_n)"][0]) / 2
    y0 = float(means(summer["e"])["base"])

    # step responses
    steps = {name: responses.step_response(time, summer["e"], starts[name], window, quiet=STEP_QUIET)
             for name, window in STEP_WINDOWS}
    scale = abs(float(steps["victim"][-1]))

    # A step that still moves at its end would leak into the next one, so each
    # tail is held against the victim's settled step.
    drift = {}
    for name, window in STEP_WINDOWS:
        drift[name] = responses.tail_drift(steps[name], scale)
        first = int(round(STEP_QUIET / OUTPUT_STEP))
        early = steps[name][first:first + int(round(ARRIVAL_CHECK / OUTPUT_STEP))]
        if np.max(np.abs(early)) > 0.01 * scale:
            raise CharacteriseError(f"the {name} step arrives within {ARRIVAL_CHECK * 1e12:.0f} ps of its quiet time")
        other = responses.step_response(time, summer["o"], starts[name], window, quiet=STEP_QUIET)
        if np.max(np.abs(other - steps[name])) > 0.01 * scale:
            raise CharacteriseError(f"the {name} step differs between the two summers")
        if drift[name] > (LAST_STEP_SHARE if name == STEP_WINDOWS[-1][0] else SETTLED_SHARE):
            raise CharacteriseError(f"the {name} step still moves by {drift[name]:.2%} of the victim step at its end")

    return {"lsb": lsb, "common_mode": common_mode, "level_ratio": level_ratio, "y0": y0, "steps": steps,
            "drift": drift, "noise": front_noise}
