"""Flow bench: the logic through the stock OpenROAD flow on asap7, with its route and slack at both corners."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sevrx import launch
from sevrx.sim import kit
from sevrx.sim.constants import ROOT

BENCH = ROOT / "bench/flow"
CONFIG = BENCH / "config.mk"
SDC_TEMPLATE = BENCH / "constraint.sdc"
CORNER_SCRIPT = BENCH / "corner_slack.tcl"
PNG_SCRIPT = BENCH / "routed_png.py"
LAUNCH_JSON = launch.LAUNCH_JSON
DESIGN = "sevrx_logic"
CORNERS = ("slow", "fast")
# Detailed routing took as much CPU on four threads as on eight, and four
# leave cores to the benches that run beside the flow. The count comes from
# the affinity mask, as signoff's own, because cpu_count() sees every CPU of
# a host that pins the run to fewer.
NUM_CORES = min(4, len(os.sched_getaffinity(0)))
PLACEHOLDERS = ("@INPUT_DELAY_MIN_PS@", "@INPUT_DELAY_MAX_PS@")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


# constraints

def constraints(template, delays):
    """The run's SDC: the committed template with the word input delays (ps) in place."""
    low, high = delays
    for placeholder in PLACEHOLDERS:
        if template.count(placeholder) != 1:
            raise FlowError(f"the SDC template must hold {placeholder} exactly once")
    text = template.replace(PLACEHOLDERS[0], f"{low:g}").replace(PLACEHOLDERS[1], f"{high:g}")
    if "@" in text:
        raise FlowError("the SDC template has a placeholder that nothing fills")
    return text


# report parsers

def corner_slacks(text, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from the output of corner_slack.tcl, one session for each corner."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["sevrx", "corner"] and len(words) in (3, 4):
            if len(words) == 3:
                if current is not None:
                    raise FlowError(f"corner {current[0]} is not closed before {words[2]}")
                if words[2] in sections:
                    raise FlowError(f"corner {words[2]} is reported twice")
                current = (words[2], [])
            elif words[3] != "done" or current is None or current[0] != words[2]:
                raise FlowError(f"unread line in the slack report: {line.strip()}")
            else:
                sections[current[0]] = current[1]
                current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise FlowError(f"corner {current[0]} is not closed")
    missing = [corner for corner in corners if corner not in sections]
    if missing:
        raise FlowError("no slack reported at " + ", ".join(missing))

    slacks = {}
    for corner in corners:
        body = sections[corner]
        if "time 1ns" not in (line.strip() for line in body):
            raise FlowError(f"corner {corner}: the report is not in ns")
        figures = {}
        for check, min_max in (("setup", "max"), ("hold", "min")):
            found = [line.split()[3:] for line in body if line.split()[:3] == ["worst", "slack", min_max]]
            if len(found) != 1 or len(found[0]) != 1:
                raise FlowError(f"corner {corner}: {len(found)} lines of worst slack {min_max}")
            try:
                figures[check] = float(found[0][0])
            except ValueError:
                raise FlowError(f"corner {corner}: worst slack {min_max} reads '{found[0][0]}'") from None
            if not math.isfinite(figures[check]):
                raise FlowError(f"corner {corner}: worst slack {min_max} is {found[0][0]}")
        slacks[corner] = figures
    return slacks


def route_violations(text):
    """Violations left by the detailed router, from its log: the count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed-route log reports no violation count")
    if not re.search(r"\bComplete detail routing\.", text):
        raise FlowError("the detailed-route log does not say that routing completed")
    return int(counts[-1])


def derate_pct(sdc_text):
    """Smallest early and late derate (%) in an SDC that the flow wrote, on both cell and net delays."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(word for word in words[1:] if word.startswith("-"))
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not options & {"-early", "-late"} or options & {"-clock", "-data"}:
            raise FlowError(f"unread derate line: {line.strip()}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unread derate line: {line.strip()}") from None
        kinds = options & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for side in options & {"-early", "-late"}:
            for kind in kinds:
                factors[side, kind] = value
        if options - {"-early", "-late", "-cell_delay", "-net_delay"}:
            raise FlowError(f"unread derate line: {line.strip()}")
    missing = [f"{side} {kind}" for side in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")
               if (side, kind) not in factors]
    if missing:
        raise FlowError("the flow's SDC has no derate for " + ", ".join(missing))
    early = min(1 - factors["-early", kind] for kind in ("-cell_delay", "-net_delay"))
    late = min(factors["-late", kind] - 1 for kind in ("-cell_delay", "-net_delay"))
    return 100 * min(early, late)


def sdc_commands(sdc_text):
    """Commands of an SDC with their continued lines joined, each as a list of words."""
    commands, pending = [], ""
    for line in sdc_text.splitlines():
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        command = (pending + line).strip()
        pending = ""
        if command and not command.startswith("#"):
            commands.append(command)
    if pending:
        raise FlowError("the SDC ends inside a continued line")
    return commands


def exception_cells(sdc_text):
    """{(command, options, multiplier): (cells after -from, cells after -to)} for every exception between cells."""
    found = {}
    for command in sdc_commands(sdc_text):
        name = command.split()[0]
        if name not in ("set_multicycle_path", "set_false_path"):
            continue
        parts = re.split(r"\s(-from|-to|-through)\s", " " + command + " ")
        head = parts[0].split()
        ends = dict(zip(parts[1::2], parts[2::2]))
        if "-from" not in ends or "get_ports" in ends["-from"]:
            continue
        options = tuple(word for word in head[1:] if word.startswith("-"))
        multiplier = None
        if name == "set_multicycle_path":
            words = re.split(r"[\s\]]+", ends.get("-to", ends["-from"]).strip())
            if not words or not re.fullmatch(r"\d+", words[-1]):
                raise FlowError(f"unread multicycle path: {command[:80]}")
            multiplier = int(words[-1])
        key = (name, options, multiplier)
        if key in found:
            raise FlowError(f"{name} {' '.join(options)} is given twice")
        found[key] = tuple(len(re.findall(r"get_cells", ends.get(side, ""))) for side in ("-from", "-to"))
    return found


# The crossing and reset exceptions of the SDC template, with the registers
# that each must still name in the flow's final SDC.
EXCEPTIONS = {("set_multicycle_path", ("-setup", "-start"), 2): (64, 64),
              ("set_multicycle_path", ("-hold",), 3): (64, 64),
              ("set_false_path", ("-hold",), None): (1, 2)}


def check_exceptions(sdc_text):
    """Fails unless the final SDC holds each exception of the template on all of its registers."""
    found = exception_cells(sdc_text)
    for key, counts in EXCEPTIONS.items():
        if found.get(key) != counts:
            raise FlowError(f"the flow's SDC has {' '.join(key[0:1] + key[1])} on {found.get(key)} registers "
                            f"instead of {counts}")


def hold_buffers(netlist):
    """Buffers that the flow's hold repair left in the routed netlist (6_final.v), which it names hold<N>."""
    if not re.search(rf"^module {DESIGN}\b", netlist, re.MULTILINE) or not re.search(r"^endmodule", netlist, re.MULTILINE):
        raise FlowError(f"the routed netlist holds no module {DESIGN}")
    return len(re.findall(r"^\s*[A-Za-z]\w*\s+\\?hold\d+\s*\(", netlist, re.MULTILINE))


def design_figures(metrics):
    """Cells, area and utilisation of the finished block from the flow's final metrics."""
    names = {"cells": "finish__design__instance__count__stdcell",
             "area_um2": "finish__design__instance__area__stdcell",
             "core_utilisation_pct": "finish__design__instance__utilization__stdcell"}
    figures = {}
    for figure, key in names.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"the final metrics have no number under {key}")
        figures[figure] = value
    if figures["cells"] != int(figures["cells"]):
        raise FlowError(f"the final metrics give {figures['cells']} cells")
    figures["cells"] = int(figures["cells"])
    figures["core_utilisation_pct"] *= 100
    return figures


