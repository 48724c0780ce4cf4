from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A bench output file is missing, empty or garbled."""


def read_wrdata(path):
    """Read a file written with wr_vecnames and wr_singlescale set.

    Returns a dict from vector name to numpy array, the scale included.
    A vector written as two columns under one name (an AC result) is
    returned as one complex array. A repeat of the scale right after it,
    which `wrdata all` writes, is dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise WaveError(f"{path}: no vector names on the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.size == 0:
        raise WaveError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")

    if header[1] == header[0] and np.array_equal(data[:, 0], data[:, 1]):
        header = header[:1] + header[2:]
        data = np.delete(data, 1, axis=1)

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise WaveError(f"{path}: vector {name!r} appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def vector(vectors, name, path="bench output"):
    """Return one vector, failing with a clear message when it is absent."""
    try:
        return vectors[name]
    except KeyError:
        raise WaveError(f"{path}: no vector {name!r} (has {', '.join(vectors)})") from None


def emit(name, value):
    """Print one figure in the form that signoff reads."""
    value = float(value)
    if not np.isfinite(value):
        raise WaveError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")
