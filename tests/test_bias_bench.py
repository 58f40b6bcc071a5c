"""The bias bench holds each tail to the loads and fins that the cells have."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"


def params(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                found[name] = value.strip("{}")
    return found


def devices(cell):
    """(name, nodes, parameters) of every line of a netlist from build/cells."""
    found = []
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "NRC":
            nodes = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            resistance = re.search(r"\{([\d.]+)\*rfac\}", line)
            if resistance:
                values["r"] = resistance.group(1)
            found.append((words[0], nodes, values))
    return found


def load(cell, node):
    for name, nodes, values in devices(cell):
        if name.startswith("R") and "vdd" in nodes and node in nodes:
            return float(values["r"])
    raise AssertionError(f"no load on {node} in {cell}")


def fins_on(cell, gate):
    return sum(int(values["nfin"]) for name, nodes, values in devices(cell)
               if name.startswith("N") and len(nodes) >= 4 and nodes[1] == gate)


def test_bench_matches_cells():
    deck = params((ROOT / "bench" / "bias.sp").read_text())
    assert float(deck["rctle"]) == load("ctle", "out_p")
    assert float(deck["rsum"]) == load("summer", "out_p")

    main = fins_on("summer", "vb")
    tap = fins_on("tap_dac", "vb")
    assert (main, tap) == (114, 63)
    assert deck["share_main"] == f"{main}/({main}+3*{tap})"
    assert deck["share_tap"] == f"{tap}/({main}+3*{tap})"


def test_missing_load_fails():
    with pytest.raises(AssertionError):
        load("summer", "no_such_node")
