"""Source and drain junction areas of the leaf devices."""

import ast
import operator
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 34e-9

# BSIM-CMG defaults, which the kit's cards leave in force
CJS = 5e-4
CJSWS = 5e-10
PBS = 1.0
MJS = 0.5
MJSWS = 0.33

OPERATORS = {ast.Add: operator.add, ast.Mult: operator.mul}


def evaluate(expression):
    """Value of a brace expression of numbers with SPICE n suffixes, + and *."""
    text = re.sub(r"(\d)n\b", r"\1e-9", expression.strip())

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"unexpected term in {expression!r}")

    return walk(ast.parse(text, mode="eval"))


def junction_errors(text):
    """Device lines whose junction areas and perimeters do not follow their fin count."""
    errors = []
    devices = 0
    for line in text.splitlines():
        if line[:1].upper() not in ("N", "M") or "_lvt" not in line:
            continue
        devices += 1
        fins = re.search(r"\bnfin=(\d+)\b", line)
        if not fins:
            errors.append(f"no fin count: {line}")
            continue
        width = int(fins.group(1)) * FIN_PITCH
        wanted = {
            "asej": width * DIFFUSION_LENGTH,
            "adej": width * DIFFUSION_LENGTH,
            "psej": 2 * (width + DIFFUSION_LENGTH),
            "pdej": 2 * (width + DIFFUSION_LENGTH),
        }
        for name, value in wanted.items():
            found = re.search(rf"\b{name}=\{{([^}}]*)\}}", line)
            if not found:
                errors.append(f"no {name}: {line}")
            elif abs(evaluate(found.group(1)) - value) > 1e-3 * value:
                errors.append(f"{name} off: {line}")
    return devices, errors


def test_every_leaf_device_follows_the_rule():
    netlists = sorted((ROOT / "build" / "cells").glob("*.spice"))
    assert netlists, "no leaf netlists in build/cells"
    total = 0
    for path in netlists:
        devices, errors = junction_errors(path.read_text())
        assert errors == [], path.name
        total += devices
    assert total > 100


def test_rule_values_for_ten_fins():
    line = ("N1 d g s b nmos_lvt l=20n nfin=10 asej={10 *27n*34n} adej={10 *27n*34n} "
            "psej={2*(10 *27n+34n)} pdej={2*(10 *27n+34n)}")
    assert junction_errors(line) == (1, [])
    assert evaluate("10 *27n*34n") == pytest.approx(9.18e-15)
    assert evaluate("2*(10 *27n+34n)") == pytest.approx(608e-9)


def test_missing_perimeter_fails():
    line = "N1 d g s b nmos_lvt l=20n nfin=4 asej={4 *27n*34n} adej={4 *27n*34n} psej={2*(4 *27n+34n)}"
    devices, errors = junction_errors(line)
    assert devices == 1 and len(errors) == 1 and "pdej" in errors[0]


def test_wrong_fin_count_fails():
    line = ("NP1 d g s b pmos_lvt l=20n nfin=4 asej={2 *27n*34n} adej={2 *27n*34n} "
            "psej={2*(2 *27n+34n)} pdej={2*(2 *27n+34n)}")
    assert len(junction_errors(line)[1]) == 4


def test_bare_device_fails():
    devices, errors = junction_errors("N3 d g s b nmos_lvt l=20n nfin=8")
    assert devices == 1 and len(errors) == 4


def test_garbled_expression_fails():
    line = "N1 d g s b nmos_lvt l=20n nfin=1 asej={1 *27n/34n} adej={1} psej={1} pdej={1}"
    with pytest.raises(ValueError):
        junction_errors(line)


def junction_figures(folder):
    """Run the junction deck at tt and return what it prints."""
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")
    deck = (ROOT / "bench" / "corners" / "junction.sp").read_text().splitlines()
    header = [f".include {pdk}/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7"]
    (folder / "run.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert len(figures) == 8, result.stdout
    return {name: float(value) for name, value in figures.items()}


def test_added_drain_capacitance_matches_model_defaults(tmp_path):
    figures = junction_figures(tmp_path / "tt")
    width = 10 * FIN_PITCH
    reverse = 0.35 / PBS
    expected = (CJS * width * DIFFUSION_LENGTH / (1 + reverse) ** MJS
                + CJSWS * 2 * (width + DIFFUSION_LENGTH) / (1 + reverse) ** MJSWS) * 1e18
    assert figures["nmos_junction_added_af"] == pytest.approx(expected, rel=0.03)
    assert figures["pmos_junction_added_af"] == pytest.approx(expected, rel=0.03)
    assert figures["nmos_drain_area_only_af"] > figures["nmos_drain_bare_af"]
    assert figures["nmos_drain_perimeter_only_af"] > 3 * figures["nmos_drain_bare_af"]
