"""Device-for-device, net-for-net comparison of two leaf netlists from xschem."""

import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from sevrx.sim.constants import ROOT

AUTO_NET = re.compile(r"^net\d+$")
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")

# nets that benches and the characterisation probe by name inside a leaf
PROBED = {
    "sr_latch": ("q_int", "qb_int"),
    "clkbuf": ("even1", "even3", "odd2"),
    "slicer": ("x_p", "x_n", "tail"),
}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nodes: tuple
    model: str
    params: tuple


@dataclass
class Netlist:
    name: str
    ports: tuple
    devices: dict


def parse(text):
    """The one .subckt of a leaf netlist."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    name = None
    ports = None
    devices = {}
    ended = False
    for line in lines:
        words = TOKEN.findall(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError("more than one .subckt")
            name, ports = words[1], tuple(words[2:])
            continue
        if head == ".ends":
            ended = True
            continue
        if head.startswith("."):
            continue
        if name is None or ended:
            raise NetlistError(f"device outside the subcircuit: {line}")
        device = parse_device(words)
        if device.name in devices:
            raise NetlistError(f"device {device.name} appears twice")
        devices[device.name] = device
    if name is None or not ended:
        raise NetlistError("no complete .subckt")
    return Netlist(name, ports, devices)


def parse_device(words):
    name = words[0]
    kind = name[0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    params = tuple(sorted(word for word in words[1:] if "=" in word))
    if kind == "N":
        if len(plain) != 5:
            raise NetlistError(f"a FinFET needs four nodes and a model: {' '.join(words)}")
        return Device(name, kind, tuple(plain[:4]), plain[4], params)
    if kind in "RC":
        if len(plain) != 3:
            raise NetlistError(f"a two-terminal device needs two nodes and a value: {' '.join(words)}")
        return Device(name, kind, tuple(plain[:2]), plain[2], params)
    if kind == "X":
        if len(plain) < 2:
            raise NetlistError(f"an instance needs nodes and a subcircuit: {' '.join(words)}")
        return Device(name, kind, tuple(plain[:-1]), plain[-1], params)
    raise NetlistError(f"unknown device {name}")


def differences(before, after, probed=()):
    """Every way in which after is not the circuit of before, as sentences; empty when equal.

    Ports and named nets must keep their names, and nets that xschem names
    itself (netN) may take any name, as long as one net of before is one net
    of after.
    """
    found = []
    if before.name != after.name:
        found.append(f"subcircuit {before.name} became {after.name}")
    if before.ports != after.ports:
        found.append(f"ports {' '.join(before.ports)} became {' '.join(after.ports)}")
    for name in sorted(set(before.devices) - set(after.devices)):
        found.append(f"device {name} is missing")
    for name in sorted(set(after.devices) - set(before.devices)):
        found.append(f"device {name} is new")

    forward = {}
    backward = {}
    common = set(before.devices) & set(after.devices)
    # two-terminal devices last, so that the transistors have fixed the nets a flipped one may join
    for name in sorted(common, key=lambda name: (before.devices[name].kind in "RC", name)):
        old, new = before.devices[name], after.devices[name]
        if (old.kind, old.model, old.params) != (new.kind, new.model, new.params):
            found.append(f"device {name} changed from {old.model} {' '.join(old.params)} "
                         f"to {new.model} {' '.join(new.params)}")
        if len(old.nodes) != len(new.nodes):
            found.append(f"device {name} has {len(new.nodes)} nodes, not {len(old.nodes)}")
            continue
        pairs = list(zip(old.nodes, new.nodes))
        if old.kind in "RC":
            pairs = oriented(pairs, forward, backward)
        for old_net, new_net in pairs:
            if forward.setdefault(old_net, new_net) != new_net:
                found.append(f"net {old_net} is split into {forward[old_net]} and {new_net} (at {name})")
            if backward.setdefault(new_net, old_net) != old_net:
                found.append(f"nets {backward[new_net]} and {old_net} are joined as {new_net} (at {name})")

    kept = set(before.ports) | set(probed)
    for old_net, new_net in sorted(forward.items()):
        named = not AUTO_NET.match(new_net)
        if (old_net in kept or named) and old_net != new_net:
            found.append(f"net {old_net} is now called {new_net}")
    for net in probed:
        if net not in forward:
            found.append(f"probed net {net} is not in the netlist before")
    return found


def oriented(pairs, forward, backward):
    """The terminal pairs of a resistor or capacitor turned the way the nets found so far agree with."""
    swapped = [(pairs[0][0], pairs[1][1]), (pairs[1][0], pairs[0][1])]

    def agrees(candidate):
        return all(forward.get(old, new) == new and backward.get(new, old) == old for old, new in candidate)

    if agrees(pairs) or not agrees(swapped):
        return pairs
    return swapped


def netlist_schematic(schematic, folder, rcfile=ROOT / "xschem" / "xschemrc"):
    """Netlist one leaf schematic with xschem into folder and return the text."""
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = f"{schematic.stem}.spice"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", output, str(schematic)]
    done = subprocess.run(command, cwd=rcfile.parent, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=120)
    path = folder / output
    if done.returncode != 0 or not path.is_file():
        raise NetlistError(f"xschem could not netlist {schematic}: {done.stderr.strip()[-400:]}")
    text = path.read_text()
    return re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.MULTILINE)


def compare_schematics(before, after):
    """Differences between two drawings of one leaf, each netlisted by xschem."""
    cell = Path(after).stem
    with tempfile.TemporaryDirectory() as scratch:
        old_folder = Path(scratch) / "before"
        new_folder = Path(scratch) / "after"
        copy = old_folder / f"{cell}.sch"
        copy.parent.mkdir(parents=True)
        copy.write_text(Path(before).read_text())
        old = parse(netlist_schematic(copy, old_folder))
        new = parse(netlist_schematic(after, new_folder))
    return differences(old, new, PROBED.get(cell, ()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sevrx.netlist_compare BEFORE.sch AFTER.sch", file=sys.stderr)
        return 2
    try:
        found = compare_schematics(*argv)
    except (NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"{len(found)} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
