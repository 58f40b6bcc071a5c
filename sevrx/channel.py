"""Coupled three-lane channel model channel3: element values, netlist and response.

The victim pair runs between aggressor pairs a1 and a2, and the adjacent legs
of neighbouring lanes are coupled. Each leg is a ladder of RLGC sections with
skin (parallel R-L) and dielectric (series R-C) branches, then a lossless T
line for the bulk delay and a 10 nF coupling capacitor. The element values
below were fitted on the analytic response in this module (--fit repeats the
fit), and the ngspice benches check the netlist against it.
"""

import argparse
import re
import subprocess
from pathlib import Path

import numpy as np

SECTIONS = 10
BULK_DELAY = 0.6e-9
COUPLING_CAP = 10e-9
REFERENCE = 50.0

TARGET_LOSS_DB = 15.0
TARGET_FEXT_BELOW_DB = 30.0
TARGET_FREQ = 6e9
SKIN_SHARE = 0.4

# Per-leg totals over the whole ladder. The flat part of the loss is a shunt
# conductance rather than a series resistor, which would cost a node in every
# section. The coupling capacitors block DC anyway.
L_LINE = 4.36351e-09
C_LINE = 2.15280e-12
G_FLAT = 2.37533e-03
SKIN = ((13.9206, 1.61252e8), (318.783, 1.10823e10))
DIELECTRIC = ((1.73121e-02, 1.03524e9), (1.68143e-02, 3.53055e9))
K_INDUCTIVE = 0.155226
K_CAPACITIVE = 0.0776129

LEGS = ("a1_p", "a1_n", "v_p", "v_n", "a2_p", "a2_n")
LANES = ("a1", "v", "a2")
NEIGHBOURS = ((1, 2), (3, 4))
PORTS = ("vt_p vt_n a1t_p a1t_n a2t_p a2t_n "
         "vr_p vr_n a1r_p a1r_n a2r_p a2r_n vss").split()


def values():
    return dict(l_line=L_LINE, c_line=C_LINE, g_flat=G_FLAT, skin=SKIN,
                dielectric=DIELECTRIC, k_inductive=K_INDUCTIVE,
                k_capacitive=K_CAPACITIVE)


def target_loss_db(freq):
    ratio = np.asarray(freq) / TARGET_FREQ
    return TARGET_LOSS_DB * (SKIN_SHARE * np.sqrt(ratio) + (1 - SKIN_SHARE) * ratio)


def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


def abcd(freq, model, legs):
    s = 2j * np.pi * np.asarray(freq, dtype=float)[:, None, None]
    eye = np.eye(legs)[None]

    # per-leg branches
    z = s * model["l_line"]
    for resistance, corner in model["skin"]:
        inductance = resistance / (2 * np.pi * corner)
        z = z + resistance * s * inductance / (resistance + s * inductance)
    y = s * model["c_line"] + model["g_flat"]
    for conductance, corner in model["dielectric"]:
        capacitance = conductance / (2 * np.pi * corner)
        y = y + s * capacitance / (1 + s * capacitance / conductance)
    z_matrix = z * eye
    y_matrix = y * eye

    # neighbouring legs of adjacent lanes
    if legs == 6:
        mutual_l = s[:, :, 0] * model["k_inductive"] * model["l_line"]
        mutual_c = s[:, :, 0] * model["k_capacitive"] * model["c_line"]
        for first, second in NEIGHBOURS:
            z_matrix[:, first, second] = z_matrix[:, second, first] = mutual_l[:, 0]
            for leg in (first, second):
                y_matrix[:, leg, leg] += mutual_c[:, 0]
            y_matrix[:, first, second] = y_matrix[:, second, first] = -mutual_c[:, 0]

    # pi section, ladder, T line and coupling capacitor as ABCD blocks
    ones = np.broadcast_to(eye, z_matrix.shape)
    zeros = np.zeros_like(z_matrix)
    z_matrix = z_matrix / SECTIONS
    y_matrix = y_matrix / SECTIONS
    half_shunt = np.block([[ones, zeros], [y_matrix / 2, ones]])
    series = np.block([[ones, z_matrix], [zeros, ones]])
    ladder = np.linalg.matrix_power(chain(half_shunt, series, half_shunt), SECTIONS)
    theta = (s / 1j) * BULK_DELAY
    line = np.block([[np.cos(theta) * ones, 1j * REFERENCE * np.sin(theta) * ones],
                     [1j * np.sin(theta) / REFERENCE * ones, np.cos(theta) * ones]])
    capacitor = np.block([[ones, ones / (s * COUPLING_CAP)], [zeros, ones]])
    return chain(ladder, line, capacitor)


def transfer(freq, model=None, legs=6):
    """Receive-end leg voltages per volt of open-circuit source, 50 ohm at both ends.

    Returns an array (frequency, receive leg, source leg). With legs=1 a
    single uncoupled leg is computed.
    """
    total = abcd(freq, model or values(), legs)
    a = total[:, :legs, :legs]
    b = total[:, :legs, legs:]
    c = total[:, legs:, :legs]
    d = total[:, legs:, legs:]
    return np.linalg.inv(a + b / REFERENCE + REFERENCE * c + d)


