"""The three characterisation decks in turn, the parameter file and its printed figures."""

import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from sevrx import slicer_noise
from sevrx.characterise.front import STEP_WINDOWS, STEP_LENGTH, measure_front
from sevrx.characterise.loop import (FAST_RATE, FAST_SKEW, FAST_STOP, FAST_UI, LOOP_STOP, RATES, loop_deck,
                                     loop_nodes, loop_timing)
from sevrx.characterise.receiver import OUTPUT_STEP, CharacteriseError
from sevrx.characterise.responses import fit_lsb, held, pulse_response
from sevrx.characterise.slicers import SLICER_LEVEL, common_reach, mean_gm, measure_slicers
from sevrx.sim.constants import SKEW, TRIM_CENTRE, TRIM_TOP, UI
from sevrx.sim.deck import Conditions, Corner, SimError, read_run, run_deck

GENERATOR = "python3 -m sevrx.characterise"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise_with_checks(corner, conditions=None, wires=1.0, fast=True):
    """The parameter file and the bench's own check figures.

    The front-end deck gives the DAC steps, the step responses and the noise,
    the clocked loop the clock insertion, the h1 settling and the slicers'
    integration time, and the slicers alone their trims, switching points,
    aperture and gm. The even and odd slicers are the same cell with the same
    loads, so the figures of the slicer deck are given for both paths. With
    fast, the loop runs on at 14 Gb/s and the checks carry the parameter file
    of that rate under "fast".
    """
    conditions = conditions or Conditions.from_environment("characterisation")
    cpu_start = cpu_seconds()
    vdd = corner.vdd

    # front end
    front = measure_front(corner, wires)
    lsb, steps = front["lsb"], front["steps"]
    cpu_front = cpu_seconds() - cpu_start

    # clocked loop
    stop = FAST_STOP if fast else LOOP_STOP
    run_deck(corner, loop_deck(corner, "loop.dat", wires, fast), "loop")
    loop = read_run(corner.folder / "loop.dat", loop_nodes(), stop)
    cpu_loop = cpu_seconds() - cpu_start - cpu_front

    # slicers alone
    cm = float(np.mean(list(front["common_mode"].values())))
    alone = measure_slicers(corner, cm)
    points, aperture, found = alone["points"], alone["aperture"], alone["gm"]
    input_device, others = alone["input_device"], alone["others"]
    # trim LSBs and reach
    trim_lsb = {}
    reach = {}
    for kind in ("data", "error"):
        codes = [0, TRIM_CENTRE, TRIM_TOP]
        values = [points[f"{kind}_{code}"] for code in codes]
        trim_lsb[kind] = fit_lsb(codes, values)
        reach[kind] = (min(values[0], values[2]) - values[1], max(values[0], values[2]) - values[1])

    # integration ends once the outputs have fallen by a PMOS threshold and the cross-coupled pair turns on
    drop = abs(found["pmos_vth"]) / vdd
    if not 0.05 < drop < 0.8:
        raise CharacteriseError(f"a PMOS threshold of {found['pmos_vth']:.3f} V is not plausible")
    gm = {"gm_input": mean_gm(found, input_device), "gm_others": sum(mean_gm(found, device) for device in others)}
    rates = RATES if fast else {"lane": RATES["lane"]}
    timing = {name: loop_timing(loop, rate, vdd, aperture, drop) for name, rate in rates.items()}

    def noise(integration):
        slicer_rms = slicer_noise.input_noise_rms(gm["gm_input"], integration, conditions.temperature_c,
                                                  gm["gm_others"])
        return {"front_end": front["noise"], "slicer": slicer_rms,
                "total": float(np.hypot(front["noise"], slicer_rms))}

    # parameter file
    lane = timing["lane"]
    result = {
        "generator": f"{GENERATOR} (corner {corner.name})",
        "corner": corner.name, "vdd": vdd, "rfac": conditions.rfac, "cfac": conditions.cfac,
        "ui_s": UI, "skew_s": SKEW,
        "step": {"dt_s": OUTPUT_STEP, **{f"{name}_v": held(steps[name], STEP_LENGTH).tolist()
                                         for name, _ in STEP_WINDOWS}},
        "step_simulated_s": dict(STEP_WINDOWS),
        "y0_v": front["y0"],
        "insertion_s": lane["insertion"],
        "aperture_s": {"e": aperture, "o": aperture},
        "lsb_v": {"h1": lsb["h1"], "h2": lsb["h2"], "offset": lsb["offset"], "level": lsb["level"],
                  "trim_data": {"e": trim_lsb["data"], "o": trim_lsb["data"]},
                  "trim_error": {"e": trim_lsb["error"], "o": trim_lsb["error"]}},
        "h1_settled": lane["settled"],
        "noise_v_rms": noise(lane["integration"]),
        "trim_reach_v": common_reach(reach),
        "slicer_point_v": {path: {"data": points["data_nominal"], "error": points["error_nominal"]}
                           for path in "eo"},
    }
    # check figures
    extra = {"summer_cm_v": cm,
             "level_pol_ratio": max(front["level_ratio"].values(), key=lambda ratio: abs(ratio + 1)),
             "gm_input_s": gm["gm_input"], "gm_others_s": gm["gm_others"], "integration_s": lane["integration"],
             "pmos_vth_v": found["pmos_vth"], "step_drift": max(front["drift"].values()), "trim_points": points,
             "cpu_front_s": cpu_front, "cpu_loop_s": cpu_loop,
             "cpu_slicer_s": cpu_seconds() - cpu_start - cpu_front - cpu_loop,
             "threshold_gain": (points[f"error_{TRIM_CENTRE}"] - points[f"data_{TRIM_CENTRE}"])
             / (SLICER_LEVEL * lsb["level"]["e"])}

    # Only the loop's figures change with the rate: the steps and DAC steps do
    # not depend on it, and the slicer deck's clock rises once a run.
    if fast:
        timed = timing["fast"]
        extra["fast"] = dict(result, generator=f"{GENERATOR} (corner {corner.name}, {FAST_RATE / 1e9:g} Gb/s)",
                             ui_s=FAST_UI, skew_s=FAST_SKEW, insertion_s=timed["insertion"],
                             h1_settled=timed["settled"], noise_v_rms=noise(timed["integration"]))
        extra["fast_integration_s"] = timed["integration"]
    result["cpu_s"] = cpu_seconds() - cpu_start
    if fast:
        extra["fast"]["cpu_s"] = result["cpu_s"]
    return result, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="parameter file to write (JSON), relative to $SIGNOFF_DIR")
    parser.add_argument("--fast", type=Path, help=f"parameter file at {FAST_RATE / 1e9:g} Gb/s to write as well")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment("characterisation")
        params, checks = characterise_with_checks(corner, fast=args.fast is not None)
        (corner.folder / args.output).write_text(json.dumps(params, indent=1) + "\n")
        if args.fast:
            (corner.folder / args.fast).write_text(json.dumps(checks["fast"], indent=1) + "\n")
    except (SimError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures(params, checks).items():
        print(f"{name} = {value:.6g}")
    return 0


def figures(params, checks):
    """The printed figures, in the units their names give."""
    result = {}
    for path in "eo":
        result[f"insertion_{path}_ps"] = params["insertion_s"][path] * 1e12
        result[f"aperture_{path}_ps"] = params["aperture_s"][path] * 1e12
        result[f"h1_settled_{path}"] = params["h1_settled"][path]
        for name, value in params["lsb_v"].items():
            result[f"lsb_{name}_{path}_mv"] = value[path] * 1e3
    victim = np.asarray(params["step"]["victim_v"])
    pulse = pulse_response(victim, params["step"]["dt_s"], params["ui_s"])
    result["victim_step_final_mv"] = victim[-1] * 1e3
    result["pulse_peak_mv"] = float(np.max(pulse)) * 1e3
    result["pulse_peak_ps"] = float(np.argmax(pulse)) * params["step"]["dt_s"] * 1e12
    for name in ("a1", "a2"):
        response = np.asarray(params["step"][f"{name}_v"])
        result[f"{name}_step_peak_mv"] = response[np.argmax(np.abs(response))] * 1e3
    result["y0_mv"] = params["y0_v"] * 1e3
    for name, value in params["noise_v_rms"].items():
        result[f"noise_{name}_mv_rms"] = value * 1e3
    result["trim_reach_low_mv"] = params["trim_reach_v"]["low"] * 1e3
    result["trim_reach_high_mv"] = params["trim_reach_v"]["high"] * 1e3
    result["summer_cm_v"] = checks["summer_cm_v"]
    result["level_pol_ratio"] = checks["level_pol_ratio"]
    result["slicer_gm_input_us"] = checks["gm_input_s"] * 1e6
    result["slicer_gm_others_us"] = checks["gm_others_s"] * 1e6
    result["slicer_integration_ps"] = checks["integration_s"] * 1e12
    result["slicer_pmos_vth_v"] = checks["pmos_vth_v"]
    result["step_tail_drift_pct"] = checks["step_drift"] * 100
    result["error_threshold_gain"] = checks["threshold_gain"]
    for kind in ("data", "error"):
        result[f"slicer_point_{kind}_mv"] = params["slicer_point_v"]["e"][kind] * 1e3
    if "fast" in checks:
        fast = checks["fast"]
        for path in "eo":
            result[f"insertion_{path}_14g_ps"] = fast["insertion_s"][path] * 1e12
            result[f"h1_settled_{path}_14g"] = fast["h1_settled"][path]
        result["slicer_integration_14g_ps"] = checks["fast_integration_s"] * 1e12
        result["noise_slicer_14g_mv_rms"] = fast["noise_v_rms"]["slicer"] * 1e3
    for stage in ("front", "loop", "slicer"):
        result[f"cpu_{stage}_s"] = checks[f"cpu_{stage}_s"]
    result["cpu_s"] = params["cpu_s"]
    return result

