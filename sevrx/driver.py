"""The C training code through ctypes, its model bus, and the driver bench."""

import argparse
import ctypes
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from sevrx import cosim, model, twin
from sevrx.sim.constants import ROOT

LIBRARY = ROOT / "build/driver/libsevrx_train.so"
PARAMS = {corner: ROOT / f"bench/logic/params_{corner}.json" for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}
CORE_HZ = 375e6
RTL_TEST_MODULE = "driver_loop"
RTL_MAX_CYCLES = 75000
COSIM_TOLERANCE_CODES = 2

# core edges per RTL bus access
READ_CYCLES = 3
WRITE_CYCLES = 2


class DriverError(RuntimeError):
    pass


# C types

READ_FUNCTION = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE_FUNCTION = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
STEPS = twin.STATE["check"] + 1


class Bus(ctypes.Structure):
    _fields_ = [("read", READ_FUNCTION), ("write", WRITE_FUNCTION), ("context", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [("timeout_trim", ctypes.c_uint16), ("timeout_adapt", ctypes.c_uint16),
                ("timeout_check", ctypes.c_uint16), ("check_words", ctypes.c_uint16),
                ("window_drop", ctypes.c_uint8), ("adapt_windows", ctypes.c_uint16), ("prbs31", ctypes.c_uint8),
                ("poll_limit", ctypes.c_uint32 * STEPS)]


class PathCodes(ctypes.Structure):
    _fields_ = [("h1", ctypes.c_int8), ("h2", ctypes.c_int8), ("offset", ctypes.c_int8), ("level", ctypes.c_uint8),
                ("trim_data", ctypes.c_uint8), ("trim_error", ctypes.c_uint8), ("polarity", ctypes.c_uint8)]


class Result(ctypes.Structure):
    _fields_ = [("error", ctypes.c_int), ("step", ctypes.c_uint8), ("fail_code", ctypes.c_uint8),
                ("fail_path", ctypes.c_uint8), ("fail_rail", ctypes.c_uint8), ("locked", ctypes.c_uint8),
                ("id", ctypes.c_uint32), ("status", ctypes.c_uint32), ("cycles", ctypes.c_uint32),
                ("errors", ctypes.c_uint32), ("reads", ctypes.c_uint32), ("path", PathCodes * 2)]


_libraries = {}


def load(path=None):
    path = Path(path or LIBRARY)
    if str(path) in _libraries:
        return _libraries[str(path)]
    if not path.is_file():
        raise DriverError(f"{path} is missing; run make driver")
    library = ctypes.CDLL(str(path))
    library.sevrx_train.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config), ctypes.POINTER(Result)]
    library.sevrx_train.restype = ctypes.c_int
    library.sevrx_train_defaults.argtypes = [ctypes.POINTER(Config)]
    library.sevrx_train_defaults.restype = None
    for name in ("sevrx_train_error_name", "sevrx_state_name", "sevrx_code_name"):
        getattr(library, name).argtypes = [ctypes.c_uint]
        getattr(library, name).restype = ctypes.c_char_p
    _libraries[str(path)] = library
    return library


def defaults(library=None):
    config = Config()
    (library or load()).sevrx_train_defaults(ctypes.byref(config))
    return config


# sevrx_train result, named
@dataclass
class Bringup:
    error: str
    step: str
    fail_code: str
    fail_path: str
    fail_rail: str
    locked: int
    id: int
    status: int
    cycles: int
    errors: int
    reads: int
    codes: dict
    bus_error: str = ""

    @property
    def training_us(self):
        return self.cycles / CORE_HZ * 1e6

    def outcome(self):
        if self.error == "rail":
            return f"rail:{self.fail_code}:{self.fail_path}:{self.fail_rail}"
        if self.error in ("timeout", "poll_limit"):
            return f"{self.error}:{self.step}"
        return self.error


