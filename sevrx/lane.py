"""Transistor lane bench: PRBS7 through the coupled channel into rx_lane, recovered bits against those sent."""

import argparse
import json
import resource
import sys
from dataclasses import dataclass, field

import numpy as np

from sevrx import compare, energy, eye, launch, model, model_bench, prbs, tx, waves
from sevrx.sim import link
from sevrx.sim.codes import CODE_PINS, PathCodes
from sevrx.sim.constants import PATHS, ROOT, SKEW, STEP, UI
from sevrx.sim.deck import (KLU, SPARSE, Corner, SimError, bench_clock, clock_lines, operating_point, read_run, run_deck,
                             with_nodeset)

START_BITS = 16
DEMUX_BITS = 16
# The last compared bit reaches the word outputs about DEMUX_BITS after its
# sampling instant (16.7 measured); two more leave room for the clk_word edge
# that delivers it.
LATENCY_GUARD = 2
ERROR_MARGIN = 0.015

# margin scan, 0.75 UI either way
SCAN_STEP = 1e-12
SCAN_POINTS = 62

SEEDS = {"victim": 1, "a1": 37, "a2": 101}

LANE_SOURCES = ["spice/rx_path.sp", "spice/h1_wires.sp", "spice/demux.sp", "spice/rx_lane.sp"]

# codes the logic trains
TRAINED = ("h1", "h2", "offset", "level", "trim_data", "trim_error")


class LaneError(SimError):
    pass


@dataclass
class Stimulus:
    """What the bench drives into one lane run."""
    victim: np.ndarray
    aggressors: list
    t_data: float
    t_clock: float
    t_stop: float
    codes: dict = field(default_factory=lambda: {"e": PathCodes(), "o": PathCodes()})
    wires: float = 1.0

    def drives(self):
        """Differential open-circuit drive of each transmitter as PWL corners."""
        return {"v": tx.pwl_points(self.victim, UI, self.t_data),
                "a1": tx.pwl_points(self.aggressors[0], UI, self.t_data),
                "a2": tx.pwl_points(self.aggressors[1], UI, self.t_data)}


