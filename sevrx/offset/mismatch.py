"""Seeded threshold mismatch of the lane's blocks."""

import re
import zlib

import numpy as np

from sevrx.offset import OffsetError

SIGMA = 0.010
MISMATCHED = ("rx_term", "ctle", "bias", "summer", "tap_dac", "slicer")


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
    """rx_path as rx_path_<path>, every mismatched cell renamed to its own copy.

    The h2 tap takes its data from two new ports, h2_p and h2_n, in place of
    the path's own latch, so that the bench holds both taps' data still.
    """
    blocks = subcircuits(rx_path)
    if "rx_path" not in blocks:
        raise OffsetError("spice/rx_path.sp has no subcircuit rx_path")
    ports, lines = blocks["rx_path"]
    out = [f".subckt rx_path_{path} {' '.join(ports)} h2_p h2_n"]
    copies = {}
    rewired = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xh2":
            if words[1:3] != ["d", "db"]:
                raise OffsetError(f"the h2 tap of rx_path does not take d and db: {line.strip()}")
            words[1:3] = ["h2_p", "h2_n"]
            rewired += 1
        if words and words[0][0] in "Xx" and words[-1] in MISMATCHED:
            copy = f"{words[-1]}_{path}_{words[0][1:].lower()}"
            copies[copy] = words[-1]
            words[-1] = copy
        out.append(" ".join(words) if words else line)
    if rewired != 1:
        raise OffsetError(f"rx_path has {rewired} h2 taps, expected one")
    out.append(f".ends rx_path_{path}")
    return "\n".join(out), copies
