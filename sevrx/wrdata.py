"""Reader for ngspice wrdata text files."""

import numpy as np


class WrdataError(ValueError):
    pass


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, scale="time"):
    """Read the vectors `names`, in the order written, and their scale.

    Both layouts are read: one scale column followed by the vectors
    (wr_singlescale set), or a scale and value pair for every vector. A header
    line (wr_vecnames set) must name the same vectors.
    """
    names = list(names)
    if not names or scale in names or len(set(names)) != len(names):
        raise ValueError(f"names must be distinct, non-empty and differ from the scale {scale!r}")

    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # optional header
    header = None
    if not _is_number(lines[0][1][0]):
        header = [field.lower() for field in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise WrdataError(f"{path}: no data rows")

    # layout from the column count
    single = 1 + len(names)
    pairs = 2 * len(names)
    width = len(header) if header else len(lines[0][1])
    if width not in (single, pairs):
        raise WrdataError(
            f"{path}: {width} columns for {len(names)} vectors, expected {single} or {pairs}"
        )
    if header:
        if width == pairs:
            expected = [label for name in names for label in (scale, name)]
        else:
            expected = [scale] + names
        if header != [label.lower() for label in expected]:
            raise WrdataError(f"{path}: header {' '.join(header)} does not match {' '.join(expected)}")

    # numeric rows
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: a value is not finite")

    if width == pairs:
        scales = data[:, 0::2]
        if not np.array_equal(scales, np.repeat(scales[:, :1], len(names), axis=1)):
            raise WrdataError(f"{path}: the vectors do not share one scale")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    result = {scale: data[:, 0]}
    for index, name in enumerate(names):
        result[name] = values[:, index]
    return result
