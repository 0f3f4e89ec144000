"""Read the tables that ngspice's wrdata writes."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Return {name: (time, value)} from a wrdata file written with vectors in the order of names.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.lstrip().startswith(("#", "*"))]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveforms ({error.strerror})") from None
    if not rows:
        raise WaveformError(f"{path}: no waveform rows")
    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise WaveformError(f"{path}: row {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a row holds text that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}