def sdd21(freq, drive="v", sense="v", model=None):
    """Mixed-mode transfer from lane `drive` to lane `sense`, 100 ohm reference."""
    h = transfer(freq, model)
    source = np.zeros(6)
    source[2 * LANES.index(drive)] = 0.5
    source[2 * LANES.index(drive) + 1] = -0.5
    received = h @ source
    index = 2 * LANES.index(sense)
    return 2 * (received[:, index] - received[:, index + 1])


def input_reflection(freq, model=None):
    total = abcd(freq, model or values(), 1)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    impedance = (a * REFERENCE + b) / (c * REFERENCE + d)
    return (impedance - REFERENCE) / (impedance + REFERENCE)


def fit_loss(start):
    """Fit the per-leg values to target_loss_db() from 50 MHz to 12 GHz.

    The coupling of `start` is kept. The return loss of one leg is held
    below -18 dB on the way.
    """
    from scipy.optimize import least_squares

    freq = np.linspace(0.05e9, 12e9, 120)
    names = ("l_line", "c_line", "g_flat")

    def unpack(x):
        model = dict(start)
        model.update(zip(names, np.exp(x[:3])))
        model["skin"] = tuple(zip(np.exp(x[3:7:2]), np.exp(x[4:8:2])))
        model["dielectric"] = tuple(zip(np.exp(x[7:11:2]), np.exp(x[8:12:2])))
        return model

    def residual(x):
        model = unpack(x)
        loss_error = -20 * np.log10(np.abs(sdd21(freq, model=model))) - target_loss_db(freq)
        reflection = np.abs(input_reflection(freq, model))
        excess = np.maximum(20 * np.log10(reflection) + 18, 0) * 0.3
        return np.concatenate([loss_error, excess])

    x0 = np.log([start["l_line"], start["c_line"], start["g_flat"],
                 *np.ravel(start["skin"]), *np.ravel(start["dielectric"])])
    solution = least_squares(residual, x0)
    return unpack(solution.x)


def fit_crosstalk(model):
    """Set the coupling so that FEXT at 6 GHz sits TARGET_FEXT_BELOW_DB under the through path.

    The capacitive coupling is held at half the inductive one, as in a
    microstrip, so that the far-end terms do not cancel.
    """
    from scipy.optimize import brentq

    def below(k):
        trial = dict(model, k_inductive=k, k_capacitive=k / 2)
        freq = np.array([TARGET_FREQ])
        through = np.abs(sdd21(freq, "v", "v", trial))[0]
        fext = np.abs(sdd21(freq, "a1", "v", trial))[0]
        return 20 * np.log10(through / fext) - TARGET_FEXT_BELOW_DB

    k = brentq(below, 1e-3, 0.3, xtol=1e-6)
    return dict(model, k_inductive=k, k_capacitive=k / 2)


def fit(rounds=3):
    model = values()
    for _ in range(rounds):
        model = fit_crosstalk(fit_loss(model))
    return model


def read_raw(path):
    """Plots of a binary ngspice raw file, each a dict of vectors by name."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise ValueError(f"{path}: no binary section after byte {position}")
        header = data[position:end].decode(errors="replace").splitlines()
        position = end + len(b"Binary:\n")
        fields, names = {}, []
        for row, line in enumerate(header):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            if key.strip().lower() == "variables":
                names = [entry.split()[1] for entry in header[row + 1:] if entry.strip()]
                break
        points = int(fields["no. points"])
        if len(names) != int(fields["no. variables"]):
            raise ValueError(f"{path}: variable list does not match its count")
        width = 2 if "complex" in fields.get("flags", "") else 1
        size = points * len(names) * width
        if position + 8 * size > len(data):
            raise ValueError(f"{path}: truncated data in plot {fields.get('plotname')}")
        samples = np.frombuffer(data, dtype="<f8", count=size, offset=position)
        position += 8 * size
        if width == 2:
            samples = samples[0::2] + 1j * samples[1::2]
        samples = samples.reshape(points, len(names))
        plot = {name.lower(): samples[:, column] for column, name in enumerate(names)}
        plot["plotname"] = fields.get("plotname", "")
        plots.append(plot)
    return plots


def run_ngspice(deck, cwd, raw=None):
    """Run one batch deck and return its output, raising on any ngspice error."""
    command = ["ngspice", "-b"] + (["-r", str(raw)] if raw else []) + [str(deck)]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b|failed|aborted|timestep too small", line, re.I)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice on {deck} failed:\n" + "\n".join(problems or output.splitlines()[-20:]))
    return output


def measures(output):
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def trapezoid_spectrum(freq, width, t_edge):
    """Spectrum of a unit pulse that rises over t_edge from t = 0 and falls over t_edge from t = width."""
    freq = np.asarray(freq, dtype=float)
    return (width * np.sinc(freq * width) * np.sinc(freq * t_edge)
            * np.exp(-1j * np.pi * freq * (width + t_edge)))


def pulse_response(freq, response, width, t_edge, amplitude=1.0, step=0.5e-12):
    """Pulse response from a sampled transfer function, by inverse FFT.

    `freq` must be a uniform grid that starts at 0 or at its own spacing. The
    response is taken as zero above the last frequency, and the result is
    periodic in 1 / spacing.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 8:
        raise ValueError("freq and response must be 1-D arrays of the same length (8 points or more)")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("freq and response must be finite")
    spacing = freq[1] - freq[0]
    if spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ValueError("freq must be uniformly spaced and rising")
    if np.isclose(freq[0], spacing, rtol=1e-6):
        freq = np.concatenate([[0.0], freq])
        response = np.concatenate([[response[0]], response])
    elif not np.isclose(freq[0], 0.0, atol=spacing * 1e-6):
        raise ValueError("freq must start at 0 or at its own spacing")

    count = int(round(1.0 / (spacing * step)))
    count += count % 2
    bins = count // 2 + 1
    if bins < freq.size:
        raise ValueError("step is too coarse for the frequency range")
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[:freq.size] = response * trapezoid_spectrum(freq, width, t_edge)
    time = np.arange(count) / (count * spacing)
    return time, amplitude * np.fft.irfft(spectrum, count) * count * spacing


