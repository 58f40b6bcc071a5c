"""Lane figures that every bench shares."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/sevrx.limits.toml"
CROSSINGS = ROOT / "bench/corners/crossed.toml"

# half-rate clocking
UI = 1.0 / 12e9
SKEW = 0.05 * UI
CLOCK_EDGE = 15e-12

# Largest time step of the lane. Against 2 ps, 3 ps moved the eye height by
# 0.1 mV at tt and 0.2 mV at ss_hot on the same codes, and it saves 15 to 18%
# of the lane's CPU time.
STEP = 3e-12

PATHS = ("e", "o")

# code widths
TAP_BITS = 6
TAP_TOP = 2 ** TAP_BITS - 1
LEVEL_BITS = 7
LEVEL_TOP = 2 ** LEVEL_BITS - 1
TRIM_BITS = 6
TRIM_CENTRE = 2 ** (TRIM_BITS - 1)
TRIM_TOP = 2 ** TRIM_BITS - 1
