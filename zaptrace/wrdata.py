"""Strict reader for files written by ngspice's wrdata."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, vectors=1):
    """Return (time, values) with values[k] the k-th saved vector.

    wrdata writes one line per time point and, for every vector, a pair
    "time value" with no header. The file must hold at least `vectors` pairs.
    """
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty file")

    # ngspice ends every line with a newline, so a missing one means a cut file.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is truncated (no newline at end of file)")

    lines = text.split("\n")[:-1]
    width = len(lines[0].split())
    if width < 2 or width % 2:
        raise WaveformError(f"{path}: line 1 has {width} fields, expected time/value pairs")
    if width < 2 * vectors:
        raise WaveformError(f"{path}: {width // 2} vectors in the file, {vectors} needed")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, "
                                f"expected {width} (truncated or garbled)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}: line {number}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}: line {number}: value not finite")
        rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: only {len(rows)} time point")
    data = np.array(rows)

    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            line = int(np.argmax(data[:, column] != time)) + 1
            raise WaveformError(f"{path}: line {line}: time of vector {column // 2 + 1} "
                                f"differs from the first")
    step = np.diff(time)
    if np.any(step <= 0):
        line = int(np.argmax(step <= 0)) + 2
        raise WaveformError(f"{path}: line {line}: time not increasing")

    return time, data[:, 1::2].T.copy()


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
