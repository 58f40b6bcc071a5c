import sys
from pathlib import Path

import pytest

from sevrx import crossed
from sevrx.crossed import Run, plan, relay

CASES = Path(__file__).resolve().parent / "cases" / "crossed"


def outcome(case, exit_code, corner="ss_hot_rc08", bench="bench", table=None):
    run = Run(corner, bench, Path("build/crossed") / corner / bench)
    table_path = CASES / f"{table or case}.md"
    return relay(run, exit_code, (CASES / f"{case}.out").read_text(),
                 table_path.read_text() if table_path.is_file() else None)


def test_met_rows_pass():
    line, failed = outcome("met", 0, bench="h1loop")
    assert line == ("ss_hot_rc08 h1loop: h1_loop met 64.98 ps (at most 83); h1_loop_slack met 15.49 ps (at least 0); "
                    "h1_loop_wires2x met (stretch) 70.11 ps (at most 83)")
    assert not failed


def test_binding_miss_fails():
    line, failed = outcome("missed", 1, bench="bias")
    assert line == "ss_hot_rc08 bias: bias_tails missed 10.43 % (at most 5)"
    assert failed


def test_stretch_miss_is_printed_and_passes():
    line, failed = outcome("stretch_missed", 0, bench="model")
    assert "eye_14g_height missed (stretch) 21.4 mVppd (at least 30)" in line
    assert "model_noise measured (stretch) 3.912 mV rms (no limit)" in line
    assert "model_eye_height met 37.21 mVppd (at least 30)" in line
    assert not failed


def test_run_without_verdict_fails():
    line, failed = outcome("no_verdict", 2, bench="lane")
    assert line == "ss_hot_rc08 lane: no row verdict; signoff exit 2, see build/crossed/ss_hot_rc08/lane.log"
    assert failed
    assert outcome("no_verdict", 0, bench="lane")[1]


def test_garbled_verdict_fails():
    line, failed = outcome("garbled", 1, bench="bias")
    assert line.startswith("ss_hot_rc08 bias: unreadable verdict")
    assert failed


def test_failed_run_fails_even_with_rows_met():
    line, failed = outcome("met", 1, bench="h1loop")
    assert line.endswith("; signoff exit 1, see build/crossed/ss_hot_rc08/h1loop.log")
    assert failed


@pytest.mark.parametrize("table", ["missed", "no_such_table"])
def test_table_must_list_the_printed_rows(table):
    line, failed = outcome("met", 0, bench="h1loop", table=table)
    assert "unreadable verdict" in line and failed


def test_verdict_at_another_corner_fails():
    line, failed = outcome("met", 0, corner="tt_rc08", bench="h1loop")
    assert "unreadable verdict" in line and failed


@pytest.mark.parametrize("benches", [["input", "ctle", "bias", "h1loop", "threshold", "model", "offset", "lane"],
                                     ["lane", "offset", "model", "threshold", "h1loop", "bias", "ctle", "input"]])
def test_longest_bench_starts_first(benches):
    runs = plan(["tt_rc08", "ss_hot_rc08"], benches, "out")
    assert [run.bench for run in runs[::2]] == ["lane", "offset", "model", "threshold", "h1loop", "bias", "ctle", "input"]
    assert [run.corner for run in runs[:2]] == ["tt_rc08", "ss_hot_rc08"]
    assert runs[0].folder == Path("out/tt_rc08/lane") and runs[0].log == Path("out/tt_rc08/lane.log")


def test_seed_ranges_run_apart():
    runs = plan(["ff_hot_low_rc12"], ["offset"], "out", ["9-16", "17-24"])
    assert [(run.seeds, run.folder) for run in runs] == [("9-16", Path("out/ff_hot_low_rc12/offset_9-16")),
                                                         ("17-24", Path("out/ff_hot_low_rc12/offset_17-24"))]
    with pytest.raises(SystemExit):
        crossed.main(["--benches", "lane", "--seeds", "9-16"])


def test_every_run_ends_before_the_verdict(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossed, "SIGNOFF", [sys.executable, str(CASES / "fake_signoff.py")])
    code = crossed.main(["--corners", "ss_hot_rc08", "--benches", "bias", "h1loop", "model", "lane",
                         "--jobs", "2", "--out", str(tmp_path)])
    assert code == 1
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in lines[1:5]] == ["ss_hot_rc08 lane", "ss_hot_rc08 model", "ss_hot_rc08 h1loop",
                                                         "ss_hot_rc08 bias"]
    assert lines[5] == "2 of 4 runs fail: ss_hot_rc08 lane, ss_hot_rc08 bias"
    assert lines[6].startswith("CPU time ")
    printed = capsys.readouterr().out
    assert all(line in printed for line in lines[1:6])


def test_all_met_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "SIGNOFF", [sys.executable, str(CASES / "fake_signoff.py")])
    assert crossed.main(["--corners", "ss_hot_rc08", "--benches", "h1loop", "model", "--out", str(tmp_path)]) == 0


def test_unmeasured_rows_fail_with_their_reason_once():
    line, failed = outcome("not_measured", 1, corner="tt_rc08", bench="model")
    assert line.startswith("tt_rc08 model: model_eye_height not measured; model_eye_width not measured;")
    assert "eye_14g_height not measured (stretch)" in line
    assert line.count("exited with -15") == 1
    assert failed
