"""Reader for the tables that the benches write with ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A bench table that is missing, empty or garbled."""


def read(path, required=()):
    """Return {name: array} from a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names {names}")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: non-finite value")

    steps = np.diff(rows[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: {names[0]} goes back")
    # a repeated instant (a breakpoint printed twice) keeps its later row
    rows = rows[np.append(steps > 0, True)]
    table = {name: rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing columns {missing}")
    return table
