import json
import multiprocessing
import time
from pathlib import Path

import pytest

from sevrx import charcache

SOURCES = ["a.py", "b.sp"]


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    root.mkdir()
    for name in SOURCES:
        (root / name).write_text(f"* {name}\n")
    models = tmp_path / "models.pm"
    models.write_text(".model nmos_lvt nmos level=72\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {models}\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt summer a b\nR1 a b {100*rfac}\n.ends\n")
    return {"root": root, "header": header, "netlist": netlist, "models": models}


def key_of(project, **changes):
    settings = {"corner": "tt", "vdd": 0.7, "temperature": 25.0, "rfac": 1.0, "cfac": 1.0, "wires": 1.0}
    settings.update(changes)
    return charcache.cache_key(project["header"], project["netlist"], root=project["root"], sources=SOURCES,
                               **settings)


# key

def test_same_inputs_give_the_same_key(project):
    assert key_of(project) == key_of(project)


def test_a_changed_netlist_byte_changes_the_key(project):
    first = key_of(project)
    text = project["netlist"].read_bytes()
    project["netlist"].write_bytes(text.replace(b"100", b"101"))
    assert key_of(project) != first


def test_included_models_and_sources_enter_the_key(project):
    first = key_of(project)
    project["models"].write_text(".model nmos_lvt nmos level=72 tox=1n\n")
    second = key_of(project)
    assert second != first
    (project["root"] / "a.py").write_text("# changed\n")
    assert key_of(project) != second


@pytest.mark.parametrize("name, value", [("corner", "ss_hot"), ("vdd", 0.665), ("temperature", 100.0),
                                         ("rfac", 1.2), ("cfac", 1.2), ("wires", 2.0)])
def test_every_setting_enters_the_key(project, name, value):
    assert key_of(project, **{name: value}) != key_of(project)


def test_a_missing_deck_or_include_fails(project):
    project["models"].unlink()
    with pytest.raises(charcache.CacheError):
        key_of(project)
    with pytest.raises(charcache.CacheError):
        charcache.cache_key(project["header"], project["root"] / "none.spice", "tt", 0.7, 25, 1, 1,
                            root=project["root"], sources=SOURCES)


# entries

def counted(folder, value):
    def compute():
        with open(folder / "calls", "a") as handle:
            handle.write("x")
        return {"value": value}
    return compute


def calls(folder):
    path = folder / "calls"
    return len(path.read_text()) if path.exists() else 0


def test_second_fetch_reads_the_cache(tmp_path):
    assert charcache.fetch("k", counted(tmp_path, 3), tmp_path) == ({"value": 3}, False)
    assert charcache.fetch("k", counted(tmp_path, 4), tmp_path) == ({"value": 3}, True)
    assert calls(tmp_path) == 1


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"value": 3', '"value": 5'),
    lambda text: text.replace('"key": "k"', '"key": "other"'),
    lambda text: "[]",
    lambda text: "",
])
def test_a_garbled_entry_is_computed_again(tmp_path, garble):
    charcache.fetch("k", counted(tmp_path, 3), tmp_path)
    entry = tmp_path / "k.json"
    entry.write_text(garble(entry.read_text()))
    assert charcache.fetch("k", counted(tmp_path, 7), tmp_path) == ({"value": 7}, False)
    assert calls(tmp_path) == 2
    assert json.loads(entry.read_text())["data"] == {"value": 7}


def test_an_entry_that_fails_its_check_is_computed_again(tmp_path):
    def check(data):
        if data["value"] < 5:
            raise ValueError("too small")
    charcache.fetch("k", counted(tmp_path, 3), tmp_path)
    assert charcache.fetch("k", counted(tmp_path, 6), tmp_path, check) == ({"value": 6}, False)
    with pytest.raises(ValueError):
        charcache.fetch("j", counted(tmp_path, 1), tmp_path, check)
    assert not (tmp_path / "j.json").exists()


def slow_fetch(folder, queue):
    def compute():
        with open(Path(folder) / "calls", "a") as handle:
            handle.write("x")
        time.sleep(1.0)
        return {"value": 11}
    queue.put(charcache.fetch("k", compute, Path(folder)))


def test_concurrent_benches_compute_once(tmp_path):
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    workers = [context.Process(target=slow_fetch, args=(str(tmp_path), queue)) for _ in range(2)]
    for worker in workers:
        worker.start()
    results = [queue.get(timeout=30) for _ in workers]
    for worker in workers:
        worker.join(timeout=30)
    assert calls(tmp_path) == 1
    assert sorted(cached for _, cached in results) == [False, True]
    assert all(data == {"value": 11} for data, _ in results)


def test_comment_lines_of_the_decks_leave_the_key_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    first = tmp_path / "lane_cells.spice"
    second = tmp_path / "model_cells.spice"
    first.write_text("* The cells of bench lane\n.subckt a x\nR1 x 0 1k\n.ends\n")
    second.write_text("* The cells of bench model\n.subckt a x\nR1 x 0 1k\n.ends\n")
    keys = [charcache.cache_key(header, netlist, "tt", 0.7, 25, 1, 1) for netlist in (first, second)]
    assert keys[0] == keys[1]
    second.write_text("* The cells of bench model\n.subckt a x\nR1 x 0 2k\n.ends\n")
    assert charcache.cache_key(header, second, "tt", 0.7, 25, 1, 1) != keys[0]


# slicer decks written by two benches

def bench_copy(folder, name, cells):
    folder = folder / name
    folder.mkdir()
    (folder / "header.spice").write_text("* ss_hot\n.temp 100\n.param vdd=0.665\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def slicer_text(folder, level="0.01"):
    return (f"* slicer at ss_hot\n.include {folder / 'header.spice'}\n.param wires=1\n.include cells.spice\n"
            f"Vin a 0 {level}\n.end\n")


def test_copies_of_the_same_decks_share_a_key(project, tmp_path):
    lane = bench_copy(tmp_path, "lane", ".subckt slicer a\nR1 a 0 1k\n.ends\n")
    wires = bench_copy(tmp_path, "lane_wires2x", "* wires 2\n.subckt slicer a\nR1 a 0 1k\n.ends\n")
    keys = [charcache.text_key([slicer_text(folder), "op\n"], folder, project["root"], SOURCES)
            for folder in (lane, wires)]
    assert keys[0] == keys[1]


def test_a_changed_level_cell_or_source_changes_the_text_key(project, tmp_path):
    lane = bench_copy(tmp_path, "lane", ".subckt slicer a\nR1 a 0 1k\n.ends\n")
    first = charcache.text_key([slicer_text(lane)], lane, project["root"], SOURCES)
    assert charcache.text_key([slicer_text(lane, "0.02")], lane, project["root"], SOURCES) != first
    (lane / "cells.spice").write_text(".subckt slicer a\nR1 a 0 2k\n.ends\n")
    second = charcache.text_key([slicer_text(lane)], lane, project["root"], SOURCES)
    assert second != first
    (project["root"] / "b.sp").write_text("* changed\n")
    assert charcache.text_key([slicer_text(lane)], lane, project["root"], SOURCES) != second


def test_a_missing_include_of_a_text_fails(project, tmp_path):
    lane = bench_copy(tmp_path, "lane", ".subckt slicer a\nR1 a 0 1k\n.ends\n")
    (lane / "cells.spice").unlink()
    with pytest.raises(charcache.CacheError):
        charcache.text_key([slicer_text(lane)], lane, project["root"], SOURCES)
