"""Bench model: block characterisation, training by the RTL on the bit model, and the statistical eye."""

import json
import resource
import sys
from dataclasses import dataclass

from sevrx import cosim, model, stateye
from sevrx.characterise.run import characterise_with_checks
from sevrx.sim.deck import Corner, SimError

FAST_SUFFIX = "_14g"
JITTER_RMS = 0.5e-12
TARGET_BER = 1e-12
TRAINING_SEED = 1


class TrainingError(SimError):
    pass


@dataclass
class Trained:
    params: model.Params
    phase: float
    instants: dict
    result: dict
    fast: dict = None

    @property
    def codes(self):
        return self.result["codes"]

    @property
    def training_us(self):
        # the core clock is the bit rate over 32
        return self.result["core_cycles"] * 32 * self.params.ui * 1e6


def train(corner, wires=1.0, fast=True):
    """Characterise the blocks at the corner, then let the RTL train the bit model from reset.

    With fast the characterisation also gives the parameter file at 14 Gb/s.
    """
    params, checks = characterise_with_checks(corner, wires=wires, fast=fast)
    trained = train_on(params, corner.folder, "")
    if trained.result["status"] != "done":
        raise TrainingError(f"training ended in failure {trained.result.get('fail_code', '?')} "
                            f"after {trained.result['core_cycles']} core cycles")
    trained.fast = checks.get("fast")
    return trained


def train_on(data, folder, suffix):
    """The RTL trains the bit model of one parameter file from reset; the files carry the suffix."""
    params_path = folder / f"params{suffix}.json"
    params_path.write_text(json.dumps(data))
    params = model.Params.from_dict(data)
    phase = model.best_phase(params)
    instants = model.sampling_instants(params, phase)
    result = cosim.train(params_path, folder / f"training{suffix}", seed=TRAINING_SEED)
    (folder / f"training{suffix}.json").write_text(json.dumps(result))
    return Trained(params, phase, instants, result)


def code_figures(trained):
    figures = {}
    for path in model.PATHS:
        for name in ("h1", "h2", "offset", "level", "trim_data", "trim_error"):
            figures[f"{name}_code_{path}"] = int(trained.codes[path][name])
    return figures


def figures(trained, folder):
    bit_model = model.BitModel(trained.params, trained.instants, noise=False)
    eye = stateye.model_eye(bit_model, trained.codes, trained.params.noise_rms, JITTER_RMS, TARGET_BER)
    found = {
        "eye_height_mv": eye["height_v"] * 1e3,
        "eye_width_ui": eye["width_ui"],
        "training_us": trained.training_us,
        "training_core_cycles": int(trained.result["core_cycles"]),
        "noise_mv_rms": trained.params.noise_rms * 1e3,
        "jitter_ps_rms": JITTER_RMS * 1e12,
    }

    # 14 Gb/s training and eye
    fast = train_on(trained.fast, folder, FAST_SUFFIX)
    found["training_14g_done"] = int(fast.result["status"] == "done")
    found["training_14g_us"] = fast.training_us
    found["training_14g_core_cycles"] = int(fast.result["core_cycles"])
    if fast.result["status"] == "done":
        fast_model = model.BitModel(fast.params, fast.instants, noise=False)
        fast_eye = stateye.model_eye(fast_model, fast.codes, fast.params.noise_rms, JITTER_RMS, TARGET_BER)
        found["eye_height_14g_mv"] = fast_eye["height_v"] * 1e3
        found["eye_width_14g_ui"] = fast_eye["width_ui"]
        found["noise_14g_mv_rms"] = fast.params.noise_rms * 1e3
        found["h1_settled_14g"] = min(fast.params.h1_settled.values())
        found.update({f"{name}_14g": value for name, value in code_figures(fast).items()})
    else:
        print(f"model: training at 14 Gb/s ended in failure {fast.result.get('fail_code', '?')}, "
              "so no eye is given at that rate", file=sys.stderr)

    spreads = stateye.per_path_against_shared(trained.params, trained.params.noise_rms, JITTER_RMS, TARGET_BER)
    found.update({
        "per_path_eye_mv": spreads["per_path_v"] * 1e3,
        "shared_eye_mv": spreads["shared_v"] * 1e3,
        "per_path_training_failures": spreads["per_path_failures"],
        "shared_training_failures": spreads["shared_failures"],
        "spread_draws": len(spreads["rows"]),
        "sampling_phase_ps": trained.phase * 1e12,
    })
    for name in ("per_path", "shared"):
        for part, value in spreads[f"{name}_case"].items():
            found[f"{name}_worst_{part}_pct"] = value * 100
    (folder / "spreads.json").write_text(json.dumps(spreads, default=float))
    found.update(code_figures(trained))
    return found


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    before = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = Corner.from_environment("model bench")
        trained = train(corner)
        found = figures(trained, corner.folder)
    except (model.ModelError, ValueError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_SELF)
    children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = sum(getattr(end, field) - getattr(start, field)
                         for start, end in ((before, after), (children, children_after))
                         for field in ("ru_utime", "ru_stime"))
    print(f"model at {corner.name}: noise {found['noise_mv_rms']:.2f} mV rms and jitter "
          f"{found['jitter_ps_rms']:.1f} ps rms assumed in every eye figure, target error rate {TARGET_BER:g}")
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
