"""Slicers alone: trim switching points by bisection, aperture and input-pair gm."""

import re

import numpy as np

from sevrx import tx, waves
from sevrx.characterise.receiver import LOOP_MAX_TIME_STEP, OUTPUT_STEP, CharacteriseError, deck_header
from sevrx.sim.constants import SKEW, TRIM_BITS, TRIM_CENTRE, TRIM_TOP
from sevrx.sim.deck import clock_points, operating_point, read_figures, read_run, run_deck, with_nodeset

SLICER_SOURCE_R = 128
SLICER_LEVEL = 64
SEARCH_SPANS = {"data": (-0.2, 0.2), "error": (-0.1, 0.35)}
SEARCH_STEPS = 8
APERTURE_AMPLITUDE = 0.01
# aperture search, from the first clock rise
APERTURE_SPAN = (0.0, 100e-12)
APERTURE_EDGE = 5e-12
SLICER_CLOCK = 50e-12
SLICER_STOP = 0.2e-9
# The nominal slicers sit at the centre code and level 0, where the trim
# starts. A narrow span puts 8 steps within 0.25 mV.
NOMINAL_SPAN = (-0.03, 0.03)


def trim_slicers():
    """(name, kind, trim code) of the slicers on the bisection bench."""
    return [(f"{kind}_{code}", kind, code) for kind in ("data", "error") for code in (0, TRIM_CENTRE, TRIM_TOP)]


def nominal_slicers():
    """(name, kind, trim code) of the data and error slicer as the trim finds them, level 0."""
    return [(f"{kind}_nominal", kind, TRIM_CENTRE) for kind in ("data", "error")]


def search_spans():
    spans = {name: SEARCH_SPANS[kind] for name, kind, _ in trim_slicers()}
    spans.update({name: NOMINAL_SPAN for name, _, _ in nominal_slicers()})
    spans["aperture"] = APERTURE_SPAN
    return spans


