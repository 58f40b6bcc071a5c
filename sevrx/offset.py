"""Offset bench: slicer offsets of the lane under fixed DELVTRAND seeds, before and after trim.

Every device of rx_term, ctle, bias, both summers with their tap DACs and the
four slicers gets its own DELVTRAND draw (10 mV sigma) from a fixed seed. The
deck is the lane without its demux, with cal asserted and the transmitter
sending through the channel. ngspice runs in pipe mode, and this module steps
the codes between clock cycles (stop, alter, resume), so the trim and every
search runs on the transistors one decision per clock cycle.

The stimulus of every residual is the path's own offset DAC. A decision at
offset code O tells on which side of the slicer's switching point the summer
output lay at that sampling instant, and the summer output is read just
before the slicer's clock edge. A slicer's residual is its switching point less the
summer output at the path's offset code with the taps idle (the cal zero).
With h1 and h2 at code 32 the taps follow the latches, so the cal zero is the
part of the summer output that does not follow the decisions, fitted over
the samples. No source stands between the blocks.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sevrx import prbs, tx
from sevrx.sim.constants import CLOCK_EDGE, SKEW, STEP, UI
from sevrx.sim.deck import Corner, SimError, clock_points

ROOT = Path(__file__).resolve().parent.parent

SIGMA = 0.010
SEEDS = tuple(range(1, 9))
MISMATCHED = ("rx_term", "ctle", "bias", "summer", "tap_dac", "slicer")

TRIM_BITS = 6
TRIM_CENTRE = 32
TRIM_TOP = 2 ** TRIM_BITS - 1
OFFSET_TOP = 63
TAP_MID = 32
RAIL_STEP = 16

PERIOD = 2 * UI
# a decision is read this long after its clock edge, when the latch has settled
READ_DELAY = 65e-12
READ_LATEST = 125e-12
LOOK_AHEAD = 8e-12
FIRST_STOP = 0.05e-9
# first guess of the clock insertion to the slicers, which each sample then measures
INSERTION = 20e-12

# searches stop once a bracket is this many offset LSBs wide, or after this many probes
BRACKET_LSB = 1.5
PROBES = 8
# offset codes a helping path stays away from its own switching point
HELPER_CODES = 6
# largest step a search takes outward from a one-sided bracket
SPREAD_TOP = 8e-3
SLICERS = ("data", "error")
PATHS = ("e", "o")


class OffsetError(RuntimeError):
    pass


# mismatch

def subcircuits(text):
    """Subcircuit blocks of a netlist as {name: (ports, lines)}, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise OffsetError(f"garbled .subckt line: {line.strip()}")
            current = (words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise OffsetError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise OffsetError(f"subcircuit {current[0]} has no .ends")
    return found


def draw(seed, instance, device, sigma=SIGMA):
    """One device's DELVTRAND: the same seed, instance and device always give the same value."""
    key = zlib.crc32(f"{instance}/{device}".encode())
    return float(sigma * np.random.default_rng([seed, key]).standard_normal())


def mismatched_copy(blocks, cell, instance, seed, sigma=SIGMA):
    """Subcircuit text of cell renamed to instance, with DELVTRAND on every BSIM-CMG device."""
    if cell not in blocks:
        raise OffsetError(f"the netlist has no subcircuit {cell}")
    ports, lines = blocks[cell]
    out = [f".subckt {instance} {' '.join(ports)}"]
    devices = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Nn" and not re.search(r"delvtrand", line, re.I):
            line = f"{line.rstrip()} delvtrand={draw(seed, instance, words[0], sigma):.6e}"
            devices += 1
        out.append(line)
    if devices == 0:
        raise OffsetError(f"subcircuit {cell} has no device to mismatch")
    out.append(f".ends {instance}")
    return "\n".join(out), devices


def path_text(path, rx_path):
    """rx_path as rx_path_<path>, every mismatched cell renamed to its own copy."""
    blocks = subcircuits(rx_path)
    if "rx_path" not in blocks:
        raise OffsetError("spice/rx_path.sp has no subcircuit rx_path")
    ports, lines = blocks["rx_path"]
    out = [f".subckt rx_path_{path} {' '.join(ports)}"]
    copies = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] in MISMATCHED:
            copy = f"{words[-1]}_{path}_{words[0][1:].lower()}"
            copies[copy] = words[-1]
            line = " ".join(words[:-1] + [copy])
        out.append(line)
    out.append(f".ends rx_path_{path}")
    return "\n".join(out), copies


# searches

def sar_probe(code, bit):
    return code | (1 << bit)


@dataclass
class TrimSearch:
    """The logic's trim as a bisection over the trim code.

    A decision of +1 (summer output above the switching point) asks for a
    higher code, because a higher code raises the switching point. The search
    ends on the highest code that still decided +1, so the switching point
    lies between that code and the next. rail is +1 or -1 when the code is
    pinned at 63 or 0 with the decisions still one-sided.
    """
    bits: int = TRIM_BITS
    code: int = 0
    bit: int = TRIM_BITS - 1
    rail: int = 0
    done: bool = False
    checking_zero: bool = False

    def probe(self):
        if self.checking_zero:
            return 0
        return sar_probe(self.code, self.bit)

    def update(self, decision):
        if decision not in (1, -1):
            raise OffsetError(f"decision {decision} is not +1 or -1")
        probe = self.probe()
        if self.checking_zero:
            self.rail = -1 if decision < 0 else 0
            self.done = True
            return
        if decision > 0:
            self.code = probe
        if self.bit == 0:
            top = 2 ** self.bits - 1
            if self.code == top:
                self.rail = 1
                self.done = True
            elif self.code == 0:
                self.checking_zero = True
            else:
                self.done = True
        else:
            self.bit -= 1


