"""Bench model: block characterisation, training by the RTL on the bit model, and the statistical eye."""

import json
import resource
import sys
from dataclasses import dataclass

from sevrx import characterise, cosim, model, stateye
from sevrx.lane import Corner, LaneError

CORE_CLOCK = 375e6
JITTER_RMS = 0.5e-12
TARGET_BER = 1e-12
TRAINING_SEED = 1


@dataclass
class Trained:
    params: model.Params
    phase: float
    instants: dict
    result: dict

    @property
    def codes(self):
        return self.result["codes"]

    @property
    def training_us(self):
        return self.result["core_cycles"] / CORE_CLOCK * 1e6


def train(corner, wires=1.0):
    """Characterise the blocks at the corner, then let the RTL train the bit model from reset."""
    data = characterise.characterise(corner, wires=wires)
    params_path = corner.folder / "params.json"
    params_path.write_text(json.dumps(data))
    params = model.Params.from_dict(data)
    phase = model.best_phase(params)
    instants = model.sampling_instants(params, phase)
    result = cosim.train(params_path, corner.folder / "training", seed=TRAINING_SEED)
    (corner.folder / "training.json").write_text(json.dumps(result))
    if result["status"] != "done":
        raise LaneError(f"training ended in failure {result.get('fail_code', '?')} "
                        f"after {result['core_cycles']} core cycles")
    return Trained(params, phase, instants, result)


def code_figures(trained):
    figures = {}
    for path in model.PATHS:
        for name in ("h1", "h2", "offset", "level", "trim_data", "trim_error"):
            figures[f"{name}_code_{path}"] = int(trained.codes[path][name])
    return figures


def figures(trained):
    bit_model = model.BitModel(trained.params, trained.instants, noise=False)
    eye = stateye.model_eye(bit_model, trained.codes, trained.params.noise_rms, JITTER_RMS, TARGET_BER)
    fast = stateye.model_eye_at_rate(trained.params, 14e9, trained.params.noise_rms, JITTER_RMS, TARGET_BER)
    spreads = stateye.per_path_against_shared(trained.params, trained.params.noise_rms, JITTER_RMS, TARGET_BER)
    found = {
        "eye_height_mv": eye["height_v"] * 1e3,
        "eye_width_ui": eye["width_ui"],
        "training_us": trained.training_us,
        "training_core_cycles": int(trained.result["core_cycles"]),
        "noise_mv_rms": trained.params.noise_rms * 1e3,
        "jitter_ps_rms": JITTER_RMS * 1e12,
        "eye_height_14g_mv": fast["height_v"] * 1e3,
        "eye_width_14g_ui": fast["width_ui"],
        "per_path_eye_mv": spreads["per_path_v"] * 1e3,
        "shared_eye_mv": spreads["shared_v"] * 1e3,
        "sampling_phase_ps": trained.phase * 1e12,
    }
    found.update(code_figures(trained))
    return found


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    before = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = Corner.from_environment()
        trained = train(corner)
        found = figures(trained)
    except (LaneError, model.ModelError, ValueError, OSError, RuntimeError) as error:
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