def slicer_deck(corner, common_mode, levels, step_time, data_file):
    """Six trim slicers at fixed inputs and one slicer seeing a step at step_time, all on ck_e.

    levels maps each trim slicer's name to its differential input. Each input
    comes from the bench through the summer's load resistance. The data
    slicers' thresholds are vcm_ref, and each error slicer has its own
    threshold DAC at level 64, pol low. One DAC shared by the three error
    slicers lowered their switching points by 3 mV and their trim LSB by 2%.
    A third clock buffer drives the two nominal slicers alone, as a path's
    ck_e does in the lane, and their error slicer's DAC is at level 0.
    """
    vdd = corner.vdd
    lines = deck_header(corner, "slicer trim and aperture", [])
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias",
              f"Vcm cm 0 {common_mode:.6f}"]
    level = " ".join("supply" if (SLICER_LEVEL >> bit) & 1 else "0" for bit in range(7))
    level_zero = " ".join(["0"] * 7)

    # three clock buffers on one bench clock
    for leg, delay, invert in (("p", 0.0, False), ("n", SKEW, True)):
        points = clock_points(SLICER_CLOCK, SLICER_STOP, vdd, None, delay, invert)
        lines.append(f"Vck{leg} ck{leg}_src 0 PWL(\n{tx.pwl_text(points, 1.0)} )")
    for buffer in ("a", "b", "c"):
        lines += [f"Rck{buffer}p ckp_src cki{buffer}_p 50", f"Rck{buffer}n ckn_src cki{buffer}_n 50",
                  f"xclk{buffer} cki{buffer}_p cki{buffer}_n ck_{buffer} cko_{buffer} supply 0 clkbuf",
                  f"cck_{buffer} ck_{buffer} 0 {{0.5f*cfac}}"]

    # trim slicers and the aperture slicer
    slicers = [(name, kind, code, f"{levels[name] / 2:.6f}") for name, kind, code in trim_slicers()]
    start = step_time - APERTURE_EDGE / 2
    step = (f"PWL(0 {-APERTURE_AMPLITUDE / 2:.6f} {start * 1e12:.4f}p {-APERTURE_AMPLITUDE / 2:.6f} "
            f"{(start + APERTURE_EDGE) * 1e12:.4f}p {APERTURE_AMPLITUDE / 2:.6f})")
    slicers.append(("aperture", "data", TRIM_CENTRE, step))
    clocks = {name: "ck_a" if index < 4 else "ck_b" for index, (name, *_) in enumerate(slicers)}
    # nominal slicers on ck_c
    for name, kind, code in nominal_slicers():
        slicers.append((name, kind, code, f"{levels[name] / 2:.6f}"))
        clocks[name] = "ck_c"
    for name, kind, code, drive in slicers:
        clock = clocks[name]
        threshold = "vcm_ref vcm_ref"
        if kind == "error":
            threshold = f"th_{name}_p th_{name}_n"
            dac = level_zero if clock == "ck_c" else level
            lines.append(f"xthr_{name} {dac} 0 vcm_ref {threshold} supply 0 thr_dac")
            lines += [f"c_th_{name}_{leg} th_{name}_{leg} 0 {{0.15f*cfac}}" for leg in "pn"]
        lines += [f"Vin_{name}_p src_{name}_p cm {drive}", f"Vin_{name}_n cm src_{name}_n {drive}",
                  f"Rin_{name}_p src_{name}_p in_{name}_p {{{SLICER_SOURCE_R}*rfac}}",
                  f"Rin_{name}_n src_{name}_n in_{name}_n {{{SLICER_SOURCE_R}*rfac}}",
                  f"Cin_{name}_p in_{name}_p 0 {{5f*cfac}}", f"Cin_{name}_n in_{name}_n 0 {{5f*cfac}}"]
        trim = " ".join("supply" if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS))
        lines.append(f"xs_{name} in_{name}_p in_{name}_n {threshold} {trim} {clock} s_{name} r_{name} "
                     "supply 0 slicer")
        lines.append(f"xl_{name} s_{name} r_{name} qh_{name} qhb_{name} q_{name} qb_{name} supply 0 sr_latch")
        for node in (f"s_{name}", f"r_{name}", f"qb_{name}"):
            lines.append(f"c_{node} {node} 0 {{0.15f*cfac}}")
        for node in (f"qh_{name}", f"qhb_{name}", f"q_{name}"):
            lines.append(f"c_{node} {node} 0 {{2f*cfac}}")
    lines += [f"c_{node} {node} 0 {{0.15f*cfac}}" for node in ("vcm_ref", "cm")]
    lines.append(".option rshunt=1e9")
    nodes = ["v(ck_a)", "v(ck_b)"] + [f"v(q_{name})" for name, *_ in slicers]
    lines += [".control", "set num_threads=1",
              f"tran {OUTPUT_STEP:.0e} {SLICER_STOP:.4e} 0 {LOOP_MAX_TIME_STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(nodes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def slicer_search(corner, common_mode):
    """Switching point of each trim and nominal slicer and the aperture, each by bisection over SEARCH_STEPS runs."""
    spans = search_spans()
    low = {name: span[0] for name, span in spans.items()}
    high = {name: span[1] for name, span in spans.items()}
    edges = []
    nodeset = None
    # bisection, every slicer at once
    for _ in range(SEARCH_STEPS):
        middle = {name: (low[name] + high[name]) / 2 for name in low}
        text, nodes = slicer_deck(corner, common_mode, middle, SLICER_CLOCK + middle["aperture"], "slicer.dat")
        nodeset = nodeset or operating_point(corner, text, "slicer_op")
        run_deck(corner, with_nodeset(text, nodeset), "slicer")
        data = read_run(corner.folder / "slicer.dat", nodes, SLICER_STOP)
        time = data["time"]
        rises = waves.crossings(time, data["v(ck_b)"], corner.vdd / 2)
        if rises.size != 1:
            raise CharacteriseError(f"the slicer bench clock rose {rises.size} times, not once")
        edges.append(float(rises[0]))

        # A one means the input, or the step for the aperture slicer, came
        # ahead of the switching point. Near the end of the search a slicer
        # can still be resolving when the run ends; its input then lies
        # within its metastable window, so either way keeps the switching
        # point inside the bracket and the latch is read against vdd / 2.
        for name in low:
            decided = bool(data[f"v(q_{name})"][-1] > corner.vdd / 2)
            if decided == (name != "aperture"):
                high[name] = middle[name]
            else:
                low[name] = middle[name]

    # switching points
    points = {}
    for name in low:
        span = spans[name]
        if low[name] == span[0] or high[name] == span[1]:
            raise CharacteriseError(f"slicer {name} switches outside its search span {span}")
        points[name] = (low[name] + high[name]) / 2
    if np.ptp(edges) > 0.2e-12:
        raise CharacteriseError("the slicer bench clock moved between runs")
    aperture = SLICER_CLOCK + points.pop("aperture") - edges[0]
    return points, aperture


def measure_slicers(corner, common_mode):
    """Trim and nominal switching points, aperture and input-pair figures of the slicers alone."""
    netlist = corner.netlist.read_text()
    input_device, others = integrating_devices(netlist)
    devices = [input_device] + others
    points, aperture = slicer_search(corner, common_mode)
    log = run_deck(corner, gm_deck(corner, common_mode, devices, latch_pmos(netlist)), "gm")
    found = read_figures(log, [f"gm_{device}_{name}" for device in devices for name in ("start", "end")]
                         + ["pmos_vth"])
    return {"points": points, "aperture": aperture, "gm": found, "input_device": input_device, "others": others}


def integrating_devices(netlist):
    """The in_p device, and every device off the input pair that integrates onto x_p or x_n.

    Those are the NMOS devices with a drain on x_p or x_n and the source on
    tail: besides the input pair, the threshold pair and any trim pair.
    """
    found = re.search(r"^\.subckt slicer (.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError("the netlist holds no slicer subcircuit")
    devices = {}
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith(("N", "M")) or "nmos" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if source == "tail" and drain in ("x_p", "x_n"):
            devices[fields[0].lower()] = gate
    inputs = [name for name, gate in devices.items() if gate == "in_p"]
    if len(inputs) != 1 or [gate for gate in devices.values()].count("in_n") != 1:
        raise CharacteriseError("the slicer netlist shows no single input pair on x_p and x_n")
    return inputs[0], sorted(name for name, gate in devices.items() if gate not in ("in_p", "in_n"))


def latch_pmos(netlist):
    """The PMOS of the slicer's cross-coupled pair that pulls s_b up, from its netlist."""
    found = re.search(r"^\.subckt slicer (.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError("the netlist holds no slicer subcircuit")
    names = []
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and "pmos" in fields[5].lower():
            if [field.lower() for field in fields[1:3]] == ["s_b", "r_b"]:
                names.append(fields[0].lower())
    if len(names) != 1:
        raise CharacteriseError(f"the slicer netlist shows {len(names)} cross-coupled PMOS on s_b, not one")
    return names[0]


def gm_deck(corner, common_mode, devices, pmos=None):
    """Two data slicers with the clock high and both outputs held at the supply.

    In the first the internal nodes x_p and x_n are held at the supply too,
    as at the clock edge; in the second they have fallen as far as the held
    outputs let them, as at the end of integration.
    """
    lines = deck_header(corner, "slicer input pair during integration", [])
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u",
              "xbias iref vb_ctle vb_sum vb_tap vcm_ref supply 0 bias",
              f"Vin in 0 {common_mode:.6f}", "Vck ck 0 {vdd}", "Vs s_b 0 {vdd}", "Vr r_b 0 {vdd}",
              "Vxp xstart.x_p 0 {vdd}", "Vxn xstart.x_n 0 {vdd}"]
    trim = " ".join("supply" if (TRIM_CENTRE >> bit) & 1 else "0" for bit in range(TRIM_BITS))
    for name in ("xstart", "xend"):
        lines.append(f"{name} in in vcm_ref vcm_ref {trim} ck s_b r_b supply 0 slicer")
    # gm at both ends of integration
    lines += [".control", "set num_threads=1", "op"]
    if pmos:
        lines += [f"let pmos_vth = @n.xstart.{pmos}[vth]", 'echo "pmos_vth = $&pmos_vth"']
    for name in ("start", "end"):
        for device in devices:
            lines += [f"let gm_{device}_{name} = @n.x{name}.{device}[gm]",
                      f'echo "gm_{device}_{name} = $&gm_{device}_{name}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_gm(found, device):
    """gm averaged over the integration, taken as falling linearly from its start to its end value."""
    start, end = found[f"gm_{device}_start"], found[f"gm_{device}_end"]
    if not (start > 0 and end > 0):
        raise CharacteriseError(f"slicer device {device} shows no gm during integration")
    return (start + end) / 2


def common_reach(reaches):
    """Trim reach that every slicer kind covers: the smaller move each way from the centre code."""
    if not reaches:
        raise CharacteriseError("no trim reach given")
    for name, (low, high) in reaches.items():
        if not (np.isfinite(low) and np.isfinite(high)) or not low < 0 < high:
            raise CharacteriseError(f"the {name} trim does not move the switching point both ways")
    return {"low": float(max(low for low, _ in reaches.values())),
            "high": float(min(high for _, high in reaches.values()))}


