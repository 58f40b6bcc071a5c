"""Corner, bench clock, and ngspice decks written, run and read back."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sevrx import tx, wrdata
from sevrx.sim import kit
from sevrx.sim.constants import CLOCK_EDGE, CROSSINGS, LIMITS, SKEW, UI


class SimError(RuntimeError):
    pass


def _environment(names, who):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimError(f"the {who} runs under signoff and needs {', '.join(missing)}")
    return [os.environ[name] for name in names]


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, who="bench"):
        name, vdd, header, netlist, folder = _environment(
            ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"], who)
        corner = cls(name, float(vdd), Path(header), Path(netlist), Path(folder))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimError(f"missing {path}")
        # locked corners and the crossings
        known = [entry["name"] for path in (LIMITS, CROSSINGS) for entry in tomllib.loads(path.read_text())["corner"]]
        if corner.name not in known:
            raise SimError(f"unknown corner {corner.name}; the limits and the crossings define {', '.join(known)}")
        return corner


@dataclass
class Conditions:
    temperature_c: float
    rfac: float
    cfac: float

    @classmethod
    def from_environment(cls, who="bench"):
        values = _environment(["SIGNOFF_TEMP", "SIGNOFF_RFAC", "SIGNOFF_CFAC"], who)
        try:
            return cls(*(float(value) for value in values))
        except ValueError:
            raise SimError("SIGNOFF_TEMP, SIGNOFF_RFAC and SIGNOFF_CFAC must be numbers") from None


# bench clock

def clock_points(t_first_rise, t_stop, vdd, stop=None, delay=0.0, invert=False):
    """PWL of one bench clock leg: leg p rises at t_first_rise + 2 n UI, leg n is its complement.

    The leg is shifted by delay and held low from stop on.
    """
    period = 2 * UI

    def high(time):
        return (((time - delay - t_first_rise) % period) < UI) != invert

    end = t_stop if stop is None else min(stop, t_stop)
    points = [(0.0, vdd if high(0.0) else 0.0)]
    index = int(np.floor((0.0 - delay - t_first_rise) / UI)) + 1
    while True:
        time = t_first_rise + delay + index * UI
        index += 1
        if time + CLOCK_EDGE >= end:
            break
        target = vdd if high(time + 1e-15) else 0.0
        if target != points[-1][1]:
            points += [(time, points[-1][1]), (time + CLOCK_EDGE, target)]
    if stop is not None and points[-1][1] != 0.0:
        time = max(stop, points[-1][0] + 1e-12)
        points += [(time, points[-1][1]), (time + CLOCK_EDGE, 0.0)]
    return points


def clock_lines(legs):
    """Both legs of the bench clock behind 50 ohm, into cki_p and cki_n."""
    lines = [f"Vck{leg} ck{leg}_src 0 PWL(\n{tx.pwl_text(legs[leg], 1.0)} )" for leg in "pn"]
    return lines + [f"Rck{leg} ck{leg}_src cki_{leg} 50" for leg in "pn"]


def bench_clock(t_first_rise, t_stop, vdd):
    """The two legs, n the complement of p and late by the even/odd skew."""
    return {"p": clock_points(t_first_rise, t_stop, vdd),
            "n": clock_points(t_first_rise, t_stop, vdd, delay=SKEW, invert=True)}


# running ngspice

def spice_init(folder, extra=()):
    """One solver thread and the kit's FinFET model for every ngspice run in folder."""
    lines = ["set num_threads=1", *extra, f"osdi {kit.osdi()}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def log_faults(text):
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or "simulation(s) aborted" in line.lower()]


def run_deck(corner, text, stem):
    """Run one deck in the corner's folder; an ngspice failure or a short run raises."""
    folder = corner.folder
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text)
    environment = spice_init(folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    bad = log_faults(log.read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return log


def read_run(path, names, t_stop):
    data = wrdata.read_wrdata(path, names)
    time = data["time"]
    if time[-1] < 0.999 * t_stop:
        raise SimError(f"{Path(path).name} ends at {time[-1] * 1e9:.3f} ns, short of {t_stop * 1e9:.3f} ns")
    return data


# printed figures

def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"{where} = {text} is not a number") from None
    if not np.isfinite(value):
        raise SimError(f"{where} is not finite")
    return value


def read_figures(log, names):
    """Values printed as `name = number` in a log, each exactly once; a missing or unreadable one raises."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimError(f"{Path(log).name} prints {name} {len(found)} times, not once")
        figures[name] = finite_number(found[0], f"{Path(log).name}: {name}")
    return figures


# operating point reuse

# solver option lines of the transient decks; KLU is the faster, Sparse the one
# whose operating point converges where KLU's does not
KLU = ".option rshunt=1e9 klu"
SPARSE = ".option rshunt=1e9"


def operating_point(corner, text, stem):
    """.nodeset lines from the operating point of a deck, for other runs of the same circuit.

    The latches send ngspice's operating point to gmin stepping, which costs
    as much as a few hundred time steps. From a nodeset it converges in a few
    iterations, at the same solution.
    """
    if text.count(".control") != 1:
        raise SimError(f"the {stem} deck needs one control section")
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
        raise SimError(f"{stem} printed no node voltage at its operating point")
    return lines


def with_nodeset(text, lines):
    """The deck with the nodeset lines ahead of its control section."""
    at = text.index(".control")
    return text[:at] + "\n".join(lines) + "\n" + text[at:]