# running the flow

class Flow:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        try:
            self.flow_home = kit.flow_home()
        except kit.KitError as error:
            raise FlowError(str(error)) from None

    def path(self, kind, name):
        return self.folder / kind / "asap7" / DESIGN / "base" / name

    def make(self, targets, log_name, **variables):
        makefile = self.flow_home / "Makefile"
        if not makefile.is_file():
            raise FlowError(f"no OpenROAD flow at {self.flow_home}")
        command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.folder}",
                   f"SEVRX_ROOT={ROOT}", f"SEVRX_SDC={self.folder / 'constraint.sdc'}", f"NUM_CORES={NUM_CORES}",
                   *(f"{name}={value}" for name, value in variables.items()), *targets]
        # OpenMP threads spin while they wait by default, which tripled the
        # CPU time of global placement without changing its result.
        environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
        log = self.folder / log_name
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=self.folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed with {result.returncode}, see {log}")
        return log.read_text(errors="replace")

    def prepare(self, delays):
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in FLOW_FOLDERS:
            shutil.rmtree(self.folder / name, ignore_errors=True)
        (self.folder / "constraint.sdc").write_text(constraints(SDC_TEMPLATE.read_text(), delays))

    def run(self):
        # The flow's 'make lvs' fails as installed, so it is not run and nothing stands in for it.
        self.make(["finish"], "flow.log")

        text = ""
        for corner in CORNERS:
            text += self.make(["run"], f"slack_{corner}.log", CORNERS=corner,
                              RUN_SCRIPT=CORNER_SCRIPT, RUN_LOG_NAME_STEM=f"slack_{corner}")
        slacks = corner_slacks(text)

        figures = {"route_violations": route_violations(self.read("logs", "5_2_route.log"))}
        for corner in CORNERS:
            figures[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
        final_sdc = self.read("results", "6_final.sdc")
        check_exceptions(final_sdc)
        figures["derate_pct"] = derate_pct(final_sdc)
        try:
            metrics = json.loads(self.read("logs", "6_report.json"))
        except ValueError as error:
            raise FlowError(f"6_report.json: {error}") from error
        figures.update(design_figures(metrics))
        figures["hold_buffers"] = hold_buffers(self.read("results", "6_final.v"))
        return figures

    def read(self, kind, name):
        path = self.path(kind, name)
        try:
            return path.read_text(errors="replace")
        except OSError as error:
            raise FlowError(f"{path}: {error}") from error

    def draw(self, png):
        gds = self.path("results", "6_final.gds")
        if not gds.is_file():
            raise FlowError(f"no routed layout at {gds}")
        python = os.environ.get("PYTHON_EXE", sys.executable)
        result = subprocess.run([python, str(PNG_SCRIPT), str(gds), str(png)], capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"drawing the layout failed: {result.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow on asap7")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--png", help="also draw the routed layout into this PNG")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow"
    start = time.process_time()
    try:
        flow = Flow(folder)
        delays = launch.load(LAUNCH_JSON)
        print(f"input delays of d and e: {delays[0]:g} to {delays[1]:g} ps after clk_word", flush=True)
        flow.prepare(delays)
        figures = flow.run()
        if args.png:
            flow.draw(args.png)
    except (FlowError, launch.LaunchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("route_violations", "cells", "hold_buffers"):
        print(f"{name} = {figures[name]:d}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("derate_pct", "area_um2", "core_utilisation_pct"):
        print(f"{name} = {figures[name]:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
