"""The RTL in Verilator, driven by cocotb and closed around the bit model."""

import argparse
import json
import resource
import shutil
import sys
from pathlib import Path

from sevrx import twin
from sevrx.sim.constants import ROOT

BUILD = ROOT / "build/rtl"
TOP = "sevrx_logic_tb"
SOURCES = ["rtl/sevrx_regs_pkg.sv", "rtl/reset_sync.sv", "rtl/clkdiv.sv", "rtl/gearbox.sv", "rtl/regs.sv",
           "rtl/prbs_gen.sv", "rtl/prbs_chk.sv", "rtl/votes.sv", "rtl/trim.sv", "rtl/path_loop.sv",
           "rtl/sequencer.sv", "rtl/sevrx_logic.sv", "bench/logic/sevrx_logic_tb.sv"]
TEST_MODULE = "closed_loop"
MAX_CYCLES = 75000
BUILD_JOBS = 2

# pin fields of one path, LSB first
PIN_FIELDS = [("h1", 6), ("h1_sign", 1), ("h2", 6), ("h2_sign", 1), ("offset", 6), ("offset_sign", 1),
              ("level", 7), ("polarity", 1), ("trim_data", 6), ("trim_error", 6)]
PATH_BITS = sum(width for _, width in PIN_FIELDS)


class CosimError(RuntimeError):
    pass


def decode_codes(vector):
    codes = {"cal": (vector >> (2 * PATH_BITS)) & 1}
    for index, path in enumerate(twin.PATHS):
        word = vector >> (index * PATH_BITS)
        raw = {}
        for name, width in PIN_FIELDS:
            raw[name] = word & ((1 << width) - 1)
            word >>= width
        entry = {}
        for name in ("h1", "h2", "offset"):
            entry[name] = -raw[name] if raw[f"{name}_sign"] else raw[name]
        for name in ("level", "polarity", "trim_data", "trim_error"):
            entry[name] = raw[name]
        codes[path] = entry
    return codes


def fail_code(status):
    reason = status["reason"]
    if status["state"] == "done":
        return ""
    if reason == "rail":
        return f"rail:{status['code']}:{status['path']}:{status['rail']}"
    if reason == "timeout":
        return f"timeout:{status['step']}"
    if reason == "errors":
        return "errors:check"
    return f"stopped:{status['state']}"


def decode_status(word):
    def part(name):
        return twin.field_value("STATUS", name, word)
    return {"state": twin.NAME_OF_STATE.get(part("state"), "unknown"),
            "reason": twin.NAME_OF_REASON.get(part("reason"), "unknown"),
            "step": twin.NAME_OF_STATE.get(part("fail_step"), "unknown"),
            "code": twin.NAME_OF_CODE.get(part("fail_code"), "unknown"),
            "path": twin.PATHS[part("fail_path")], "rail": "+" if part("fail_rail") else "-"}


def _runner():
    try:
        from cocotb_tools import runner as cocotb_runner
    except ImportError as error:
        raise CosimError(f"cocotb is not installed: {error}") from error
    if shutil.which("verilator") is None:
        raise CosimError("verilator is not on PATH")
    # two compile jobs, shared machine
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    return cocotb_runner.get_runner("verilator")


def build(build_dir=BUILD):
    runner = _runner()
    runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOP, build_dir=build_dir,
                 build_args=["-Wno-fatal", "-Wno-lint", "-Wno-style"], timescale=("1ps", "1ps"), always=True)
    binary = Path(build_dir) / TOP
    if not binary.is_file():
        raise CosimError(f"the Verilator build left no {binary}")
    return binary


def make_model(params_json, seed=1, pattern=7, impairments=None, skew_ui=0.0):
    from sevrx import model
    params = model.Params.load(params_json)
    if isinstance(impairments, dict):
        impairments = model.Impairments(**impairments)
    instants = model.sampling_instants(params, model.best_phase(params))
    instants["o"] += skew_ui * params.ui
    return model.BitModel(params, instants, seed=seed, pattern=pattern, impairments=impairments)


def _impairments_dict(impairments):
    if impairments is None:
        return None
    if isinstance(impairments, dict):
        return impairments
    return {"gain": impairments.gain, "path_offset_v": impairments.path_offset_v,
            "offset_after_cal_v": impairments.offset_after_cal_v, "slicer_offset_v": impairments.slicer_offset_v,
            "main_cursor_v": impairments.main_cursor_v}


def run_job(test_module, job, folder, build_dir=BUILD):
    binary = Path(build_dir) / TOP
    if not binary.is_file():
        raise CosimError(f"{binary} is missing; run make rtl first")

    # folder and job file
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(dict(job, result=str(result_path))))

    # The runner hands its own sys.path to the simulator as PYTHONPATH, so the
    # test modules in bench/logic and the sevrx package must be on it.
    runner = _runner()
    for entry in (str(ROOT), str(ROOT / "bench/logic")):
        if entry not in sys.path:
            sys.path.append(entry)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_dir,
                    test_dir=folder, extra_env={"SEVRX_COSIM_JOB": str(job_path)},
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except SystemExit as error:
        raise CosimError(f"the simulation failed to start: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # result checks
    if not result_path.is_file():
        raise CosimError(f"the simulation wrote no result; see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if "error" in result:
        raise CosimError(f"the simulation failed: {result['error']}")
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def train(params_json, folder, seed=1, impairments=None, pattern=7, writes=None, max_cycles=MAX_CYCLES,
          record_words=False, stop=True, reads=(), skew_ui=0.0, build_dir=BUILD):
    """Train the RTL from reset around a BitModel in folder.

    writes maps a core cycle to the (address, value) bus writes that land on
    its edge, and reads lists registers read over the bus at the end. The
    result is written by bench/logic/closed_loop.py, with fail_code "" when
    training is done (else, for example, "rail:offset:e:+" or "timeout:adapt").
    """
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise CosimError(f"no characterisation at {params_json}")
    job = {"params": str(params_json), "seed": int(seed), "pattern": int(pattern),
           "impairments": _impairments_dict(impairments),
           "writes": {str(cycle): [[int(a), int(v)] for a, v in entries] for cycle, entries in (writes or {}).items()},
           "max_cycles": int(max_cycles), "record_words": bool(record_words), "stop": bool(stop),
           "reads": [int(address) for address in reads], "skew_ui": float(skew_ui)}
    return run_job(TEST_MODULE, job, folder, build_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the Verilator simulator of the logic")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--build-dir", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        build(Path(args.build_dir))
    except CosimError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
