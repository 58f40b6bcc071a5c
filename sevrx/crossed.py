"""Benches at the crossings side by side, each line relaying signoff's own row verdicts."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

CONFIG = "bench/corners/crossed.toml"
CORNERS = ("ss_cold_rc08", "ss_hot_rc08", "ff_hot_low_rc08", "ff_hot_low_rc12", "tt_rc08", "tt_rc12", "ff_cold_rc12")

# longest first, so that the short decks fill the gaps behind them
BENCHES = ("lane", "offset", "model", "threshold", "h1loop", "bias", "ctle", "input")

SIGNOFF = ["signoff"]

VERDICT = re.compile(r"row (?P<row>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)"
                     r"(?: on the schematic)?: (?P<rest>.*)")
FIGURE = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limits>[^()]*)\) at (?P<where>[^;]+)(?:; .*)?")


@dataclass
class Verdict:
    row: str
    status: str
    text: str
    reason: str = ""
    stretch: bool = False

    @property
    def binding_miss(self):
        return not self.stretch and self.status not in ("met", "measured")

    def __str__(self):
        return f"{self.row} {self.status}" + " (stretch)" * self.stretch + f" {self.text}" * bool(self.text)


def figure_text(rest, corner):
    match = FIGURE.fullmatch(rest)
    if not match:
        raise ValueError(f"cannot read the figure in {rest!r}")
    try:
        value = float(match["value"])
    except ValueError:
        raise ValueError(f"{match['value']!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{match['value']!r} is not a finite number")
    if match["where"].split()[0] != corner:
        raise ValueError(f"a verdict at {match['where']} in a run at {corner}")
    unit = f" {match['unit']}" if match["unit"] else ""
    return f"{value:.4g}{unit} ({match['limits']})"


def table_statuses(table):
    """The Status column of signoff's table.md, in its order."""
    lines = [line.rstrip() for line in table.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("| Row |") or not lines[0].endswith("| Status |"):
        raise ValueError("table.md has no Status column")
    return [line.removesuffix("|").rsplit("|", 1)[-1].strip() for line in lines[2:]]


def verdicts(output, table, corner):
    """signoff's row verdicts in the output of one run, marked stretch from its table.md."""
    found = []
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = VERDICT.fullmatch(line.rstrip())
        if not match:
            raise ValueError(f"cannot read {line.strip()!r}")
        if match["status"] == "not measured":
            found.append(Verdict(match["row"], match["status"], "", match["rest"]))
        else:
            found.append(Verdict(match["row"], match["status"], figure_text(match["rest"], corner)))
    if not found:
        return found

    # The printed lines leave out which rows are stretch, so we take that
    # from table.md, which lists the same rows in the same order.
    if table is None:
        raise ValueError("no table.md beside the printed verdicts")
    statuses = table_statuses(table)
    if len(statuses) != len(found):
        raise ValueError(f"table.md lists {len(statuses)} rows against {len(found)} printed")
    for verdict, status in zip(found, statuses):
        stretch = status.endswith(" (stretch)")
        if status.removesuffix(" (stretch)").removesuffix(" on the schematic") != verdict.status:
            raise ValueError(f"table.md says {status!r} where {verdict.row} printed {verdict.status!r}")
        verdict.stretch = stretch
    return found


@dataclass
class Run:
    corner: str
    bench: str
    folder: Path
    seeds: str = ""

    @property
    def label(self):
        return f"{self.corner} {self.bench}" + f" seeds {self.seeds}" * bool(self.seeds)

    @property
    def log(self):
        return self.folder.with_name(self.folder.name + ".log")


def relay(run, exit_code, output, table):
    """One line of a run's verdicts, and whether the run fails."""
    try:
        found = verdicts(output, table, run.corner)
    except ValueError as error:
        return f"{run.label}: unreadable verdict, {error}; see {run.log}", True
    words = [str(verdict) for verdict in found]
    missed = any(verdict.binding_miss for verdict in found)
    if not found:
        words.append("no row verdict")

    # Rows left unmeasured by one failed run all give the same reason, so it
    # is printed once.
    if reasons := list(dict.fromkeys(verdict.reason for verdict in found if verdict.reason)):
        words.append("not measured because " + " / ".join(reason[:200] for reason in reasons))

    # signoff exits 1 on a binding miss, so the exit is named only where no
    # miss accounts for it
    if exit_code != 0 and not missed:
        words.append(f"signoff exit {exit_code}")
    if not found or exit_code != 0 and not missed:
        words[-1] += f", see {run.log}"
    return f"{run.label}: " + "; ".join(words), exit_code != 0 or not found or missed


def plan(corners, benches, out, seeds=()):
    """Runs in start order, the longest bench first."""
    rank = {name: index for index, name in enumerate(BENCHES)}
    order = sorted(dict.fromkeys(benches), key=lambda name: rank.get(name, len(rank)))
    runs = []
    for bench in order:
        for corner in dict.fromkeys(corners):
            for part in seeds or [""]:
                name = f"{bench}_{part}" if part else bench
                runs.append(Run(corner, bench, Path(out) / corner / name, part))
    return runs


def execute(run, config):
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SEVRX_OFFSET_SEEDS=run.seeds) if run.seeds else None
    command = [*SIGNOFF, "sim", config, run.bench, "--corner", run.corner, "--out", str(run.folder)]
    with open(run.log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    table = run.folder / "spec" / "table.md"
    return relay(run, done.returncode, run.log.read_text(errors="replace"),
                 table.read_text() if table.is_file() else None)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevrx.crossed")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--seeds", nargs="+", default=[], help="seed ranges of the offset bench, one run each")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", type=Path, default=Path("build/crossed"))
    parser.add_argument("--summary", type=Path, help="default: OUT/summary.txt")
    args = parser.parse_args(argv)
    if args.seeds and args.benches != ["offset"]:
        parser.error("--seeds goes with the offset bench alone")
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    runs = plan(args.corners, args.benches, args.out, args.seeds)
    started, stamp = time.monotonic(), commit()
    print(f"signoff sim of {args.config} on {stamp}: {len(runs)} run" + "s" * (len(runs) != 1)
          + f", {min(args.jobs, len(runs))} at a time, in {args.out}/; each prints its line when it ends", flush=True)

    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(execute, run, args.config): run for run in runs}
        try:
            for future in as_completed(pending):
                line, failed = future.result()
                results[pending[future].label] = (line, failed)
                print(line, flush=True)

        # On ^C the running benches stop with us, and the queued ones must
        # not start after them.
        except KeyboardInterrupt:
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time.monotonic() - started
    failing = [run.label for run in runs if results[run.label][1]]
    verdict = (f"{len(failing)} of {len(runs)} runs fail: {', '.join(failing)}" if failing
               else f"every one of {len(runs)} runs met its binding rows")
    footer = f"CPU time {cpu:.0f} s ({cpu / 3600:.2f} h) in {wall:.0f} s"

    # summary in corner order, then start order
    order = {name: index for index, name in enumerate(dict.fromkeys(args.corners))}
    lines = [results[run.label][0] for run in sorted(runs, key=lambda run: order[run.corner])]
    summary = args.summary or args.out / "summary.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join([f"{args.config} on {stamp}", *lines, verdict, footer]) + "\n")
    print(verdict)
    print(f"{footer}; the lines are in {summary}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