def cursors(time, values, ui, before=1, after=3):
    """Cursor values h[-before] .. h[after], h0 being the peak of the pulse response."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise ValueError("time and values must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time and values must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be rising")
    peak = time[np.argmax(values)]
    instants = peak + ui * np.arange(-before, after + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the cursors fall outside the waveform")
    return peak, np.interp(instants, time, values)


def number(value):
    return f"{value:.6g}"


def netlist(model=None):
    model = model or values()
    count = SECTIONS
    lines = [f"* channel3, written by python3 -m sevrx.channel: {count} coupled RLGC sections "
             f"per leg, {BULK_DELAY * 1e9:g} ns bulk delay, {COUPLING_CAP * 1e9:g} nF coupling",
             f".subckt channel3 {' '.join(PORTS)}"]

    def node(leg, index):
        lane, side = leg.split("_")
        if index == 0:
            return f"{lane}t_{side}"
        return f"{leg}_{index}"

    # series branches and their coupling
    for leg in LEGS:
        for index in range(1, count + 1):
            left, right = node(leg, index - 1), node(leg, index)
            skin_1, skin_2 = f"{leg}_{index}s1", f"{leg}_{index}s2"
            lines.append(f"l{leg}_{index} {left} {skin_1} {number(model['l_line'] / count)}")
            for branch, (first, second) in enumerate(((skin_1, skin_2), (skin_2, right)), 1):
                resistance, corner = model["skin"][branch - 1]
                inductance = resistance / (2 * np.pi * corner)
                lines.append(f"rs{branch}{leg}_{index} {first} {second} {number(resistance / count)}")
                lines.append(f"ls{branch}{leg}_{index} {first} {second} {number(inductance / count)}")
        lines.append("")
    for index in range(1, count + 1):
        for first, second in NEIGHBOURS:
            lines.append(f"k{LEGS[first]}_{LEGS[second]}_{index} l{LEGS[first]}_{index} "
                         f"l{LEGS[second]}_{index} {number(model['k_inductive'])}")
    lines.append("")

    # shunt branches, half weight at both ends of the ladder
    for index in range(count + 1):
        weight = (0.5 if index in (0, count) else 1.0) / count
        for leg in LEGS:
            here = node(leg, index)
            lines.append(f"c{leg}_{index} {here} vss {number(model['c_line'] * weight)}")
            lines.append(f"rg{leg}_{index} {here} vss {number(1 / (model['g_flat'] * weight))}")
            for branch, (conductance, corner) in enumerate(model["dielectric"], 1):
                middle = f"{leg}_{index}d{branch}"
                capacitance = conductance / (2 * np.pi * corner)
                lines.append(f"rd{branch}{leg}_{index} {here} {middle} {number(1 / (conductance * weight))}")
                lines.append(f"cd{branch}{leg}_{index} {middle} vss {number(capacitance * weight)}")
        for first, second in NEIGHBOURS:
            lines.append(f"cm{LEGS[first]}_{LEGS[second]}_{index} {node(LEGS[first], index)} "
                         f"{node(LEGS[second], index)} "
                         f"{number(model['k_capacitive'] * model['c_line'] * weight)}")
        lines.append("")

    # bulk delay and coupling capacitors
    for leg in LEGS:
        lane, side = leg.split("_")
        lines.append(f"t{leg} {node(leg, count)} vss {leg}_t vss z0={number(REFERENCE)} "
                     f"td={number(BULK_DELAY)} rel=10")
        lines.append(f"cc{leg} {leg}_t {lane}r_{side} {number(COUPLING_CAP)}")
    lines.append(".ends channel3")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.channel")
    parser.add_argument("output", nargs="?", help="netlist to write")
    parser.add_argument("--fit", action="store_true", help="refit the element values and print them")
    args = parser.parse_args(argv)
    if args.fit:
        for key, value in fit().items():
            text = " ".join(number(item) for item in np.ravel(value))
            print(f"{key} = {text}")
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(netlist())
    elif not args.fit:
        parser.error("give an output netlist or --fit")


if __name__ == "__main__":
    main()
