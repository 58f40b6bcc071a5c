"""ngspice in pipe mode, stepped one decision at a time between the bench's code changes."""

import re
import subprocess
from dataclasses import dataclass

from sevrx.offset import OffsetError
from sevrx.offset.deck import (PERIOD, SLICERS, TAP_INPUTS, initial_codes, input_levels, lane_deck, slicer_deck,
                               sparse_nodeset, with_nodeset)
from sevrx.sim.codes import CODE_FIELDS, pin_levels
from sevrx.sim.constants import CLOCK_EDGE, PATHS, SKEW, STEP, TRIM_CENTRE, UI
from sevrx.sim.deck import spice_init

# latch reads after an edge, summer output before it
READ_DELAY = 65e-12
READ_LATEST = 125e-12
LOOK_AHEAD = 8e-12
# first stop and clock insertion guess
FIRST_STOP = 0.05e-9
INSERTION = 20e-12
# A latch output counts as a decision only this close to a rail, as a fraction
# of half the supply. At 0.6 a latch on its way up late in a slow corner was
# read at 0.1 V as a decision the other way.
SETTLED = 0.8


class Session:
    """One ngspice in pipe mode, stepped from stop to stop."""

    MARK = "@@offset@@"

    def __init__(self, folder, deck_name, log_name):
        self.folder = folder
        # digits for print
        environment = spice_init(folder, ["option numdgt=7"])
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


def resolved(level, half):
    """A latch output close enough to a rail to count as a decision."""
    return abs(level - half) > SETTLED * half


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
    """One decision of both slicers of a path and the summer output it was taken on.

    settled is False for the first sample after the path's tap codes change,
    because the tap currents take longer than a cycle to move.
    """
    value: float
    decisions: dict
    codes: dict
    settled: bool = True


class Lane:
    """The offset deck of one seed, stepped one sampling cycle at a time."""

    PROBES = ["v(ck_e)", "v(ck_o)", "v(d_e)", "v(e_e)", "v(d_o)", "v(e_o)",
              "v(xpe.sum_p)", "v(xpe.sum_n)", "v(xpo.sum_p)", "v(xpo.sum_n)"]

    def __init__(self, corner, seed, netlist, rx_path, cycles):
        self.corner = corner
        self.half = corner.vdd / 2
        self.t_clock = 0.1e-9
        self.t_stop = FIRST_STOP + (cycles + 4) * PERIOD
        text, self.devices = lane_deck(corner, seed, netlist, rx_path, self.t_clock, self.t_stop, self.PROBES)
        deck = f"offset_seed{seed}.sp"
        (corner.folder / deck).write_text(text)
        self.codes = initial_codes()
        self.late = 0
        self.corrected = 0
        self.taps_moved = set()
        self.previous = {}
        self.cycles = 0
        self.limit = cycles
        # The first decision is taken on the first rising edge. The bench clock is low for a UI before
        # it, so the slicers start from precharge, and with cal asserted the summer output starts at
        # its operating point.
        self.edge = {"e": self.t_clock + 0.5 * CLOCK_EDGE + INSERTION,
                     "o": self.t_clock + UI + SKEW + 0.5 * CLOCK_EDGE + INSERTION}
        try:
            self.session = self._first_stop(deck, f"offset_seed{seed}.log")
        except OffsetError as error:
            if "operating point" not in str(error):
                raise

            # KLU's operating point failed on seed 8 at ff_cold_rc12 where
            # Sparse's converges by gmin stepping, so such a seed starts again
            # from Sparse's solution as a nodeset.
            (corner.folder / deck).write_text(with_nodeset(text, sparse_nodeset(corner, text, f"offset_seed{seed}_op")))
            self.session = self._first_stop(deck, f"offset_seed{seed}.log")

    def _first_stop(self, deck, log):
        """A session of the deck, run to its first stop; closed again if that fails."""
        session = Session(self.corner.folder, deck, log)
        try:
            session.run_to(FIRST_STOP, self.t_stop)
        except OffsetError:
            session.close()
            raise
        return session

    def set(self, path, name, code):
        if self.codes[path][name] == code:
            return
        # only the pins that change
        if name in TAP_INPUTS:
            pins = [f"{TAP_INPUTS[name]}{leg}" for leg in "pn"]
            levels = (input_levels(self.codes[path][name]), input_levels(code))
        else:
            if name in ("h1", "h2"):
                self.taps_moved.add(path)
            pins = CODE_FIELDS[name]
            levels = (pin_levels(name, self.codes[path][name]), pin_levels(name, code))
        for pin, old, new in zip(pins, *levels):
            if new != old:
                self.session.alter(f"V{pin}_{path}", self.corner.vdd * new)
        self.codes[path][name] = code

    def check_previous(self, path, at):
        """Put right the last decisions of path from its latches just before this edge.

        A latch that resolved after it was read can still move the other way,
        and by the next edge it has long settled.
        """
        earlier = self.previous.get(path)
        if earlier is None:
            return
        for slicer, net in zip(SLICERS, ("d", "e")):
            level = self.session.measure(f"held_{net}_{path}", f"find v({net}_{path}) at={at:.6e}")
            if not resolved(level, self.half):
                continue
            final = 1 if level > self.half else -1
            if final != earlier.decisions[slicer]:
                earlier.decisions[slicer] = final
                self.corrected += 1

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

        # ahead of the slicers' kickback
        at = found - LOOK_AHEAD
        value = (self.session.measure(f"yp_{path}", f"find v({node}.sum_p) at={at:.6e}")
                 - self.session.measure(f"yn_{path}", f"find v({node}.sum_n) at={at:.6e}"))
        self.check_previous(path, at)
        decisions = {slicer: 1 if level > self.half else -1 for slicer, level in zip(SLICERS, levels)}
        result = Sample(value, decisions, dict(self.codes[path]), path not in self.taps_moved)
        self.taps_moved.discard(path)
        self.previous[path] = result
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


class SlicerBench:
    """The nominal slicer, one decision a clock cycle at a trim code and input."""

    def __init__(self, corner, cycles):
        self.corner = corner
        self.half = corner.vdd / 2
        self.t_clock = 0.1e-9
        self.t_stop = 0.3e-9 + (cycles + 4) * PERIOD
        self.cycles = 0
        self.limit = cycles
        (corner.folder / "trim_sweep.sp").write_text(slicer_deck(corner, self.t_clock, self.t_stop))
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
        for bit, (old, new) in enumerate(zip(pin_levels("trim_data", self.code), pin_levels("trim_data", code))):
            if new != old:
                self.session.alter(f"Vt{bit}", self.corner.vdd * new)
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
