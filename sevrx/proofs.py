"""SymbiYosys proofs of the training logic in formal/, one sby run a proof."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from sevrx.sim.constants import ROOT

FORMAL = ROOT / "formal"
RTL = ROOT / "rtl"
STATUSES = ("PASS", "FAIL", "UNKNOWN", "ERROR", "TIMEOUT")
TOOLS = ("sby", "yosys", "yosys-smtbmc", "yices-smt2")
WORKDIR = "work"


class ProofError(RuntimeError):
    pass


@dataclass
class Proof:
    name: str
    sby: Path
    task: str      # None for a file without tasks
    mode: str
    depth: int


# sby files

def sections(text):
    """{section: [lines]} of an sby file, comments and blank lines left out, in file order."""
    found = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = re.fullmatch(r"\[([^\]]+)\]", stripped)
        if match:
            current = match.group(1).split()[0]
            found.setdefault(current, [])
        elif current is not None:
            found[current].append(line)
    return found


def for_task(lines, task):
    """The lines that apply to task: those without a task prefix and those whose 'a b:' prefix names it."""
    chosen = []
    for line in lines:
        match = re.match(r"^\s*([A-Za-z0-9_~ ]+):\s(.*)$", line)
        if match and not line.lstrip().startswith(("/", ".")):
            names = match.group(1).split()
            wanted = [name for name in names if not name.startswith("~")]
            unwanted = [name[1:] for name in names if name.startswith("~")]
            if (wanted and task not in wanted) or task in unwanted:
                continue
            chosen.append(match.group(2))
        else:
            chosen.append(line)
    return chosen


def proofs_in(path):
    """The proofs of one sby file, with the mode and depth of each task."""
    path = Path(path)
    found = sections(path.read_text())
    tasks = [word for line in found.get("tasks", []) for word in line.split()] or [None]
    result = []
    for task in tasks:
        options = {}
        for line in for_task(found.get("options", []), task):
            words = line.split()
            if len(words) >= 2:
                options[words[0]] = words[1]
        mode = options.get("mode")
        if mode is None:
            raise ProofError(f"{path.name}: no mode for task {task}")
        depth = int(options.get("depth", 20))
        result.append(Proof(task or path.stem, path, task, mode, depth))
    return result


def all_proofs(formal=FORMAL):
    """Every proof of formal/, the training properties first."""
    paths = sorted(Path(formal).glob("*.sby"), key=lambda path: (path.name != "training.sby", path.name))
    proofs = [proof for path in paths for proof in proofs_in(path)]
    names = [proof.name for proof in proofs]
    if len(set(names)) != len(names):
        raise ProofError(f"two proofs share a name in {formal}: {names}")
    return proofs


def localise(text, sby_folder, rtl=None, depth=None, mode=None):
    """The sby text with every [files] entry an absolute path, rtl/ swapped for another folder if given,
    and the depth and mode of every task replaced if given."""
    sby_folder = Path(sby_folder)
    lines = []
    section = None
    for line in text.splitlines():
        stripped = line.strip()
        match = re.fullmatch(r"\[([^\]]+)\]", stripped)
        if match:
            section = match.group(1).split()[0]
        elif section == "files" and stripped and not stripped.startswith("#"):
            words = stripped.split()
            source = (sby_folder / words[-1]).resolve()
            if rtl is not None and source.parent == RTL.resolve():
                source = Path(rtl).resolve() / source.name
            line = " ".join(words[:-1] + [str(source)]) if len(words) > 1 else str(source)
        elif section == "options" and depth is not None:
            line = re.sub(r"^(\s*(?:[A-Za-z0-9_~ ]+:\s*)?depth\s+)\d+", lambda m: f"{m.group(1)}{depth}", line)
        if section == "options" and mode is not None:
            line = re.sub(r"^(\s*(?:[A-Za-z0-9_~ ]+:\s*)?mode\s+)\w+", lambda m: f"{m.group(1)}{mode}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# results

def read_result(workdir):
    """(status, detail) of an sby work folder: status is PASS only when the status file and the
    summary of the log both say PASS; anything else, garbled or missing, is not PASS."""
    workdir = Path(workdir)
    status_file = workdir / "status"
    log_file = workdir / "logfile.txt"
    from_status = None
    if status_file.is_file():
        words = status_file.read_text(errors="replace").split()
        from_status = words[0] if words and words[0] in STATUSES else "GARBLED"
    log = log_file.read_text(errors="replace") if log_file.is_file() else ""
    done = re.findall(r"DONE \((\w+), rc=(-?\d+)\)", log)
    from_log = done[-1][0] if done else None
    if from_log is not None and from_log not in STATUSES:
        from_log = "GARBLED"

    summary = []
    for line in log.splitlines():
        match = re.search(r"summary:\s+(.*)$", line)
        if match and not match.group(1).startswith(("Elapsed", "engine_0 did not produce")):
            summary.append(match.group(1).strip())
    detail = "; ".join(summary[-4:])

    if from_status is None and from_log is None:
        return "MISSING", "no status file and no summary in the log"
    if from_status is None:
        return ("MISSING" if from_log == "PASS" else from_log), f"no status file; log says {from_log}; {detail}"
    if from_log is None:
        return ("MISSING" if from_status == "PASS" else from_status), f"no summary in the log; status file says {from_status}"
    if from_status != from_log:
        return "GARBLED", f"status file says {from_status}, log says {from_log}; {detail}"
    return from_status, detail


def missing_tools():
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def run_one(proof, folder, rtl=None, depth=None, mode=None):
    """Run one proof in folder/<name>; returns (name, passed, detail)."""
    depth = proof.depth if depth is None else depth
    mode = proof.mode if mode is None else mode
    what = f"{'k-induction' if mode == 'prove' else mode} depth {depth}"
    missing = missing_tools()
    if missing:
        return proof.name, False, f"NOT RUN: {', '.join(missing)} not on PATH ({what})"
    folder = Path(folder) / proof.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sby_file = folder / proof.sby.name
    sby_file.write_text(localise(proof.sby.read_text(), proof.sby.parent, rtl,
                                  None if depth == proof.depth else depth, None if mode == proof.mode else mode))
    command = ["sby", "-f", "-d", WORKDIR, sby_file.name] + ([proof.task] if proof.task else [])
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        return proof.name, False, f"NOT RUN: {error} ({what})"
    seconds = time.monotonic() - start
    (folder / "sby.log").write_text(run.stdout + run.stderr)
    status, detail = read_result(folder / WORKDIR)
    passed = status == "PASS" and run.returncode == 0
    if status == "PASS" and run.returncode != 0:
        status = "ERROR"
        detail = f"sby exited with {run.returncode}; {detail}"
    return proof.name, passed, f"{status}: {what}, {seconds:.1f} s; {detail}"


def select(only=None):
    proofs = all_proofs()
    if only is not None:
        unknown = sorted(set(only) - {proof.name for proof in proofs})
        if unknown:
            raise ProofError(f"no such proof: {', '.join(unknown)}")
        proofs = [proof for proof in proofs if proof.name in only]
    return proofs


def run(folder, rtl=None, only=None, depth=None, mode=None, report=None):
    """Every proof (or those in only), one at a time, each in its own subfolder of folder.

    A proof passes only when sby exits with 0 and its status file and log
    summary both say PASS; undecided, failed, garbled or unrun proofs fail.
    rtl swaps rtl/ for a patched copy, and depth and mode replace those of
    every proof. Returns a list of (name, passed, detail).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for proof in select(only):
        results.append(run_one(proof, folder, rtl, depth, mode))
        if report is not None:
            report(*results[-1])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the SymbiYosys proofs of the training logic in formal/")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/proofs)")
    parser.add_argument("--only", nargs="*", help="run some proofs only")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/proofs")

    def report(name, passed, detail):
        print(f"proof {name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)

    try:
        results = run(folder, only=args.only, report=report)
    except (ProofError, OSError, ValueError) as error:
        print(f"proofs: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for _, passed, _ in results if not passed)
    print(f"proofs = {len(results)}")
    print(f"proofs_failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