def deck_text(corner, stimulus, save, data_file):
    """The whole ngspice deck of one lane run."""
    vdd = corner.vdd
    lines = [f"* sevrx lane at {corner.name}", f".include {corner.header}", f".param wires={stimulus.wires}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in LANE_SOURCES] + [f".include {path}" for path in link.SOURCES]

    # The supply node is not called vdd, because ngspice renamed an instance's node vdd
    # after the parameter vdd on the behavioural lane and cut the lane off its supply.
    lines += ["Vdd supply 0 {vdd}", "Iref supply iref 100u", "Vcal cal 0 0",
              f"Vrst rst 0 PWL(0 {vdd} 0.2n {vdd} 0.22n 0)"]

    # transmitters and channel
    lines += link.link_lines(stimulus.drives())

    # bench clock
    lines += clock_lines(bench_clock(stimulus.t_clock, stimulus.t_stop, vdd))

    # static codes
    ports = []
    for path in PATHS:
        lines += stimulus.codes[path].static_lines(path, vdd)
        ports += [f"{pin}_{path}" for pin in CODE_PINS]

    outputs = [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)] + ["clk_word"]
    lines.append("Xlane rxv_p rxv_n cki_p cki_n iref rst cal " + " ".join(ports + outputs) + " supply 0 rx_lane")
    for node in outputs:
        lines.append(f"Cload_{node} {node} 0 1f")

    # A gigaohm from every node to ground lets the operating point converge at the
    # cold corners, where the latches and dynamic flip-flops leave it singular; it
    # leaks under a nanoampere a node. KLU takes less CPU a time step than Sparse on
    # this deck, but its operating point failed at tt, so the run starts from the
    # nodeset of an operating point found with Sparse.
    lines.append(KLU)
    lines += [".control", "set num_threads=1", f"tran {STEP:.0e} {stimulus.t_stop:.4e} 0 {STEP:.0e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(save), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_node(path, name):
    return f"v(xlane.xp{path}.{name})"


def error_mismatches(values, threshold, observed, margin=ERROR_MARGIN):
    """Error bits that disagree with the sign of the slicer input against its threshold.

    Samples within margin of the threshold are left out, because the slicer's
    own offset and aperture decide those. Returns the mismatches, the bits
    checked, and how many of those lie on the threshold's own side of zero,
    the only ones that test the threshold itself.
    """
    values = np.asarray(values, dtype=float)
    observed = np.asarray(observed)
    if values.ndim != 1 or values.shape != observed.shape or values.size == 0:
        raise ValueError("error check needs equal, non-empty sample and bit arrays")
    if not np.all(np.isfinite(values)) or not np.all((observed == 0) | (observed == 1)):
        raise ValueError("error check needs finite samples and bits of 0 and 1")
    clear = np.abs(values - threshold) > margin
    expected = (values > threshold).astype(np.uint8)
    same_side = clear & (np.sign(values) == np.sign(threshold))
    return int(np.sum(observed[clear] != expected[clear])), int(np.sum(clear)), int(np.sum(same_side))


def words(time, data, vdd, t_from):
    """Serial stream from d0..d7 (or e0..e7) sampled on the rising edges of clk_word after t_from."""
    edges = waves.crossings(time, data["v(clk_word)"], vdd / 2)
    edges = edges[edges > t_from]
    streams = {}
    for kind in "de":
        bits = np.stack([waves.logic_levels(time, data[f"v({kind}{index})"], edges, vdd) for index in range(8)], 1)
        streams[kind] = bits.reshape(-1)
    return edges, streams


def run_lane(corner, wires=1.0):
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_self = resource.getrusage(resource.RUSAGE_SELF)

    # training on the bit model
    trained = model_bench.train(corner, wires, fast=False)
    params = trained.params
    instant = trained.phase
    codes = {path: PathCodes(**{name: int(trained.codes[path][name]) for name in TRAINED},
                             polarity=polarity)
             for path, polarity in (("e", 0), ("o", 1))}

    # patterns
    flight_bits = int(np.ceil(instant / UI))
    latency_guess = flight_bits + DEMUX_BITS
    count = START_BITS + 127
    victim = prbs.prbs(7, count, SEEDS["victim"])
    aggressors = [prbs.prbs(7, count, SEEDS["a1"]), prbs.prbs(9, count, SEEDS["a2"])]

    # first even sample on the first bit
    t_data = 0.4e-9
    t_clock = t_data + instant - params.insertion["e"] - params.aperture["e"]
    while t_clock < 50e-12:
        t_clock += 2 * UI
    t_stop = t_data + instant + (count + DEMUX_BITS + LATENCY_GUARD) * UI
    stimulus = Stimulus(victim, aggressors, t_data, t_clock, t_stop, codes=codes, wires=wires)

    # transistor run
    save = ["v(xlane.ck_e)", "v(xlane.ck_o)", "v(clk_word)", "i(vdd)"]
    save += [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]
    for path in "eo":
        save += [path_node(path, "sum_p"), path_node(path, "sum_n")]
    text = deck_text(corner, stimulus, save, "lane.dat")
    if text.count(KLU) != 1:
        raise SimError("the lane deck holds no single KLU option line to start from a Sparse operating point")
    run_deck(corner, with_nodeset(text, operating_point(corner, text.replace(KLU, SPARSE), "lane_op")), "lane")
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = read_run(corner.folder / "lane.dat", save, t_stop)
    time = data["time"]
    vdd = corner.vdd

    # words against the sent bits
    first_arrival = t_data + instant
    edges, streams = words(time, data, vdd, first_arrival)
    launched = launch.launch_window(time, data["v(clk_word)"], {name: data[f"v({name})"] for name in launch.OUTPUTS},
                                    vdd, first_arrival)
    # start-up bits are dropped from the sent side, so the offset found is START_BITS too large
    found_alignment = compare.align(victim[START_BITS:], streams["d"], max_latency=latency_guess + START_BITS + 24,
                                    skip=0)
    offset = found_alignment.latency_bits - START_BITS
    checked = found_alignment.bits

    # eyes and error slicers
    heights = {}
    model_heights = {}
    lane_instants = {}
    samples = {}
    offsets = np.arange(-SCAN_POINTS, SCAN_POINTS + 1) * SCAN_STEP
    scans = {}
    widths = {}
    mismatches = 0
    compared_error = 0
    same_polarity = 0
    for path, clock in (("e", "v(xlane.ck_e)"), ("o", "v(xlane.ck_o)")):
        instants = waves.crossings(time, data[clock], vdd / 2) + params.aperture[path]
        index = np.round((instants - t_data - instant - (SKEW if path == "o" else 0.0)) / UI).astype(int)
        keep = (index >= START_BITS) & (index < count)
        instants, index = instants[keep], index[keep]
        if np.any(index % 2 != (0 if path == "e" else 1)):
            raise LaneError(f"path {path} samples bits of the wrong parity")
        summed = data[path_node(path, "sum_p")] - data[path_node(path, "sum_n")]
        values = eye.sample(time, summed, instants)
        heights[path] = eye.inner_eye_height(values, victim[index])
        scans[path] = eye.margin_scan(time, summed, instants, victim[index], offsets)
        left, right = eye.eye_edges(offsets, scans[path])
        widths[path] = (right - left) / UI
        lane_instants[path] = float(np.mean(instants - t_data - index * UI))
        samples[path] = index

        threshold = (1 - 2 * codes[path].polarity) * codes[path].level * params.lsb["level"][path]
        stream_index = index + offset
        inside = (stream_index >= 0) & (stream_index < streams["e"].size)
        found = error_mismatches(values[inside], threshold, streams["e"][stream_index[inside]])
        mismatches += found[0]
        compared_error += found[1]
        same_polarity += found[2]
    _, worst = eye.worse_path(heights)
    _, narrowest = eye.worse_path(widths)

    # model eye on the same bits
    twin = model.BitModel(params, lane_instants, noise=False)
    modelled, _ = twin.summer_values({path: vars(codes[path]) for path in "eo"}, victim, aggressors)
    for path in "eo":
        model_heights[path] = eye.inner_eye_height(modelled[samples[path]], victim[samples[path]])
    agreement = eye.agreement_pct(model_heights, heights)

    # energy and common mode
    t_first = t_data + instant + START_BITS * UI
    per_bit = energy.energy_per_bit(time, data["i(vdd)"], vdd, t_first, t_first + checked * UI, checked)
    window = (time >= t_first) & (time <= t_first + checked * UI)
    common = {}
    for path in "eo":
        middle = (data[path_node(path, "sum_p")] + data[path_node(path, "sum_n")])[window] / 2
        common[path] = float(np.trapezoid(middle, time[window]) / np.ptp(time[window]))

    # figures
    cpu_end = resource.getrusage(resource.RUSAGE_SELF)
    cpu_lane = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    cpu = cpu_lane + (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_self.ru_utime + cpu_self.ru_stime)
    figures = {
        "errors": found_alignment.errors + mismatches,
        "bits": checked,
        "latency_bits": latency_in_bits(offset, edges, t_data),
        "eye_height_mv": worst * 1e3,
        "eye_width_ui": narrowest,
        "energy_pj_per_bit": per_bit,
        "agreement_pct": agreement,
        "model_eye_mv": min(model_heights.values()) * 1e3,
        "data_errors": found_alignment.errors,
        "error_slicer_mismatches": mismatches,
        "error_slicer_checked": compared_error,
        "error_slicer_same_polarity": same_polarity,
        "eye_even_mv": heights["e"] * 1e3,
        "eye_odd_mv": heights["o"] * 1e3,
        "eye_width_even_ui": widths["e"],
        "eye_width_odd_ui": widths["o"],
        "model_eye_even_mv": model_heights["e"] * 1e3,
        "model_eye_odd_mv": model_heights["o"] * 1e3,
        "summer_cm_even_v": common["e"],
        "summer_cm_odd_v": common["o"],
        "training_us": trained.training_us,
        "sampling_phase_ps": instant * 1e12,
        "clock_insertion_ps": params.insertion["e"] * 1e12,
        "launch_min_ps": launched[0] * 1e12,
        "launch_max_ps": launched[1] * 1e12,
        "launch_outside_sdc_ps": launch.outside(launched, launch.load()),
        "cpu_s": cpu,
    }
    figures.update(model_bench.code_figures(trained))
    run = {"corner": corner.name, "t_data": t_data, "instant": instant, "ui": UI, "skew": SKEW, "count": count,
           "start_bits": START_BITS, "wires": wires, "victim": victim.tolist(), "bits": checked,
           "errors": figures["errors"]}
    (corner.folder / "lane.json").write_text(json.dumps(run))
    margin = {"corner": corner.name, "wires": wires, "ui_ps": UI * 1e12, "offset_ps": (offsets * 1e12).tolist(),
              "eye_height_mv": {path: (scans[path] * 1e3).tolist() for path in "eo"},
              "eye_width_ui": widths, "bits": checked}
    (corner.folder / "margin.json").write_text(json.dumps(margin))
    return figures


def latency_in_bits(offset, edges, t_data):
    """Bits from a bit's launch at the transmitter to the clk_word edge that delivers it."""
    first_word = edges[0]
    # received bit i = sent bit i - offset, in word i // 8
    launches = []
    for received in range(8, 8 * min(len(edges), 20)):
        sent = received - offset
        if sent >= 0:
            launches.append((edges[received // 8] - (t_data + sent * UI)) / UI)
    if not launches or first_word <= t_data:
        raise LaneError("no word was delivered after the pattern started")
    return float(np.max(launches))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wires", type=float, default=1.0, help="scale of the summers' wire loads")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment("lane")
        figures = run_lane(corner, args.wires)
    except (RuntimeError, compare.AlignmentError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print(f"lane at {corner.name}: codes trained by the logic (RTL in Verilator) on the bit model of this corner")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
