import shutil
import subprocess
from pathlib import Path

import pytest

from sevrx import proofs

CASES = Path(__file__).parent / "cases" / "formal"
needs_sby = pytest.mark.skipif(bool(proofs.missing_tools()), reason="sby, yosys or yices not installed")


def work(tmp_path, status=None, log=None):
    folder = tmp_path / "work"
    folder.mkdir()
    if status is not None:
        (folder / "status").write_text(status)
    if log is not None:
        (folder / "logfile.txt").write_text(log)
    return folder


def log_of(status, rc, *summary):
    lines = [f"SBY  3:25:07 [training_rails] summary: {line}" for line in summary]
    return "\n".join(["SBY  3:25:00 [training_rails] engine_0: ##   0:00:01  Status: whatever"] + lines
                     + [f"SBY  3:25:07 [training_rails] DONE ({status}, rc={rc})", ""])


# the result reader

def test_pass_is_read_as_pass(tmp_path):
    folder = work(tmp_path, "PASS 0 3\n", log_of("PASS", 0, "Elapsed clock time [H:MM:SS (secs)]: 0:00:03 (3)",
                                                 "successful proof by k-induction."))
    status, detail = proofs.read_result(folder)
    assert status == "PASS"
    assert "k-induction" in detail and "Elapsed" not in detail


def test_fail_is_read_as_fail_with_its_assertion(tmp_path):
    folder = work(tmp_path, "FAIL 2 16\n", log_of("FAIL", 2, "engine_0 (smtbmc yices) returned FAIL",
                                                  "counterexample trace: training_rails/engine_0/trace.vcd",
                                                  "  failed assertion training._witness_.check_1421 at "
                                                  "training.sv:239.11-239.109 step 34"))
    status, detail = proofs.read_result(folder)
    assert status == "FAIL"
    assert "step 34" in detail


@pytest.mark.parametrize("status_text, log, expected", [
    ("UNKNOWN 4 9\n", log_of("UNKNOWN", 4, "engine_0 (smtbmc yices) returned FAIL for induction"), "UNKNOWN"),
    ("ERROR 16 0\n", log_of("ERROR", 16), "ERROR"),
    ("TIMEOUT 8 600\n", log_of("TIMEOUT", 8), "TIMEOUT"),
    ("PAS 0 3\n", log_of("PASS", 0), "GARBLED"),
    ("\x00\x01garbage", log_of("PASS", 0), "GARBLED"),
    ("", log_of("PASS", 0), "GARBLED"),
    ("PASS 0 3\n", log_of("FAIL", 2), "GARBLED"),
    ("PASS 0 3\n", "SBY the log was cut before its summary\n", "MISSING"),
    (None, log_of("PASS", 0), "MISSING"),
    (None, None, "MISSING"),
])
def test_anything_but_a_clean_pass_is_not_a_pass(tmp_path, status_text, log, expected):
    folder = work(tmp_path, status_text, log)
    status, _ = proofs.read_result(folder)
    assert status == expected
    assert status != "PASS"


def test_missing_tools_fail_every_proof(tmp_path, monkeypatch):
    monkeypatch.setattr(proofs, "TOOLS", ("sby-that-is-not-installed",))
    results = proofs.run(tmp_path, only=["timeouts"])
    assert [(name, passed) for name, passed, _ in results] == [("timeouts", False)]
    assert results[0][2].startswith("NOT RUN")


def test_an_unknown_proof_is_refused(tmp_path):
    with pytest.raises(proofs.ProofError):
        proofs.run(tmp_path, only=["no_such_proof"])


def test_every_proof_has_a_mode_and_depth():
    found = {proof.name: proof for proof in proofs.all_proofs()}
    assert set(found) == {"offset_window", "rails", "fail_hold", "timeouts", "cal_codes", "reset_known"}
    for proof in found.values():
        assert proof.mode in ("prove", "bmc") and proof.depth > 0


def test_localise_swaps_rtl_and_depth():
    sby = proofs.FORMAL / "training.sby"
    text = proofs.localise(sby.read_text(), sby.parent, rtl="/elsewhere/rtl", depth=7, mode="bmc")
    assert "/elsewhere/rtl/trim.sv" in text
    assert str(proofs.FORMAL / "training.sv") in text
    assert "offset_window: depth 7" in text and "offset_window: mode bmc" in text
    assert "../rtl" not in text


# real runs

@needs_sby
def test_one_real_proof_passes(tmp_path):
    [(name, passed, detail)] = proofs.run(tmp_path, only=["timeouts"])
    assert passed, detail
    assert detail.startswith("PASS")


def patched_rtl(tmp_path, patch):
    """A copy of rtl/ with one deliberate bug from tests/cases/formal applied."""
    shutil.copytree(proofs.RTL, tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=1", "-i", str(CASES / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} no longer applies to rtl/: {applied.stdout}{applied.stderr}"
    return tmp_path / "rtl"


# Each planted bug must break its proof with a counterexample from reset (a
# FAIL with a trace, not an error). Where the proof itself is a k-induction,
# a BMC from reset deep enough to reach the bug is run instead, because a
# failed induction alone would only say UNKNOWN.
@needs_sby
@pytest.mark.parametrize("patch, proof, depth, mode", [
    ("offset_every_cycle.patch", "offset_window", 30, "bmc"),
    ("fail_trim_window.patch", "fail_hold", 28, "bmc"),
    ("timeout_late.patch", "timeouts", 22, "bmc"),
    ("forced_in_cal.patch", "cal_codes", 8, "bmc"),
    ("level_rail.patch", "rails", None, None),     # at the suite's depth: L reaches its rail in the last step
    ("d_core_no_reset.patch", "reset_known", None, None),
])
def test_a_planted_bug_fails_its_proof(tmp_path, patch, proof, depth, mode):
    rtl = patched_rtl(tmp_path, patch)
    [(name, passed, detail)] = proofs.run(tmp_path / "run", rtl=rtl, only=[proof], depth=depth, mode=mode)
    assert not passed
    assert detail.startswith("FAIL") and "failed assertion" in detail, detail


@needs_sby
def test_a_planted_bug_fails_the_suite_proof(tmp_path):
    # the offset proof as the suite runs it: its induction no longer closes
    rtl = patched_rtl(tmp_path, "offset_every_cycle.patch")
    [(name, passed, detail)] = proofs.run(tmp_path / "run", rtl=rtl, only=["offset_window"])
    assert not passed
    assert detail.startswith(("FAIL", "UNKNOWN")) and "failed assertion" in detail, detail
