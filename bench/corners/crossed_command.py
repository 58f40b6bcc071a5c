"""The lane, model or offset command at a corner of bench/corners/crossed.toml."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sevrx import lane, model_bench  # noqa: E402
from sevrx.offset import bench as offset_bench  # noqa: E402
from sevrx.sim import deck  # noqa: E402

# The benches accept only the locked corners, to catch a misspelt name, so
# the crossings are read from this configuration instead.
deck.LIMITS = ROOT / "bench" / "corners" / "crossed.toml"

COMMANDS = {
    "lane": lambda: lane.main([]),
    "model": model_bench.main,
    "offset": lambda: offset_bench.main([]),
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        sys.exit(f"usage: {sys.argv[0]} lane|model|offset")
    sys.exit(COMMANDS[sys.argv[1]]())