def train(bus, config=None, library=None):
    library = library or load()
    config = config or defaults(library)
    problems = []

    # ctypes would print and drop an exception raised in a callback, so we keep
    # its text and hand C a failed access instead.
    def read(_, address, value):
        try:
            value[0] = bus.read(address) & twin.MASK32
            return 0
        except Exception as error:  # noqa: BLE001
            problems.append(f"read {address:#x}: {error!r}")
            return 1

    def write(_, address, value):
        try:
            bus.write(address, value)
            return 0
        except Exception as error:  # noqa: BLE001
            problems.append(f"write {address:#x}: {error!r}")
            return 1

    # keep the callbacks alive
    callbacks = (READ_FUNCTION(read), WRITE_FUNCTION(write))
    handle = Bus(callbacks[0], callbacks[1], None)
    result = Result()
    library.sevrx_train(ctypes.byref(handle), ctypes.byref(config), ctypes.byref(result))

    # codes by path
    codes = {}
    for index, path in enumerate(twin.PATHS):
        entry = result.path[index]
        codes[path] = {name: getattr(entry, name) for name, _ in PathCodes._fields_}
    return Bringup(error=library.sevrx_train_error_name(result.error).decode(),
                   step=library.sevrx_state_name(result.step).decode(),
                   fail_code=library.sevrx_code_name(result.fail_code).decode(),
                   fail_path=twin.PATHS[result.fail_path & 1], fail_rail="+" if result.fail_rail else "-",
                   locked=result.locked, id=result.id, status=result.status, cycles=result.cycles,
                   errors=result.errors, reads=result.reads, codes=codes, bus_error="; ".join(problems))


class ModelBus:
    """Register bus on the logic's twin, closed around a BitModel.

    Each access advances the twin by as many core edges as it takes on the RTL
    bus, with the model's words in the pipeline of twin.run_closed_loop. With
    freeze_in, the core clock stops for good once the sequencer is in that state.
    """

    def __init__(self, bit_model, machine=None, freeze_in=None):
        self.model = bit_model
        self.twin = machine or twin.Twin()
        self.queue = [(0, 0)] * twin.PIPELINE_WORDS
        self.freeze_in = None if freeze_in is None else twin.STATE[freeze_in]
        self.edges = 0
        self.reads = 0
        self.writes = 0
        self.landed = {}

    def tick(self):
        if self.twin.state == self.freeze_in:
            return
        d_words, e_words = self.model.words(self.twin.codes(), 4)
        self.queue.append((twin.words_to_int(d_words), twin.words_to_int(e_words)))
        self.twin.step(*self.queue.pop(0))
        self.edges += 1

    # read on the first edge
    def read(self, address):
        self.tick()
        value = self.twin.read(address)
        for _ in range(READ_CYCLES - 1):
            self.tick()
        self.reads += 1
        return value

    # write on the second edge
    def write(self, address, value):
        for _ in range(WRITE_CYCLES - 1):
            self.tick()
        self.twin.write(address, value)
        self.landed[self.edges] = [(address, value)]
        self.tick()
        self.writes += 1


def codes_differ(first, second, names=twin.CODES + ("polarity",)):
    return [f"{path} {name} {first[path][name]} against {second[path][name]}"
            for path in twin.PATHS for name in names if first[path][name] != second[path][name]]


def describe(codes):
    return "; ".join(f"{path} h1 {codes[path]['h1']} h2 {codes[path]['h2']} O {codes[path]['offset']} "
                     f"L {codes[path]['level']} trims {codes[path]['trim_data']}/{codes[path]['trim_error']}"
                     for path in twin.PATHS)


def run_model(params_json, seed=1, impairments=None, config=None, freeze_in=None):
    bit_model = cosim.make_model(params_json, seed=seed, impairments=impairments)
    bus = ModelBus(bit_model, freeze_in=freeze_in)
    return train(bus, config), bus


