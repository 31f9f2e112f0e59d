# ----------------------------------------------------------------------------
# edges.py  wrdata reader and threshold crossings
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or does not show what was measured."""


# ---------------------------------------------------------------- wrdata
def read_wrdata(path, names):
    """Read an ngspice wrdata file of the given vectors into {name: (t, v)}.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. The header line, if any, is skipped.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != 2 * len(names) for row in rows):
        raise MeasureError(f"{path} does not hold {len(names)} vectors on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


# ---------------------------------------------------------------- crossings
def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if direction not in (-1, 0, 1):
        raise ValueError("direction is -1, 0 or 1")
    below, above = value[:-1] < 0, value[1:] >= 0
    rising = below & above
    falling = ~below & ~above
    if direction == 1:
        hits = rising
    elif direction == -1:
        hits = falling
    else:
        hits = rising | falling
    index = np.nonzero(hits)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, instant):
    """The waveform's value at one instant, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, value))
