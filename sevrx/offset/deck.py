"""Decks of the offset bench: one seed's lane with cal asserted, and the nominal slicer."""

from sevrx.offset import OffsetError
from sevrx.offset.mismatch import mismatched_copy, path_text, subcircuits
from sevrx.sim.codes import CODE_FIELDS, pin_levels
from sevrx.sim.constants import PATHS, SKEW, TRIM_CENTRE, UI
from sevrx.sim.deck import KLU, SPARSE, SimError, clock_points, operating_point

TAP_MID = 32
SLICERS = ("data", "error")
PERIOD = 2 * UI

# tap data, +1 with the p leg high
TAP_INPUTS = {"h1_state": "h1", "h2_state": "h2"}


def input_levels(state):
    """Levels of a tap's p and n data inputs for a state of +1 or -1."""
    if state not in (1, -1):
        raise OffsetError(f"tap state {state} is not +1 or -1")
    return (1, 0) if state > 0 else (0, 1)


def initial_codes():
    return {path: {"h1": 0, "h2": 0, "offset": 0, "level": 0, "trim_data": TRIM_CENTRE,
                   "trim_error": TRIM_CENTRE, "h1_state": 1, "h2_state": -1}
            for path in PATHS}


def clock_source(name, node, points):
    """A bench clock leg as a behavioural PWL.

    A V source's PWL sets a breakpoint at every corner, and ngspice restarts
    at a tenth of its step after each one. With both legs that came to a third
    of the time points of a cycle, so the same corners go through a B source,
    which sets none.
    """
    pairs = [f"{time:.10e}, {level:.6g}" for time, level in points]
    rows = [", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return f"B{name} {node} 0 V = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def clock_legs(t_clock, t_stop, vdd):
    """Both legs of the bench clock through 50 ohm, leg n late by the even/odd skew."""
    lines = []
    for leg, delay, invert in (("p", 0.0, False), ("n", SKEW, True)):
        points = clock_points(t_clock, t_stop, vdd, None, delay, invert)
        lines.append(clock_source(f"ck{leg}", f"ck{leg}_src", points))
    lines += ["Rckp ckp_src cki_p 50", "Rckn ckn_src cki_n 50"]
    return lines


def lane_deck(corner, seed, netlist, rx_path, t_clock, t_stop, save):
    """The deck of one seed: front end at rest, both paths and the clocks, cal asserted."""
    blocks = subcircuits(netlist)
    copies = {"rx_term_m": "rx_term", "ctle_m": "ctle", "bias_m": "bias"}
    paths = []
    for path in PATHS:
        text, found = path_text(path, rx_path)
        paths.append(text)
        copies.update(found)
    lines = [f"* sevrx offset bench at {corner.name}, seed {seed}", f".include {corner.header}",
             ".param wires=1", f".include {corner.netlist}"]
    devices = 0
    for copy, cell in sorted(copies.items()):
        text, count = mismatched_copy(blocks, cell, copy, seed)
        lines.append(text)
        devices += count
    lines += paths

    # supplies, bias current, cal asserted
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u", f"Vcal cal 0 {corner.vdd}"]

    # Cal isolates the CTLE from the pad, so no transmitter drives it and the
    # pad rests on its own termination.
    lines += ["xpad rxv_p rxv_n 0 rx_pad", "xterm rxv_p rxv_n in_p in_n cal supply 0 rx_term_m",
              "xctle in_p in_n eq_p eq_n vb_ctle supply 0 ctle_m",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias_m",
              "xclk cki_p cki_n ck_e ck_o supply 0 clkbuf"]
    lines += clock_legs(t_clock, t_stop, corner.vdd)

    # one source a pin, to alter
    codes = initial_codes()
    for path in PATHS:
        for name, pins in CODE_FIELDS.items():
            for pin, level in zip(pins, pin_levels(name, codes[path][name])):
                lines.append(f"V{pin}_{path} {pin}_{path} 0 {corner.vdd * level:.4f}")
        for field_name, tap in TAP_INPUTS.items():
            for leg, level in zip("pn", input_levels(codes[path][field_name])):
                lines.append(f"V{tap}{leg}_{path} {tap}{leg}_{path} 0 {corner.vdd * level:.4f}")

    def port_list(path):
        return " ".join(f"{pin}_{path}" for name in CODE_FIELDS for pin in CODE_FIELDS[name])

    # The latches drive their h1 wires and loads as in rx_lane, but no tap
    # follows them, because the bench holds each tap's data.
    for path, node in (("e", "xpe"), ("o", "xpo")):
        lines.append(f"{node} eq_p eq_n ck_{path} h1p_{path} h1n_{path} q{path}_h1 q{path}_h1b d_{path} e_{path} "
                     f"{port_list(path)} vb_sum vb_tap vcm_ref supply 0 h2p_{path} h2n_{path} rx_path_{path}")
    for node in ("qe_h1", "qe_h1b", "qo_h1", "qo_h1b"):
        lines.append(f"Cw{node} {node} 0 {{2f*cfac}}")
    for node, size in (("in_p", 0.15), ("in_n", 0.15), ("eq_p", 0.5), ("eq_n", 0.5), ("ck_e", 0.5), ("ck_o", 0.5),
                       ("vb_ctle", 0.15), ("vb_sum", 0.15), ("vb_tap", 0.15), ("vcm_ref", 0.15)):
        lines.append(f"Cn{node} {node} 0 {{{size}f*cfac}}")
    for node in ("d_e", "e_e", "d_o", "e_o"):
        lines.append(f"Cload{node} {node} 0 {{1.15f*cfac}}")
    lines += [KLU, ".save " + " ".join(save), ".end"]
    return "\n".join(lines) + "\n", devices


def sparse_nodeset(corner, text, stem):
    """.nodeset lines for a seed's deck from Sparse's operating point of the same deck, every node printed."""
    if text.count(KLU) != 1 or not text.endswith("\n.end\n"):
        raise OffsetError(f"the {stem} deck needs one KLU option line and a closing .end")
    lines = [SPARSE if line == KLU else line for line in text.splitlines()[:-1] if not line.startswith(".save")]
    try:
        return operating_point(corner, "\n".join(lines + [".control", ".endc", ".end"]) + "\n", stem)
    except SimError as error:
        raise OffsetError(str(error)) from None


def with_nodeset(text, nodeset):
    """A seed's deck with the nodeset lines ahead of its closing .end."""
    return text.removesuffix(".end\n") + "\n".join(nodeset) + "\n.end\n"


def slicer_deck(corner, t_clock, t_stop):
    """One nominal slicer loaded by its latch, driven through the summer's load resistance."""
    lines = [f"* sevrx slicer trim sweep at {corner.name}", f".include {corner.header}",
             ".param wires=1", f".include {corner.netlist}",
             "Vdd supply 0 {vdd}", "Vcm cm 0 {0.74*vdd}", "Vinp src_p cm 0", "Vinn src_n cm 0",
             "Rinp src_p in_p {128*rfac}", "Rinn src_n in_n {128*rfac}",
             "Cinp in_p 0 {5f*cfac}", "Cinn in_n 0 {5f*cfac}",
             "Rthp cm th_p {128*rfac}", "Rthn cm th_n {128*rfac}"]
    points = clock_points(t_clock, t_stop, corner.vdd)
    lines += [clock_source("ck", "ck_src", points), "Rck ck_src ck 50", "Cck ck 0 {0.5f*cfac}"]
    for bit, level in enumerate(pin_levels("trim_data", TRIM_CENTRE)):
        lines.append(f"Vt{bit} t{bit} 0 {corner.vdd * level:.4f}")
    lines += ["xs in_p in_n th_p th_n t0 t1 t2 t3 t4 t5 ck s_b r_b supply 0 slicer",
              "xl s_b r_b q_h1 q_h1b q qb supply 0 sr_latch",
              "Cs s_b 0 {0.15f*cfac}", "Cr r_b 0 {0.15f*cfac}", "Cq q 0 {1.15f*cfac}", "Cqb qb 0 {0.15f*cfac}",
              "Ch q_h1 0 {2f*cfac}", "Chb q_h1b 0 {2f*cfac}",
              ".option rshunt=1e9", ".save v(ck) v(q)", ".end"]
    return "\n".join(lines) + "\n"