def run_rtl(params_json, folder, seed=1, impairments=None, config=None, max_cycles=RTL_MAX_CYCLES,
            build_dir=cosim.BUILD):
    """The C code against the RTL in Verilator, closed around a BitModel, in folder.

    Returns the bring-up as a dict of Bringup's fields, the pin codes at the
    end, the core cycles that the test ran (loop_cycles) and cpu_s.
    """
    load()
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise DriverError(f"no characterisation at {params_json}")
    config = config or defaults()
    job = {"params": str(params_json), "seed": int(seed), "pattern": 7,
           "impairments": cosim._impairments_dict(impairments), "skew_ui": 0.0, "max_cycles": int(max_cycles),
           "config": {name: (list(getattr(config, name)) if name == "poll_limit" else getattr(config, name))
                      for name, _ in Config._fields_}}
    try:
        return cosim.run_job(RTL_TEST_MODULE, job, folder, build_dir)
    except cosim.CosimError as error:
        raise DriverError(str(error)) from error


def config_from_dict(values):
    config = Config()
    for name, _ in Config._fields_:
        if name == "poll_limit":
            for index, limit in enumerate(values[name]):
                config.poll_limit[index] = limit
        else:
            setattr(config, name, values[name])
    return config


# bench

@dataclass
class Bench:
    folder: Path
    figures: dict = field(default_factory=dict)
    results: list = field(default_factory=list)

    def record(self, name, passed, detail):
        self.results.append((name, passed, detail))
        print(f"case {name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)

    def bringup(self, corner):
        result, bus = run_model(PARAMS[corner])
        misses = codes_differ(result.codes, bus.twin.codes())
        self.figures[f"training_us_{corner}"] = result.training_us
        self.figures[f"bringup_us_{corner}"] = bus.edges / CORE_HZ * 1e6
        self.figures[f"reads_{corner}"] = result.reads
        passed = result.error == "none" and result.step == "done" and result.errors == 0 and not misses
        detail = (f"{result.outcome()} after {result.cycles} core cycles of training, {bus.edges} of bring-up "
                  f"and {result.reads} reads; {result.errors} PRBS errors, locked {result.locked}; "
                  f"{describe(result.codes)}")
        if misses:
            detail += "; read back unlike the twin: " + ", ".join(misses)
        self.record(f"bringup_{corner}", passed, detail)

    def offset_beyond_range(self):
        params = model.Params.load(PARAMS["tt"])
        trim_reach = abs(params.source["trim_reach_v"]["low"])
        reach = trim_reach + 63 * abs(params.lsb["offset"]["o"])
        offset = -1.5 * reach
        impairments = model.Impairments(path_offset_v={"e": 0.0, "o": offset})
        result, _ = run_model(PARAMS["tt"], impairments=impairments)
        passed = result.outcome() == "rail:offset:o:-"
        self.record("offset_beyond_range", passed,
                    f"{offset * 1e3:.0f} mV on the odd path against a reach of {reach * 1e3:.0f} mV: "
                    f"{result.outcome()} in {result.step}, expected rail:offset:o:-; {describe(result.codes)}")

    def level_beyond_range(self):
        params = model.Params.load(PARAMS["tt"])
        cursor = 1.5 * 127 * abs(params.lsb["level"]["e"])
        result, _ = run_model(PARAMS["tt"], impairments=model.Impairments(main_cursor_v=cursor))
        passed = result.error == "rail" and result.fail_code == "level" and result.fail_rail == "+"
        self.record("level_beyond_range", passed,
                    f"{cursor * 1e3:.0f} mV main cursor: {result.outcome()} in {result.step}, "
                    f"expected rail:level at the upper rail; {describe(result.codes)}")

    def sequencer_timeout(self):
        config = defaults()
        config.timeout_adapt = 100
        result, _ = run_model(PARAMS["tt"], config=config)
        passed = result.outcome() == "timeout:adapt"
        self.record("sequencer_timeout", passed,
                    f"TIMEOUT_ADAPT 100 cycles: {result.outcome()}, expected timeout:adapt")

    def poll_limit(self):
        config = defaults()
        result, bus = run_model(PARAMS["tt"], config=config, freeze_in="adapt")
        passed = result.outcome() == "poll_limit:adapt"
        self.record("poll_limit", passed,
                    f"core clock stopped in adapt: {result.outcome()} after {result.reads} reads in all "
                    f"(limit {config.poll_limit[twin.STATE['adapt']]}), expected poll_limit:adapt")

    def rtl(self):
        result = run_rtl(PARAMS["tt"], self.folder / "rtl_tt")
        bringup = result["bringup"]
        twin_run, bus = run_model(PARAMS["tt"])
        reference = cosim.train(PARAMS["tt"], self.folder / "rtl_tt_cosim")
        # The C code restarts training about 20 edges after the logic's own
        # start, so the model's bits differ; the same writes on the same edges
        # through the logic bench's harness must give exactly our codes.
        restarted = cosim.train(PARAMS["tt"], self.folder / "rtl_tt_cosim_restarted", writes=bus.landed)

        # comparisons
        against_twin = codes_differ(bringup["codes"], twin_run.codes)
        against_pins = codes_differ(bringup["codes"], result["pins"])
        against_cosim = codes_differ(bringup["codes"], reference["read_codes"])
        against_restarted = codes_differ(bringup["codes"], restarted["read_codes"])
        far = [f"{path} {name}" for path in twin.PATHS for name in twin.CODES
               if abs(bringup["codes"][path][name] - reference["read_codes"][path][name]) > COSIM_TOLERANCE_CODES]
        same_cycles = bringup["cycles"] == twin_run.cycles and bringup["reads"] == twin_run.reads

        # figures and verdict
        self.figures["rtl_training_us"] = bringup["cycles"] / CORE_HZ * 1e6
        self.figures["rtl_cpu_s"] = result["cpu_s"]
        self.figures["rtl_codes_unlike_cosim"] = len(against_cosim)
        passed = (bringup["error"] == "none" and not against_twin and not against_pins and same_cycles
                  and not against_restarted and restarted["core_cycles"] == bringup["cycles"] and not far)
        detail = (f"{bringup['error']} after {bringup['cycles']} core cycles and {bringup['reads']} reads "
                  f"(C on the twin: {twin_run.outcome()}, {twin_run.cycles} cycles, {twin_run.reads} reads); "
                  f"{describe(bringup['codes'])}; against the twin "
                  f"{'equal' if not against_twin else ', '.join(against_twin)}; against the pins "
                  f"{'equal' if not against_pins else ', '.join(against_pins)}; against cosim.train at seed 1 "
                  f"({reference['status']}, {reference['core_cycles']} cycles) "
                  f"{'equal' if not against_cosim else ', '.join(against_cosim)}; against cosim.train with the "
                  f"same writes on the same edges ({restarted['status']}, {restarted['core_cycles']} cycles) "
                  f"{'equal' if not against_restarted else ', '.join(against_restarted)}")
        self.record("rtl_tt", passed, detail)


CASES = ["bringup_tt", "bringup_ss_hot", "bringup_ss_cold", "bringup_ff_cold", "offset_beyond_range",
         "level_beyond_range", "sequencer_timeout", "poll_limit", "rtl_tt"]


def run_case(bench, name):
    if name.startswith("bringup_"):
        bench.bringup(name[len("bringup_"):])
    elif name == "rtl_tt":
        bench.rtl()
    else:
        getattr(bench, name)()


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver bench: the C training code on the model and the RTL")
    parser.add_argument("--only", nargs="*", choices=CASES, help="run some cases only")
    args = parser.parse_args(argv)
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/driver_bench"))
    bench = Bench(folder)
    try:
        load()
        for name in args.only or CASES:
            run_case(bench, name)
    except (DriverError, cosim.CosimError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"driver bench: {error}", file=sys.stderr)
        return 1

    # summary
    failures = [name for name, passed, _ in bench.results if not passed]
    if failures:
        print("failed cases: " + ", ".join(failures))
    print(f"failures = {len(failures)}")
    print(f"cases = {len(bench.results)}")
    for name, value in bench.figures.items():
        print(f"{name} = {value:.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
