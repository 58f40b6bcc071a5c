"""Decks of the offset bench: one seed's lane with cal asserted, and the nominal slicer."""

import numpy as np

from sevrx import prbs, tx
from sevrx.offset import OffsetError
from sevrx.offset.mismatch import mismatched_copy, path_text, subcircuits
from sevrx.sim.constants import ROOT, SKEW, UI
from sevrx.sim.deck import clock_points

TRIM_BITS = 6
TRIM_CENTRE = 32
TRIM_TOP = 2 ** TRIM_BITS - 1
OFFSET_TOP = 63
TAP_MID = 32
SLICERS = ("data", "error")
PATHS = ("e", "o")
PERIOD = 2 * UI

CODE_FIELDS = {
    "h1": ["h1c%d" % bit for bit in range(6)] + ["h1s"],
    "h2": ["h2c%d" % bit for bit in range(6)] + ["h2s"],
    "offset": ["oc%d" % bit for bit in range(6)] + ["os"],
    "level": ["lc%d" % bit for bit in range(7)] + ["pol"],
    "trim_data": ["td%d" % bit for bit in range(TRIM_BITS)],
    "trim_error": ["te%d" % bit for bit in range(TRIM_BITS)],
}

# data inputs of the h1 and h2 taps, held by the bench: +1 drives the p leg high
TAP_INPUTS = {"h1_state": "h1", "h2_state": "h2"}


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


def input_levels(state):
    """Levels of a tap's p and n data inputs for a state of +1 or -1."""
    if state not in (1, -1):
        raise OffsetError(f"tap state {state} is not +1 or -1")
    return (1, 0) if state > 0 else (0, 1)


def initial_codes():
    return {path: {"h1": 0, "h2": 0, "offset": 0, "level": 0, "trim_data": TRIM_CENTRE,
                   "trim_error": TRIM_CENTRE, "h1_state": 1, "h2_state": -1}
            for path in PATHS}


def deck_text(corner, seed, netlist, rx_path, t_clock, t_stop, save):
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

    # static codes and tap data, one source a pin so that each can be altered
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

    # wires and local nets as in rx_lane; the demux inputs are replaced by their load
    for node in ("qe_h1", "qe_h1b", "qo_h1", "qo_h1b"):
        lines.append(f"Cw{node} {node} 0 {{2f*cfac}}")
    for node, size in (("in_p", 0.15), ("in_n", 0.15), ("eq_p", 0.5), ("eq_n", 0.5), ("ck_e", 0.5), ("ck_o", 0.5),
                       ("vb_ctle", 0.15), ("vb_sum", 0.15), ("vb_tap", 0.15), ("vcm_ref", 0.15)):
        lines.append(f"Cn{node} {node} 0 {{{size}f*cfac}}")
    for node in ("d_e", "e_e", "d_o", "e_o"):
        lines.append(f"Cload{node} {node} 0 {{1.15f*cfac}}")
    lines += [".option rshunt=1e9 klu", ".save " + " ".join(save), ".end"]
    return "\n".join(lines) + "\n", devices
