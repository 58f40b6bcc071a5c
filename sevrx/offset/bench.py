"""The offset bench over its seeds at one corner, and its figures."""

import argparse
import os
import resource
import sys

from sevrx.offset import OffsetError
from sevrx.offset.phases import measure_seed
from sevrx.offset.searches import data_after_loop, reach_figures, sweep_trim, worst
from sevrx.offset.session import Lane, SlicerBench
from sevrx.sim.constants import PATHS, ROOT
from sevrx.sim.deck import Corner, SimError
from sevrx.sim.kit import KitError

SEEDS = tuple(range(1, 9))
# cycle limits
SEED_CYCLES = 64
SWEEP_CYCLES = 400


def parse_seeds(text):
    """Seeds from a list such as "9-16,20"; every seed must be a positive integer and appear once."""
    seeds = []
    for item in text.split(","):
        first, _, last = item.strip().partition("-")
        try:
            low, high = int(first), int(last or first)
        except ValueError:
            raise OffsetError(f"seed list {text!r} is not numbers and ranges") from None
        if low < 1 or high < low:
            raise OffsetError(f"seed range {item.strip()!r} is empty or below 1")
        seeds += range(low, high + 1)
    if len(set(seeds)) != len(seeds):
        raise OffsetError(f"seed list {text!r} names a seed twice")
    return tuple(seeds)


def trim_transfer(corner, cycles=SWEEP_CYCLES):
    """Switching point of the nominal slicer at every trim code, and how many reads came late."""
    bench = SlicerBench(corner, cycles)
    try:
        return sweep_trim(bench.decide), bench.late
    finally:
        bench.close()


def summarise(results, reach):
    """Figures of the bench from each seed's result and the trim sweep, in mV where a voltage."""
    figures = {"trim_reach_low_mv": reach["low"] * 1e3, "trim_reach_high_mv": reach["high"] * 1e3,
               "trim_step_max_mv": reach["step_max"] * 1e3, "trim_step_min_mv": reach["step_min"] * 1e3}
    own, after_loop, lsbs, shifts = {}, {}, [], []
    failures = open_brackets = cycles = 0
    for seed, result in results.items():
        for key, value in result["before"].items():
            figures[f"offset_seed{seed}_{key}_mv"] = value * 1e3
        for taps in ("idle", "mid"):
            for key, value in result[taps].items():
                own[f"seed{seed} {key} taps {taps}"] = value
                figures[f"residual_seed{seed}_{key}_{taps}_mv"] = value * 1e3
            for path in PATHS:
                after_loop[f"seed{seed} data_{path} after the offset loop, taps {taps}"] = data_after_loop(
                    result[taps][f"data_{path}"], result[taps][f"error_{path}"], result["lsb"][path])
        lsbs += list(result["lsb"].values())
        shifts += list(result["zero_shift"].values())
        failures += result["trim_failures"]
        open_brackets += result["open"]
        cycles += result["cycles"]
    own_name, own_value = worst(own)
    loop_name, loop_value = worst(after_loop)
    figures.update({
        "residual_mv": max(abs(own_value), abs(loop_value)) * 1e3,
        "residual_own_mv": abs(own_value) * 1e3,
        "residual_after_loop_mv": abs(loop_value) * 1e3,
        "samples": len(results),
        "offset_lsb_mv": max(lsbs) * 1e3,
        "tap_zero_shift_mv": max(abs(shift) for shift in shifts) * 1e3,
        "trim_failures": failures,
        "open_brackets": open_brackets,
        "cycles": cycles,
    })
    return figures, own_name, loop_name


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_bench(corner, seeds=SEEDS):
    before = cpu_seconds()
    netlist = corner.netlist.read_text()
    rx_path = (ROOT / "spice/rx_path.sp").read_text()
    transfer, late = trim_transfer(corner)
    reach = reach_figures(transfer)
    results = {}
    for seed in seeds:
        lane = Lane(corner, seed, netlist, rx_path, SEED_CYCLES)
        results[seed] = measure_seed(lane, transfer)
    figures, own_name, loop_name = summarise(results, reach)
    figures["late_decisions"] = late + sum(result["late"] for result in results.values())
    figures["corrected_decisions"] = sum(result["corrected"] for result in results.values())
    figures["cpu_s"] = cpu_seconds() - before
    return figures, own_name, loop_name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset bench: slicer offsets under fixed mismatch seeds.")
    # Signoff gives a bench no arguments, so the seeds can also come from the environment.
    parser.add_argument("--seeds", default=os.environ.get("SEVRX_OFFSET_SEEDS"),
                        help="seeds such as 9-16,20 in place of 1 to 8")
    args = parser.parse_args(argv)
    try:
        seeds = parse_seeds(args.seeds) if args.seeds else SEEDS
        corner = Corner.from_environment()
        figures, own_name, loop_name = run_bench(corner, seeds)
    except (OffsetError, SimError, KitError, ValueError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    if seeds != SEEDS:
        print(f"seeds: {', '.join(str(seed) for seed in seeds)}")
    print(f"worst own residual: {own_name}")
    print(f"worst data slicer after the offset loop: {loop_name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