@dataclass
class Bracket:
    """Switching point of one slicer from (summer output, decision) pairs."""
    below: float = -np.inf
    above: float = np.inf
    samples: list = field(default_factory=list)

    def add(self, value, decision):
        if decision not in (1, -1) or not np.isfinite(value):
            raise OffsetError(f"sample {value} with decision {decision} is not usable")
        self.samples.append((value, decision))
        if decision > 0:
            self.above = min(self.above, value)
        else:
            self.below = max(self.below, value)

    def closed(self):
        return np.isfinite(self.below) and np.isfinite(self.above)

    def width(self):
        return self.above - self.below

    def point(self):
        """Switching point: the middle of the bracket, or the middle of the overlap when decisions disagree."""
        if not self.closed():
            raise OffsetError("the switching point was not bracketed")
        return 0.5 * (self.below + self.above)

    def target(self, guess, spread):
        """Summer output to probe next: the middle when closed, otherwise a widening step outward."""
        if self.closed():
            return self.point()
        if np.isfinite(self.above):
            return self.above - spread
        if np.isfinite(self.below):
            return self.below + spread
        return guess


def offset_code(reference, lsb, target):
    """Offset code that puts the summer output nearest target; a positive code lowers the output."""
    if not lsb > 0:
        raise OffsetError(f"offset LSB {lsb} is not positive")
    return int(np.clip(np.round((reference - target) / lsb), -OFFSET_TOP, OFFSET_TOP))


def nearer(residual_low, residual_high):
    """True when the upper of the last two trim codes leaves the smaller residual."""
    return abs(residual_high) < abs(residual_low)


def data_after_loop(data_residual, error_residual, offset_lsb):
    """The data slicer's offset once the offset loop has centred the error slicer."""
    return abs(data_residual - error_residual) + abs(offset_lsb)


