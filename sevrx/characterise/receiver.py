"""The receiver as the characterisation decks hold it: front end, bias and both paths."""

from pathlib import Path

from sevrx.sim.codes import CODE_PINS, PathCodes
from sevrx.sim.constants import ROOT
from sevrx.sim.deck import SimError

PATH_SOURCES = ["spice/rx_path.sp", "spice/h1_wires.sp"]
OUTPUT_STEP = 1e-12
LOOP_MAX_TIME_STEP = 2e-12


class CharacteriseError(SimError):
    pass


def code_levels(**codes):
    """Logic level (0 or 1) of every code pin of one path."""
    try:
        return PathCodes(**codes).levels()
    except ValueError as error:
        raise CharacteriseError(str(error)) from None


def path_line(name, path, ck, feedback, own, outputs):
    ports = ["eq_p", "eq_n", ck, feedback + "_h1", feedback + "_h1b", own + "_h1", own + "_h1b"]
    ports += outputs + [f"{pin}_{path}" for pin in CODE_PINS] + ["vb_sum", "vb_tap", "vcm_ref", "supply", "0"]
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


def check_solver(log):
    """The solver line of every analysis must name Sparse, because KLU breaks .noise."""
    lines = [line for line in Path(log).read_text(errors="replace").splitlines() if "Direct Linear Solver" in line]
    if not lines or any("SPARSE" not in line.upper() for line in lines):
        raise CharacteriseError(f"{Path(log).name} does not show the Sparse solver for every analysis")

