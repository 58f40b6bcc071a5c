"""Stands in for signoff sim: prints a canned run of the bench and leaves its table.md."""

import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
RUNS = {"h1loop": ("met", 0), "bias": ("missed", 1), "model": ("stretch_missed", 0), "lane": ("no_verdict", 2)}

arguments = sys.argv[1:]
bench, out = arguments[2], Path(arguments[arguments.index("--out") + 1])
case, code = RUNS[bench]
print((CASES / f"{case}.out").read_text(), end="")
table = CASES / f"{case}.md"
if table.is_file():
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "table.md").write_text(table.read_text())
sys.exit(code)