def worst(values):
    """The entry with the largest magnitude, as (key, value)."""
    if not values:
        raise OffsetError("no residual to judge")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def fit_reference(samples, offset, lsb=None):
    """Summer output at the offset code offset, with the part that follows the latches fitted out.

    samples: (value, offset code, h1 state, h2 state) with states +1 or -1 and
    0 where the tap is idle. The offset LSB is fitted too unless it is given.
    Returns (reference, offset LSB).
    """
    rows = np.array(samples, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise OffsetError("the cal zero needs at least three complete samples")
    values = rows[:, 0].copy()
    columns = [np.ones(len(rows))]
    if lsb is None:
        columns.append(-(rows[:, 1] - offset))
    else:
        values += lsb * (rows[:, 1] - offset)
    for index in (2, 3):
        states = rows[:, index]
        if np.any(states != 0) and np.ptp(states) == 0:
            raise OffsetError("a tap state never changed, so the cal zero cannot be told from the tap")
        # h1 and h2 can move in lock step; then one column carries both
        if np.ptp(states) > 0 and np.linalg.matrix_rank(np.stack(columns + [states], 1)) == len(columns) + 1:
            columns.append(states)
    matrix = np.stack(columns, 1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise OffsetError("the samples do not separate the offset code from the cal zero")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(solution[0]), float(lsb if lsb is not None else solution[1])


# deck

CODE_FIELDS = {
    "h1": ["h1c%d" % bit for bit in range(6)] + ["h1s"],
    "h2": ["h2c%d" % bit for bit in range(6)] + ["h2s"],
    "offset": ["oc%d" % bit for bit in range(6)] + ["os"],
    "level": ["lc%d" % bit for bit in range(7)] + ["pol"],
    "trim_data": ["td%d" % bit for bit in range(TRIM_BITS)],
    "trim_error": ["te%d" % bit for bit in range(TRIM_BITS)],
}


def pin_levels(field_name, code):
    """Logic levels of one code's pins, in CODE_FIELDS order."""
    if field_name in ("h1", "h2", "offset"):
        if abs(code) > 63:
            raise OffsetError(f"{field_name} code {code} is out of range")
        return [(abs(code) >> bit) & 1 for bit in range(6)] + [int(code < 0)]
    if field_name == "level":
        return [(code >> bit) & 1 for bit in range(7)] + [0]
    if not 0 <= code <= TRIM_TOP:
        raise OffsetError(f"{field_name} code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def initial_codes():
    return {path: {"h1": 0, "h2": 0, "offset": 0, "level": 0, "trim_data": TRIM_CENTRE, "trim_error": TRIM_CENTRE}
            for path in PATHS}


def deck_text(corner, seed, netlist, rx_path, t_clock, t_stop):
    """The whole deck of one seed: front end, both paths, clocks, transmitters and channel."""
    blocks = subcircuits(netlist)
    copies = {"rx_term_m": "rx_term", "ctle_m": "ctle", "bias_m": "bias"}
    paths = []
    for path in PATHS:
        text, found = path_text(path, rx_path)
        paths.append(text)
        copies.update(found)
    lines = [f"* sevrx offset bench at {corner.name}, seed {seed}", f".include {corner.header}",
             ".param wires=1", f".include {corner.netlist}",
             f".include {ROOT / 'build/channel3.sp'}", f".include {ROOT / 'bench/tx_model.sp'}"]
    devices = 0
    for copy, cell in sorted(copies.items()):
        text, count = mismatched_copy(blocks, cell, copy, seed)
        lines.append(text)
        devices += count
    lines += paths

    # supplies, bias current, cal asserted
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u", f"Vcal cal 0 {corner.vdd}"]

    # transmitters and channel; the victim keeps sending while cal isolates the CTLE
    count = int(np.ceil(t_stop / UI)) + 4
    patterns = {"v": prbs.prbs(7, count, 1), "a1": prbs.prbs(7, count, 37), "a2": prbs.prbs(9, count, 101)}
    for name, bits in patterns.items():
        points = tx.pwl_points(bits, UI, 0.2e-9)
        lines.append(f"Vtx{name}_p src{name}_p 0 PWL(\n{tx.pwl_text(points, 0.5)} )")
        lines.append(f"Vtx{name}_n src{name}_n 0 PWL(\n{tx.pwl_text(points, -0.5)} )")
        lines.append(f"Xtx{name} src{name}_p src{name}_n tx{name}_p tx{name}_n 0 tx_model")
    lines.append("Xch txv_p txv_n txa1_p txa1_n txa2_p txa2_n rxv_p rxv_n rxa1_p rxa1_n rxa2_p rxa2_n 0 channel3")
    for name in ("a1", "a2"):
        for leg in ("p", "n"):
            lines += [f"Rt{name}{leg} rx{name}_{leg} vterm 50", f"Ct{name}{leg} rx{name}_{leg} 0 150f"]
    lines.append("Vterm vterm 0 0.5")

    # bench clock through 50 ohm
    for leg, delay, invert in (("p", 0.0, False), ("n", SKEW, True)):
        points = clock_points(t_clock, t_stop, corner.vdd, None, delay, invert)
        lines.append(f"Vck{leg} ck{leg}_src 0 PWL(\n{tx.pwl_text(points, 1.0)} )")
    lines += ["Rckp ckp_src cki_p 50", "Rckn ckn_src cki_n 50"]

    # front end and clocks
    lines += ["xpad rxv_p rxv_n 0 rx_pad", "xterm rxv_p rxv_n in_p in_n cal supply 0 rx_term_m",
              "xctle in_p in_n eq_p eq_n vb_ctle supply 0 ctle_m",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias_m",
              "xclk cki_p cki_n ck_e ck_o supply 0 clkbuf"]

    # static codes, one source a pin so that each can be altered
    codes = initial_codes()
    for path in PATHS:
        for name, pins in CODE_FIELDS.items():
            for pin, level in zip(pins, pin_levels(name, codes[path][name])):
                lines.append(f"V{pin}_{path} {pin}_{path} 0 {corner.vdd * level:.4f}")

    def port_list(path):
        return " ".join(f"{pin}_{path}" for name in CODE_FIELDS for pin in CODE_FIELDS[name])

    lines.append(f"xpe eq_p eq_n ck_e qo_h1 qo_h1b qe_h1 qe_h1b d_e e_e {port_list('e')} "
                 "vb_sum vb_tap vcm_ref supply 0 rx_path_e")
    lines.append(f"xpo eq_p eq_n ck_o qe_h1 qe_h1b qo_h1 qo_h1b d_o e_o {port_list('o')} "
                 "vb_sum vb_tap vcm_ref supply 0 rx_path_o")

    # wires and local nets as in rx_lane; the demux inputs are replaced by their load
    for node in ("qe_h1", "qe_h1b", "qo_h1", "qo_h1b"):
        lines.append(f"Cw{node} {node} 0 {{2f*cfac}}")
    for node, size in (("in_p", 0.15), ("in_n", 0.15), ("eq_p", 0.5), ("eq_n", 0.5), ("ck_e", 0.5), ("ck_o", 0.5),
                       ("vb_ctle", 0.15), ("vb_sum", 0.15), ("vb_tap", 0.15), ("vcm_ref", 0.15)):
        lines.append(f"Cn{node} {node} 0 {{{size}f*cfac}}")
    for node in ("d_e", "e_e", "d_o", "e_o"):
        lines.append(f"Cload{node} {node} 0 {{1.15f*cfac}}")
    lines.append(".option rshunt=1e9 klu")
    lines.append(".end")
    return "\n".join(lines) + "\n", devices


# ngspice session

class Session:
    """One ngspice in pipe mode, stepped from stop to stop."""

    MARK = "@@offset@@"

    def __init__(self, folder, deck_name, log_name):
        self.folder = folder
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        self.log = open(folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=environment, bufsize=1)
        self.command(f"source {deck_name}")
        self.time = 0.0
        self.started = False

    def command(self, text):
        """Send commands and return their output lines; an ngspice error raises."""
        self.log.write(text + "\n")
        self.process.stdin.write(text + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise OffsetError(f"ngspice ended during: {text.splitlines()[0]}")
            if line.strip().endswith(self.MARK) and "echo" not in line:
                break
            lines.append(line.rstrip("\n"))
        self.log.write("\n".join(lines) + "\n")
        bad = [line for line in lines if re.search(r"\berror\b|fatal|timestep too small|aborted", line, re.I)]
        if bad:
            raise OffsetError(f"ngspice failed: {'; '.join(bad[:3])}")
        return lines

    def run_to(self, time, t_stop):
        """Advance the transient to just past time."""
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")
        if not self.started:
            self.command(f"tran {STEP:.0e} {t_stop:.6e} 0 {STEP:.0e}")
            self.started = True
        else:
            self.command("resume")
        now = self.value("time[length(time)-1]")
        if now < time:
            raise OffsetError(f"the transient stopped at {now * 1e9:.4f} ns, short of {time * 1e9:.4f} ns")
        self.time = now

    def value(self, expression):
        lines = self.command(f"print {expression}")
        for line in lines:
            match = re.match(r"\s*\S.*?=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
        raise OffsetError(f"no value for {expression}: {' | '.join(lines[-3:])}")

    def measure(self, name, text):
        lines = self.command(f"meas tran {name} {text}")
        for line in lines:
            match = re.match(rf"\s*{name}\s*=\s*([-+0-9.eE]+)", line)
            if match:
                return float(match.group(1))
        raise OffsetError(f"measure {name} failed: {' | '.join(lines[-3:])}")

    def alter(self, source, volts):
        self.command(f"alter {source} dc = {volts:.4f}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        self.process.wait()
        self.log.close()


# one seed on the transistors

def resolved(level, half):
    """A latch output far enough from mid-supply to count as a decision."""
    return abs(level - half) > 0.6 * half


def read_latches(session, edge, nodes, half, t_stop, latest):
    """Latch levels after a clock edge, read again a little later while any is still moving.

    A slicer that sees a fraction of a millivolt resolves late at the slow
    corners, so the first read can catch its latch halfway. At latest the
    levels are taken as they stand. Returns (levels, True when read at latest).
    """
    time = edge + READ_DELAY
    while True:
        session.run_to(time, t_stop)
        levels = [session.value(f"{node}[length({node})-1]") for node in nodes]
        if all(resolved(level, half) for level in levels):
            return levels, False
        if time >= latest:
            return levels, True
        time = min(time + 10e-12, latest)


@dataclass
class Sample:
    value: float
    decisions: dict
    codes: dict
    h1_state: int
    h2_state: int
    taps_moved: bool = False


class Lane:
    """The offset deck of one seed, stepped one sampling cycle at a time."""

    PROBES = ["v(ck_e)", "v(ck_o)", "v(d_e)", "v(e_e)", "v(d_o)", "v(e_o)",
              "v(xpe.sum_p)", "v(xpe.sum_n)", "v(xpo.sum_p)", "v(xpo.sum_n)"]

    def __init__(self, corner, seed, netlist, rx_path, cycles):
        self.corner = corner
        self.half = corner.vdd / 2
        self.t_clock = 0.1e-9
        self.t_stop = FIRST_STOP + (cycles + 4) * PERIOD
        text, self.devices = deck_text(corner, seed, netlist, rx_path, self.t_clock, self.t_stop)
        text = text.replace("\n.end\n", "\n.save " + " ".join(self.PROBES) + "\n.end\n")
        deck = f"offset_seed{seed}.sp"
        (corner.folder / deck).write_text(text)
        (corner.folder / ".spiceinit").write_text(
            f"set num_threads=1\noption numdgt=7\nosdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        self.session = Session(corner.folder, deck, f"offset_seed{seed}.log")
        self.codes = initial_codes()
        self.late = 0
        self.taps_moved = set()
        self.cycles = 0
        self.limit = cycles
        # The first decision is taken on the first rising edge. The bench clock is low for a UI before
        # it, so the slicers start from precharge, and with cal asserted the summer output starts at
        # its operating point.
        self.edge = {"e": self.t_clock + 0.5 * CLOCK_EDGE + INSERTION,
                     "o": self.t_clock + UI + SKEW + 0.5 * CLOCK_EDGE + INSERTION}
        try:
            self.session.run_to(FIRST_STOP, self.t_stop)
        except OffsetError:
            self.session.close()
            raise

    def set(self, path, name, code):
        if self.codes[path][name] == code:
            return
        if name in ("h1", "h2"):
            self.taps_moved.add(path)
        for pin, level in zip(CODE_FIELDS[name], pin_levels(name, code)):
            self.session.alter(f"V{pin}_{path}", self.corner.vdd * level)
        self.codes[path][name] = code

    def sample(self, path):
        """Decisions of one path at its next clock edge, and the summer output at that edge."""
        edge = self.edge[path]
        if self.session.time > edge - LOOK_AHEAD:
            raise OffsetError(f"path {path} would be read {(self.session.time - edge) * 1e12:.1f} ps after its edge")
        other = "o" if path == "e" else "e"
        levels, late = read_latches(self.session, edge, [f"v({net}_{path})" for net in ("d", "e")], self.half,
                                    self.t_stop, self.edge[other] - LOOK_AHEAD - 2e-12)
        self.late += int(late)
        found = self.session.measure(f"edge_{path}", f"when v(ck_{path})={self.half:.5f} rise=1 "
                                     f"from={edge - 0.25 * PERIOD:.6e}")
        if abs(found - edge) > 0.2 * PERIOD:
            raise OffsetError(f"ck_{path} rose at {found * 1e12:.1f} ps, expected near {edge * 1e12:.1f} ps")
        node = "xpe" if path == "e" else "xpo"
        # read before the edge, so that the slicers' own kickback is not in it
        at = found - LOOK_AHEAD
        value = (self.session.measure(f"yp_{path}", f"find v({node}.sum_p) at={at:.6e}")
                 - self.session.measure(f"yn_{path}", f"find v({node}.sum_n) at={at:.6e}"))
        decisions = {slicer: 1 if level > self.half else -1 for slicer, level in zip(SLICERS, levels)}

        # The tap states are the latches as they drive the taps at the sampling instant: the other
        # path's newest decision (h1) and this path's last one (h2). A decision read back at its own
        # edge can still be resolving at the slow corners, and one read wrong there puts twice a tap
        # into the fit, so a sample whose latches have not settled is kept out of it.
        across = self.session.measure(f"across_{path}", f"find v(d_{other}) at={at:.6e}")
        own = self.session.measure(f"own_{path}", f"find v(d_{path}) at={at:.6e}")
        settled = resolved(across, self.half) and resolved(own, self.half)
        # the taps take longer than a cycle to turn on or off, so the first sample after is marked
        result = Sample(value, decisions, dict(self.codes[path]), 1 if across > self.half else -1,
                        1 if own > self.half else -1, path in self.taps_moved or not settled)
        self.taps_moved.discard(path)
        self.edge[path] = found + PERIOD
        return result

    def cycle(self, planner):
        """One sampling cycle of both paths.

        planner(path, sample) returns the codes for that path's next sample.
        They are altered straight after the path's own decision, so each has
        most of a cycle to settle before its next edge.
        """
        self.cycles += 1
        if self.cycles > self.limit:
            raise OffsetError(f"the seed needs more than {self.limit} cycles")
        for path in PATHS:
            sample = self.sample(path)
            for name, code in planner(path, sample).items():
                self.set(path, name, code)

    def close(self):
        self.session.close()


# phases of one seed

class TrimPhase:
    """The logic's trim of both slicers of a path, taps idle.

    Both trims bisect at once against the cal zero. A trim pinned at a rail
    steps the offset code toward it and both trims start again. The trim then
    picks the nearer of its last two codes with one more decision, taken with
    the summer output lowered by half a trim step: a slicer that still
    decides +1 there sits more than half a step below the cal zero, so the
    upper code is nearer.
    """

    def __init__(self, transfer, lsb):
        self.transfer = transfer
        self.lsb = lsb
        self.offset = {path: 0 for path in PATHS}
        self.searches = {path: {slicer: TrimSearch() for slicer in SLICERS} for path in PATHS}
        self.shift = {}
        self.final = {}
        self.failed = set()
        self.stepped = {}
        self.samples = {path: [] for path in PATHS}
        self.decisions = {path: [] for path in PATHS}

    def half_step(self, code):
        code = min(code, TRIM_TOP - 1)
        return 0.5 * (self.transfer[code + 1] - self.transfer[code])

    def codes(self, path):
        if path in self.final:
            data, error = self.final[path]
            return {"trim_data": data, "trim_error": error, "offset": self.offset[path], "h1": 0, "h2": 0}
        searches = self.searches[path]
        if path in self.shift:
            return {"trim_data": searches["data"].code, "trim_error": searches["error"].code,
                    "offset": self.offset[path] + self.shift[path], "h1": 0, "h2": 0}
        return {"trim_data": searches["data"].probe(), "trim_error": searches["error"].probe(),
                "offset": self.offset[path], "h1": 0, "h2": 0}

    def __call__(self, path, sample):
        if path in self.final or not all(sample.codes[name] == code for name, code in self.codes(path).items()):
            return self.codes(path)
        searches = self.searches[path]
        self.samples[path].append((sample.value, sample.codes["offset"], 0, 0))
        self.decisions[path].append((sample.value, sample.codes, sample.decisions))
        if path in self.shift:
            chosen = []
            for slicer, search in searches.items():
                upper = sample.decisions[slicer] > 0 and search.code < TRIM_TOP
                chosen.append(search.code + int(upper))
            self.final[path] = tuple(chosen)
            return self.codes(path)

        for slicer, search in searches.items():
            if not search.done:
                search.update(sample.decisions[slicer])
        if all(search.done for search in searches.values()):
            rails = {search.rail for search in searches.values()} - {0}
            if not rails:
                half = np.mean([self.half_step(search.code) for search in searches.values()])
                self.shift[path] = max(1, int(round(half / self.lsb)))
            elif (len(rails) > 1 or abs(self.offset[path]) + RAIL_STEP > OFFSET_TOP
                  or self.stepped.get(path, 0) == -min(rails)):
                # the two trims want opposite ways, the offset code is spent, or it would step back
                self.failed.add(path)
                self.final[path] = tuple(search.code for search in searches.values())
            else:
                self.stepped[path] = rails.pop()
                self.offset[path] += RAIL_STEP * self.stepped[path]
                self.searches[path] = {slicer: TrimSearch() for slicer in SLICERS}
        return self.codes(path)

    def finished(self, path):
        return path in self.final

    def seeds(self, path):
        """Each slicer's (summer output, decision) pairs taken at its final trim code."""
        found = {slicer: [] for slicer in SLICERS}
        for value, codes, decisions in self.decisions[path]:
            for index, slicer in enumerate(SLICERS):
                if codes[f"trim_{slicer}"] == self.final[path][index]:
                    found[slicer].append((value, decisions[slicer]))
        return found


class SearchPhase:
    """Switching points of both slicers of each path, stepped through the offset code.

    taps gives each path's h1 and h2 code. With the taps at mid code, h1
    follows the other path's data latch and h2 this path's own, so only a
    sample in which they disagree lands near the switching point. The next
    sample disagrees, if at all, in the state (-d, +d) with d the decision
    just taken, so each probe is aimed at the summer output last seen in that
    state. A sample in which they agree is forced, and it still bounds the
    switching point and feeds the fit of the cal zero. A path whose search is
    done keeps helping the other one until both are done.
    """

    def __init__(self, trims, taps, references, lsb, probes, seeds=None, guesses=None):
        self.trims = trims
        self.taps = taps
        self.references = references
        self.lsb = lsb
        self.limit = probes
        self.brackets = {path: {slicer: Bracket() for slicer in SLICERS} for path in PATHS}
        self.guide = {path: {slicer: Bracket() for slicer in SLICERS} for path in PATHS}
        for path, rows in (seeds or {}).items():
            for slicer, pairs in rows.items():
                for value, decision in pairs:
                    self.brackets[path][slicer].add(value, decision)
                    self.guide[path][slicer].add(value, decision)
        self.guesses = guesses or (lambda path, slicer: 0.0)
        self.samples = {path: [] for path in PATHS}
        self.offset = {path: references[path][1] for path in PATHS}
        self.spread = {path: {slicer: 1e-3 for slicer in SLICERS} for path in PATHS}
        self.count = {path: 0 for path in PATHS}
        self.steered = {path: False for path in PATHS}
        self.zeros = {path: {} for path in PATHS}

    def fixed(self, path):
        data, error = self.trims[path]
        return {"trim_data": data, "trim_error": error, "h1": self.taps[path], "h2": self.taps[path]}

    def narrow(self, bracket):
        return bracket.closed() and bracket.width() <= BRACKET_LSB * self.lsb

    def resolved(self, path):
        return all(self.narrow(bracket) for bracket in self.brackets[path].values())

    def zero(self, path, state):
        """Summer output at the path's offset code in a tap state, from the states seen so far."""
        seen = self.zeros[path]
        if state in seen:
            return seen[state]
        first, second = state
        # the four states sit at z + a h1 + b h2, so three of them give the fourth
        corners = [(first, -second), (-first, second), (-first, -second)]
        if state != (0, 0) and all(corner in seen for corner in corners):
            return seen[corners[0]] + seen[corners[1]] - seen[corners[2]]
        mixed = [value for key, value in seen.items() if key[0] != key[1]]
        if mixed:
            return float(np.mean(mixed))
        return self.references[path][0]

    def centre(self, path):
        """The cal zero as the states seen so far place it: the mean of two opposite states."""
        seen = self.zeros[path]
        for pair in (((1, 1), (-1, -1)), ((1, -1), (-1, 1)), ((0, 0), (0, 0))):
            if all(state in seen for state in pair):
                return float(np.mean([seen[state] for state in pair]))
        return self.references[path][0]

    def __call__(self, path, sample):
        fixed = self.fixed(path)
        taps = self.taps[path]
        base = self.references[path][1]
        if all(sample.codes[name] == code for name, code in fixed.items()) and not sample.taps_moved:
            self.count[path] += 1
            state = (sample.h1_state, sample.h2_state) if taps else (0, 0)
            self.samples[path].append((sample.value, sample.codes["offset"]) + state)
            steer = not taps or state[0] != state[1]
            self.steered[path] = steer
            self.zeros[path][state] = sample.value + self.lsb * (sample.codes["offset"] - base)
            for slicer, bracket in self.brackets[path].items():
                bracket.add(sample.value, sample.decisions[slicer])
                if steer:
                    self.guide[path][slicer].add(sample.value, sample.decisions[slicer])
        data = sample.decisions["data"]
        state = (-data, data) if taps else (0, 0)
        reference = self.zero(path, state)
        if not self.finished(path):
            open_slicers = [slicer for slicer in SLICERS if not self.narrow(self.brackets[path][slicer])]
            widths = {slicer: (self.guide[path][slicer].width() if self.guide[path][slicer].closed() else np.inf)
                      for slicer in open_slicers or SLICERS}
            slicer = max(widths, key=widths.get)
            bracket = self.guide[path][slicer]
            target = bracket.target(self.centre(path) + self.guesses(path, slicer), self.spread[path][slicer])
            if not bracket.closed() and self.steered[path]:
                self.spread[path][slicer] = min(2 * self.spread[path][slicer], SPREAD_TOP)
            code = offset_code(reference + self.lsb * base, self.lsb, target)
            if bracket.closed():
                # a code whose output repeats a bound learns nothing, so step inside the bracket
                output = reference - self.lsb * (code - base)
                if output >= bracket.above - 0.2 * self.lsb:
                    code += 1
                elif output <= bracket.below + 0.2 * self.lsb:
                    code -= 1
            self.offset[path] = int(np.clip(code, -OFFSET_TOP, OFFSET_TOP))
        elif taps and self.brackets[path]["data"].closed():
            # Done, so help the other path. Its next sample has h1 and h2 apart exactly when this
            # path's next decision repeats its last one or is forced, so aim clear of the data
            # slicer on the side of the last decision.
            bracket = self.brackets[path]["data"]
            target = bracket.above + HELPER_CODES * self.lsb if data > 0 else bracket.below - HELPER_CODES * self.lsb
            self.offset[path] = offset_code(reference + self.lsb * base, self.lsb, target)
        return dict(fixed, offset=self.offset[path])

    def separable(self, path):
        """With the taps on, each tap state has been seen both ways, so the cal zero can be fitted."""
        if not self.taps[path]:
            return True
        states = np.array([row[2:] for row in self.samples[path]])
        return len(states) >= 3 and all(len(set(states[:, index])) == 2 for index in (0, 1))

    def finished(self, path):
        return (self.resolved(path) and self.separable(path)) or self.count[path] >= self.limit


def run_phases(lane, phases):
    """Run the phases in order, each path moving on as soon as its own part is done."""
    stage = {path: 0 for path in PATHS}

    def planner(path, sample):
        while stage[path] < len(phases) - 1 and phases[stage[path]].finished(path):
            stage[path] += 1
        codes = phases[stage[path]](path, sample)
        # a phase that has just finished hands over at once, so its next codes are already the next phase's
        while stage[path] < len(phases) - 1 and phases[stage[path]].finished(path):
            stage[path] += 1
            codes = phases[stage[path]](path, sample)
        return codes

    while not all(phases[-1].finished(path) and stage[path] == len(phases) - 1 for path in PATHS):
        lane.cycle(planner)


def measure_seed(lane, transfer, lsb_guess=1.2e-3):
    """Trim, then residuals with the taps idle and at mid code, on one seed's lane.

    transfer holds the nominal slicer's switching point at each trim code (V).
    """
    try:
        result = {"devices": lane.devices}
        trim = TrimPhase(transfer, lsb_guess)
        run_phases(lane, [trim])
        result["trims"] = dict(trim.final)
        result["offsets"] = dict(trim.offset)
        result["trim_failures"] = len(trim.failed)

        # the cal zero and offset LSB as the trim saw them steer the searches
        references, seeds, lsbs = {}, {}, []
        for path in PATHS:
            value = float(np.mean([row[0] for row in trim.samples[path] if row[1] == trim.offset[path]]))
            references[path] = (value, trim.offset[path])
            seeds[path] = trim.seeds(path)
            try:
                lsbs.append(fit_reference(trim.samples[path], trim.offset[path])[1])
            except OffsetError:
                pass
        lsb = float(np.mean(lsbs)) if lsbs and min(lsbs) > 0 else lsb_guess

        # Both paths search with the taps idle, starting from the trim's own decisions at the
        # final codes, then each turns its taps to mid code and searches again from there.
        idle = SearchPhase(trim.final, {"e": 0, "o": 0}, references, lsb, 2 * PROBES + 2, seeds)

        def guesses(path, slicer):
            bracket = idle.brackets[path][slicer]
            return bracket.point() - references[path][0] if bracket.closed() else 0.0

        mid = SearchPhase(trim.final, {"e": TAP_MID, "o": TAP_MID}, references, lsb, 2 * PROBES + 2,
                          guesses=guesses)
        run_phases(lane, [trim, idle, mid])

        result["idle"], result["mid"], result["before"], result["lsb"], result["open"] = {}, {}, {}, {}, 0
        for path in PATHS:
            rows = trim.samples[path] + idle.samples[path]
            zero, path_lsb = fit_reference(rows, trim.offset[path])
            if not path_lsb > 0:
                raise OffsetError(f"a positive offset code moved path {path} up by {-path_lsb * 1e3:.3f} mV a code")
            try:
                zero_mid, _ = fit_reference(mid.samples[path], trim.offset[path], path_lsb)
            except OffsetError:
                if path not in trim.failed:
                    raise
                zero_mid = zero
            result["lsb"][path] = path_lsb
            for index, slicer in enumerate(SLICERS):
                key = f"{slicer}_{path}"
                for name, phase, reference in (("idle", idle, zero), ("mid", mid, zero_mid)):
                    bracket = phase.brackets[path][slicer]
                    if bracket.closed() and bracket.width() <= BRACKET_LSB * path_lsb:
                        result[name][key] = bracket.point() - reference
                    else:
                        # not narrowed in time: the bound farther from the cal zero, counted as open
                        bounds = [bound - reference for bound in (bracket.below, bracket.above) if np.isfinite(bound)]
                        result[name][key] = max(bounds, key=abs)
                        result["open"] += 1
                code = trim.final[path][index]
                result["before"][key] = (result["idle"][key] - path_lsb * trim.offset[path]
                                         - (transfer[code] - transfer[TRIM_CENTRE]))
        result["cycles"] = lane.cycles
        result["late"] = lane.late
        return result
    finally:
        lane.close()


# trim reach of the nominal slicer

def sweep_trim(decide, codes=range(2 ** TRIM_BITS), resolution=0.5e-3, probes=16, first_spread=32e-3,
               step_guess=3.5e-3):
    """Switching point at every trim code from decide(code, volts) -> +1 or -1.

    Each code starts from the last point plus the last step and bisects
    until the bracket is no wider than resolution.
    """
    points = []
    for code in codes:
        if len(points) >= 2:
            guess, spread = 2 * points[-1] - points[-2], resolution
        elif points:
            guess, spread = points[-1] + step_guess, resolution
        else:
            guess, spread = 0.0, first_spread
        bracket = Bracket()
        for _ in range(probes):
            target = bracket.target(guess, spread)
            if not bracket.closed():
                spread *= 2
            bracket.add(target, decide(code, target))
            if bracket.closed() and bracket.width() <= resolution:
                break
        if not (bracket.closed() and bracket.width() <= resolution):
            raise OffsetError(f"trim code {code} was not resolved in {probes} decisions")
        points.append(bracket.point())
    return np.array(points)


def reach_figures(points):
    """Reach below and above the centre code and the largest and smallest step, in volts."""
    points = np.asarray(points, dtype=float)
    if points.shape != (2 ** TRIM_BITS,) or not np.all(np.isfinite(points)):
        raise OffsetError("the trim sweep needs one finite switching point for every code")
    steps = np.diff(points)
    return {"low": float(points[0] - points[TRIM_CENTRE]), "high": float(points[-1] - points[TRIM_CENTRE]),
            "step_max": float(steps.max()), "step_min": float(steps.min())}


class SlicerBench:
    """One nominal slicer loaded by its latch, driven through the summer's load resistance."""

    def __init__(self, corner, cycles):
        self.corner = corner
        self.half = corner.vdd / 2
        self.t_clock = 0.1e-9
        self.t_stop = 0.3e-9 + (cycles + 4) * PERIOD
        self.cycles = 0
        self.limit = cycles
        lines = [f"* sevrx slicer trim sweep at {corner.name}", f".include {corner.header}",
                 ".param wires=1", f".include {corner.netlist}",
                 "Vdd supply 0 {vdd}", "Vcm cm 0 {0.74*vdd}", "Vinp src_p cm 0", "Vinn src_n cm 0",
                 "Rinp src_p in_p {128*rfac}", "Rinn src_n in_n {128*rfac}",
                 "Cinp in_p 0 {5f*cfac}", "Cinn in_n 0 {5f*cfac}",
                 "Rthp cm th_p {128*rfac}", "Rthn cm th_n {128*rfac}"]
        points = clock_points(self.t_clock, self.t_stop, corner.vdd)
        lines += [f"Vck ck_src 0 PWL(\n{tx.pwl_text(points, 1.0)} )", "Rck ck_src ck 50", "Cck ck 0 {0.5f*cfac}"]
        for bit, level in enumerate(pin_levels("trim_data", TRIM_CENTRE)):
            lines.append(f"Vt{bit} t{bit} 0 {corner.vdd * level:.4f}")
        lines += ["xs in_p in_n th_p th_n t0 t1 t2 t3 t4 t5 ck s_b r_b supply 0 slicer",
                  "xl s_b r_b q_h1 q_h1b q qb supply 0 sr_latch",
                  "Cs s_b 0 {0.15f*cfac}", "Cr r_b 0 {0.15f*cfac}", "Cq q 0 {1.15f*cfac}", "Cqb qb 0 {0.15f*cfac}",
                  "Ch q_h1 0 {2f*cfac}", "Chb q_h1b 0 {2f*cfac}",
                  ".option rshunt=1e9", ".save v(ck) v(q)", ".end"]
        (corner.folder / "trim_sweep.sp").write_text("\n".join(lines) + "\n")
        (corner.folder / ".spiceinit").write_text(
            f"set num_threads=1\noption numdgt=7\nosdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        self.session = Session(corner.folder, "trim_sweep.sp", "trim_sweep.log")
        self.code = TRIM_CENTRE
        self.late = 0
        try:
            self.session.run_to(0.3e-9, self.t_stop)
            self.edge = self.session.measure("first", f"when v(ck)={self.half:.5f} rise=1 from=0.2e-9") + PERIOD
        except OffsetError:
            self.session.close()
            raise

    def decide(self, code, volts):
        self.cycles += 1
        if self.cycles > self.limit:
            raise OffsetError(f"the trim sweep needs more than {self.limit} cycles")
        if code != self.code:
            for bit, level in enumerate(pin_levels("trim_data", code)):
                self.session.alter(f"Vt{bit}", self.corner.vdd * level)
            self.code = code
        self.session.alter("Vinp", volts / 2)
        self.session.alter("Vinn", -volts / 2)
        while self.edge < self.session.time + 0.3 * PERIOD:
            self.edge += PERIOD
        (level,), late = read_latches(self.session, self.edge, ["v(q)"], self.half, self.t_stop,
                                      self.edge + READ_LATEST)
        self.late += int(late)
        self.edge += PERIOD
        return 1 if level > self.half else -1

    def close(self):
        self.session.close()


def trim_transfer(corner, cycles=400):
    """Switching point of the nominal slicer at every trim code, and how many reads came late."""
    bench = SlicerBench(corner, cycles)
    try:
        return sweep_trim(bench.decide), bench.late
    finally:
        bench.close()


# bench

def summarise(results, reach):
    """Figures of the bench from each seed's result and the trim sweep, in mV where a voltage."""
    figures = {"trim_reach_low_mv": reach["low"] * 1e3, "trim_reach_high_mv": reach["high"] * 1e3,
               "trim_step_max_mv": reach["step_max"] * 1e3, "trim_step_min_mv": reach["step_min"] * 1e3}
    own, after_loop, lsbs = {}, {}, []
    failures = open_brackets = cycles = 0
    for seed, result in results.items():
        for key, value in result["before"].items():
            figures[f"offset_seed{seed}_{key}_mv"] = value * 1e3
        for taps in ("idle", "mid"):
            for key, value in result[taps].items():
                own[f"seed{seed} {key} taps {taps}"] = value
                figures[f"residual_seed{seed}_{key}_{taps}_mv"] = value * 1e3
            for path in PATHS:
                after_loop[f"seed{seed} data_{path} after the offset loop, taps {taps}"] = data_after_loop(
                    result[taps][f"data_{path}"], result[taps][f"error_{path}"], result["lsb"][path])
        lsbs += list(result["lsb"].values())
        failures += result["trim_failures"]
        open_brackets += result["open"]
        cycles += result["cycles"]
    own_name, own_value = worst(own)
    loop_name, loop_value = worst(after_loop)
    figures.update({
        "residual_mv": max(abs(own_value), abs(loop_value)) * 1e3,
        "residual_own_mv": abs(own_value) * 1e3,
        "residual_after_loop_mv": abs(loop_value) * 1e3,
        "samples": len(results),
        "offset_lsb_mv": max(lsbs) * 1e3,
        "trim_failures": failures,
        "open_brackets": open_brackets,
        "cycles": cycles,
    })
    return figures, own_name, loop_name


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_bench(corner, seeds=SEEDS, cycles=64):
    before = cpu_seconds()
    netlist = corner.netlist.read_text()
    rx_path = (ROOT / "spice/rx_path.sp").read_text()
    for path in (ROOT / "build/channel3.sp", ROOT / "bench/tx_model.sp"):
        if not path.is_file():
            raise OffsetError(f"missing {path}")
    transfer, late = trim_transfer(corner)
    reach = reach_figures(transfer)
    results = {}
    for seed in seeds:
        lane = Lane(corner, seed, netlist, rx_path, cycles)
        results[seed] = measure_seed(lane, transfer)
    figures, own_name, loop_name = summarise(results, reach)
    figures["late_decisions"] = late + sum(result["late"] for result in results.values())
    figures["cpu_s"] = cpu_seconds() - before
    return figures, own_name, loop_name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        figures, own_name, loop_name = run_bench(corner)
    except (OffsetError, SimError, ValueError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"worst own residual: {own_name}")
    print(f"worst data slicer after the offset loop: {loop_name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
