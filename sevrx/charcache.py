"""Characterisation cache shared by the benches of one sign-off run."""

import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from sevrx.lane import ROOT

# A fault run works in its own copy of the project, so it has its own build
# folder and never reads what the clean run cached.
FOLDER = ROOT / "build/characterisation"

# everything besides the corner's header and netlist that reaches the decks or the measurements
SOURCES = ["sevrx/characterise.py", "sevrx/charcache.py", "sevrx/lane.py", "sevrx/slicer_noise.py", "sevrx/tx.py",
           "sevrx/waves.py", "sevrx/wrdata.py", "spice/rx_path.sp", "spice/h1_wires.sp", "build/channel3.sp",
           "bench/tx_model.sp"]

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)


class CacheError(RuntimeError):
    pass


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise CacheError(f"cannot read {path} for the cache key: {error}") from error


def read_deck(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CacheError(f"cannot read {path} for the cache key: {error}") from error


def text_digest(text):
    """Digest of SPICE text without its comment lines, which each bench's copy words its own way."""
    kept = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    return hashlib.sha256(kept.encode()).hexdigest()


def deck_digests(paths):
    """Digest of each deck file and of every file that it includes, by absolute path."""
    digests = {}
    waiting = [Path(path) for path in paths]
    while waiting:
        path = waiting.pop()
        name = str(path.resolve())
        if name in digests:
            continue
        text = read_deck(path)
        digests[name] = text_digest(text)
        for included in INCLUDE.findall(text):
            target = Path(included)
            if not target.is_absolute():
                target = path.parent / target
            if not target.is_file():
                raise CacheError(f"{path} includes {included}, which is missing")
            waiting.append(target)
    return digests


def cache_key(header, netlist, corner, vdd, temperature, rfac, cfac, wires=1.0, root=ROOT, sources=SOURCES):
    """Hash of all that determines a characterisation.

    The header and netlist enter by their contents and those of the files
    that they include, because each bench writes its own copies under its own
    folder.
    """
    decks = deck_digests([header, netlist])
    own = [decks[str(Path(header).resolve())], decks[str(Path(netlist).resolve())]]
    settings = {"corner": str(corner), "vdd": float(vdd), "temperature": float(temperature), "rfac": float(rfac),
                "cfac": float(cfac), "wires": float(wires)}
    text = json.dumps({"settings": settings, "decks": own, "included": sorted(set(decks.values()) - set(own)),
                       "sources": {source: file_digest(Path(root) / source) for source in sources}},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def text_key(texts, folder, root=ROOT, sources=SOURCES):
    """Hash of deck texts, each include line standing for the contents of what it includes.

    Two benches that write the same decks with their own copies of the
    header and netlist get the same key.
    """
    parts = []
    for text in texts:
        for line in text.splitlines():
            if line.lstrip().startswith("*"):
                continue
            included = INCLUDE.match(line)
            if included:
                target = Path(included.group(1))
                if not target.is_absolute():
                    target = Path(folder) / target
                if not target.is_file():
                    raise CacheError(f"a deck includes {included.group(1)}, which is missing")
                line = "include " + " ".join(sorted(deck_digests([target]).values()))
            parts.append(line)
        parts.append("")
    text = json.dumps({"decks": parts, "sources": {source: file_digest(Path(root) / source) for source in sources}},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def _content_digest(data):
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()


def read_entry(path, key):
    """The cached data, or None when the file is missing, garbled or written for another key."""
    try:
        entry = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    if not isinstance(entry, dict) or entry.get("key") != key or "data" not in entry:
        return None
    if entry.get("sha256") != _content_digest(entry["data"]):
        return None
    return entry["data"]


def write_entry(path, key, data):
    path = Path(path)
    spare = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    spare.write_text(json.dumps({"key": key, "sha256": _content_digest(data), "data": data}))
    os.replace(spare, path)


def fetch(key, compute, folder=FOLDER, check=None):
    """Cached data for key, or compute() written to the cache; returns (data, whether it was cached).

    A lock file per key makes a second bench wait while the first one
    computes, then read its result. check(data) may raise on data that the
    caller cannot use; a cached entry that fails it is computed again.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            data = read_entry(entry, key)
            if data is not None:
                try:
                    if check is not None:
                        check(data)
                    return data, True
                except (KeyError, TypeError, ValueError):
                    pass
            data = compute()
            if check is not None:
                check(data)
            write_entry(entry, key, data)
            return data, False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def characterisation(corner, conditions=None, wires=1.0, folder=FOLDER):
    """Parameter file and check figures of the corner, from the cache when a bench of this run made them.

    Returns ({"params": ..., "checks": ...}, whether it was cached).
    """
    from sevrx import characterise, model

    conditions = conditions or characterise.Conditions.from_environment()
    key = cache_key(corner.header, corner.netlist, corner.name, corner.vdd, conditions.temperature_c,
                    conditions.rfac, conditions.cfac, wires)

    def compute():
        params, checks = characterise.characterise_with_checks(corner, conditions, wires)
        return {"params": params, "checks": checks}

    def check(data):
        model.Params.from_dict(data["params"])
        if not isinstance(data["checks"], dict):
            raise ValueError("the cached check figures are not a table")

    return fetch(key, compute, folder, check)
