"""Differential input return loss from an ngspice impedance file."""

import os
import sys

import numpy as np

REFERENCE_OHM = 100.0
BAND_HZ = (10e6, 6e9)


def read_impedance(path):
    """Read frequency and complex differential impedance from wrdata columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected frequency, real and imaginary part")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def return_loss_db(freq, zdiff, reference=REFERENCE_OHM, band=BAND_HZ):
    """Least return loss in the band and the frequency where it occurs."""
    freq = np.asarray(freq, dtype=float)
    zdiff = np.asarray(zdiff, dtype=complex)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise ValueError("no frequency point inside the band")
    gamma = np.abs((zdiff[inside] - reference) / (zdiff[inside] + reference))

    # A perfect match would give an infinite loss, so the reflection is floored
    loss = -20 * np.log10(np.maximum(gamma, 1e-15))
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[inside][worst])


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m sevrx.rloss FILE")
    path = argv[0]

    # signoff starts post scripts in the project root, while the deck wrote into its run folder
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        path = os.path.join(run_folder, path)

    freq, zdiff = read_impedance(path)
    loss, at_hz = return_loss_db(freq, zdiff)
    print(f"return_loss_db = {loss:.3f}")
    print(f"return_loss_worst_ghz = {at_hz / 1e9:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
